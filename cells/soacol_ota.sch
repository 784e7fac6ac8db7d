v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Soacol folded-cascode OTA} -160 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=Mbiasp l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l_Mbiasp_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 140 0 0 0 {name=l_Mbiasp_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 30 0 1 {name=l_Mbiasp_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l_Mbiasp_B sig_type=std_logic lab=vss}
T {half a reference unit, 2.5 uA into the vbp diode} 200 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mdiodep l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l_Mdiodep_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 0 0 0 {name=l_Mdiodep_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 -30 0 1 {name=l_Mdiodep_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l_Mdiodep_B sig_type=std_logic lab=vdd}
T {vbp diode, L 4 um matches the folding sources} 560 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=Mbiasc l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l_Mbiasc_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 860 0 0 0 {name=l_Mbiasc_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 30 0 1 {name=l_Mbiasc_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=l_Mbiasc_B sig_type=std_logic lab=vss}
T {2 uA into the PMOS cascode bias} 920 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=Mdiodec l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l_Mdiodec_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 0 0 0 {name=l_Mdiodec_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1260 -30 0 1 {name=l_Mdiodec_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l_Mdiodec_B sig_type=std_logic lab=vdd}
T {weak diode, puts the folding nodes near vdd - 0.18 V} 1280 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mbiasn l=4u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l_Mbiasn_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1580 0 0 0 {name=l_Mbiasn_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -30 0 1 {name=l_Mbiasn_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l_Mbiasn_B sig_type=std_logic lab=vdd}
T {2 uA into the NMOS cascode bias} 1640 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=Mdioden l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l_Mdioden_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1940 0 0 0 {name=l_Mdioden_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1980 30 0 1 {name=l_Mdioden_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 1 {name=l_Mdioden_B sig_type=std_logic lab=vss}
T {sets 0.1 V across the left NMOS cascode} 2000 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 220 0 0 {name=Mtail l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 190 0 1 {name=l_Mtail_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 220 0 0 {name=l_Mtail_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 250 0 1 {name=l_Mtail_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 220 0 1 {name=l_Mtail_B sig_type=std_logic lab=vss}
T {two reference units, 10 uA tail} 200 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=Minp l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l_Minp_D sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 500 220 0 0 {name=l_Minp_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 250 0 1 {name=l_Minp_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 220 0 1 {name=l_Minp_B sig_type=std_logic lab=vss}
T {input pair in weak inversion, 40 um2 for about 1 mV offset sigma} 560 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 220 0 0 {name=Minn l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l_Minn_D sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 860 220 0 0 {name=l_Minn_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 900 250 0 1 {name=l_Minn_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 220 0 1 {name=l_Minn_B sig_type=std_logic lab=vss}
T {matched to Minp} 920 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 220 0 0 {name=Mfold_a l=4u w=19.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 250 0 1 {name=l_Mfold_a_D sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 1220 220 0 0 {name=l_Mfold_a_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 190 0 1 {name=l_Mfold_a_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 220 0 1 {name=l_Mfold_a_B sig_type=std_logic lab=vdd}
T {12 uA, more than the tail so a folding node never collapses} 1280 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=Mfold_b l=4u w=19.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l_Mfold_b_D sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 1580 220 0 0 {name=l_Mfold_b_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 190 0 1 {name=l_Mfold_b_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 220 0 1 {name=l_Mfold_b_B sig_type=std_logic lab=vdd}
T {matched to Mfold_a} 1640 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 220 0 0 {name=Mcasc_a l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 250 0 1 {name=l_Mcasc_a_D sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1940 220 0 0 {name=l_Mcasc_a_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1980 190 0 1 {name=l_Mcasc_a_S sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 1980 220 0 1 {name=l_Mcasc_a_B sig_type=std_logic lab=vdd}
T {PMOS cascode, L 2 um for 60 dB} 2000 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 440 0 0 {name=Mcasc_b l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 470 0 1 {name=l_Mcasc_b_D sig_type=std_logic lab=out}
C {lab_pin.sym} 140 440 0 0 {name=l_Mcasc_b_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 180 410 0 1 {name=l_Mcasc_b_S sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 180 440 0 1 {name=l_Mcasc_b_B sig_type=std_logic lab=vdd}
T {matched to Mcasc_a} 200 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=Mcasn_a l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l_Mcasn_a_D sig_type=std_logic lab=mirror}
C {lab_pin.sym} 500 440 0 0 {name=l_Mcasn_a_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 540 470 0 1 {name=l_Mcasn_a_S sig_type=std_logic lab=sink_a}
C {lab_pin.sym} 540 440 0 1 {name=l_Mcasn_a_B sig_type=std_logic lab=vss}
T {NMOS cascode of the mirror} 560 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 440 0 0 {name=Mcasn_b l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 410 0 1 {name=l_Mcasn_b_D sig_type=std_logic lab=out}
C {lab_pin.sym} 860 440 0 0 {name=l_Mcasn_b_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 900 470 0 1 {name=l_Mcasn_b_S sig_type=std_logic lab=sink_b}
C {lab_pin.sym} 900 440 0 1 {name=l_Mcasn_b_B sig_type=std_logic lab=vss}
T {matched to Mcasn_a} 920 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 440 0 0 {name=Mmirror_a l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 410 0 1 {name=l_Mmirror_a_D sig_type=std_logic lab=sink_a}
C {lab_pin.sym} 1220 440 0 0 {name=l_Mmirror_a_G sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1260 470 0 1 {name=l_Mmirror_a_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 440 0 1 {name=l_Mmirror_a_B sig_type=std_logic lab=vss}
T {low-voltage cascode mirror, out swings to 0.3 V} 1280 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=Mmirror_b l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l_Mmirror_b_D sig_type=std_logic lab=sink_b}
C {lab_pin.sym} 1580 440 0 0 {name=l_Mmirror_b_G sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1620 470 0 1 {name=l_Mmirror_b_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 440 0 1 {name=l_Mmirror_b_B sig_type=std_logic lab=vss}
T {matched to Mmirror_a} 1640 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 440 0 0 {name=Mcapp l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 470 0 1 {name=l_Mcapp_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 440 0 0 {name=l_Mcapp_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980 410 0 1 {name=l_Mcapp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 440 0 1 {name=l_Mcapp_B sig_type=std_logic lab=vdd}
T {vbp capacitor, 0.4 pF keeps C dV/I under 0.3 us} 2000 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 660 0 0 {name=Mcapc l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 690 0 1 {name=l_Mcapc_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 660 0 0 {name=l_Mcapc_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 180 630 0 1 {name=l_Mcapc_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 660 0 1 {name=l_Mcapc_B sig_type=std_logic lab=vdd}
T {vcp capacitor, 0.4 pF} 200 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=Mcapn l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l_Mcapn_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 660 0 0 {name=l_Mcapn_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 540 690 0 1 {name=l_Mcapn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l_Mcapn_B sig_type=std_logic lab=vss}
T {vcn capacitor, 0.4 pF} 560 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 660 0 0 {name=Mdownp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 690 0 1 {name=l_Mdownp_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 660 0 0 {name=l_Mdownp_G sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 900 630 0 1 {name=l_Mdownp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 660 0 1 {name=l_Mdownp_B sig_type=std_logic lab=vdd}
T {power-down, cuts the folding sources} 920 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 660 0 0 {name=Mdownc l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=l_Mdownc_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 660 0 0 {name=l_Mdownc_G sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1260 630 0 1 {name=l_Mdownc_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 660 0 1 {name=l_Mdownc_B sig_type=std_logic lab=vdd}
T {power-down, PMOS cascodes off} 1280 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=Mdownn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l_Mdownn_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1580 660 0 0 {name=l_Mdownn_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 690 0 1 {name=l_Mdownn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 660 0 1 {name=l_Mdownn_B sig_type=std_logic lab=vss}
T {power-down, NMOS cascodes off} 1640 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1960 660 0 0 {name=Cfold_a model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1960 630 0 1 {name=l_Cfold_a_c0 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 1960 690 0 1 {name=l_Cfold_a_c1 sig_type=std_logic lab=vss}
T {folding node wire and trim route} 2000 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 160 880 0 0 {name=Cfold_b model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 160 850 0 1 {name=l_Cfold_b_c0 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 160 910 0 1 {name=l_Cfold_b_c1 sig_type=std_logic lab=vss}
T {folding node wire and trim route} 200 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 520 880 0 0 {name=Cout model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 850 0 1 {name=l_Cout_c0 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 910 0 1 {name=l_Cout_c1 sig_type=std_logic lab=vss}
T {output route to the capacitors} 560 920 0 0 0.2 0.2 {layer=8}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} -160 -110 0 0 {name=p4 lab=inn}
C {opin.sym} -160 -80 0 0 {name=p5 lab=out}
C {ipin.sym} -160 -50 0 0 {name=p6 lab=vbn}
C {iopin.sym} -160 -20 0 0 {name=p7 lab=fold_a}
C {iopin.sym} -160 10 0 0 {name=p8 lab=fold_b}
C {ipin.sym} -160 40 0 0 {name=p9 lab=pd}
C {ipin.sym} -160 70 0 0 {name=p10 lab=pd_n}
