v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Soacol folded-cascode OTA} -540 -760 0 0 0.5 0.5 {}
N -560 -640 1480 -640 {}
N -560 0 1480 0 {}
C {iopin.sym} -560 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 0 0 1 {name=p2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -540 0 0 {name=Mdiodep l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -540 0 1 {name=l_Mdiodep_B sig_type=std_logic lab=vdd}
T {vbp diode, L 4 um matches the folding sources} -530 -498 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -100 0 0 {name=Mbiasp l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -100 0 1 {name=l_Mbiasp_B sig_type=std_logic lab=vss}
T {half a reference unit, 2.5 uA} -530 -58 0 0 0.2 0.2 {layer=8}
N -480 -570 -480 -640 {}
N -480 -510 -480 -130 {}
N -480 -70 -480 0 {}
N -520 -540 -520 -480 {}
N -520 -480 -480 -480 {}
C {lab_pin.sym} -520 -100 0 0 {name=l_Mbiasp_G sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -540 0 0 {name=Mdownp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -540 0 1 {name=l_Mdownp_B sig_type=std_logic lab=vdd}
N -340 -570 -340 -640 {}
N -340 -510 -340 -450 {}
N -340 -450 -480 -450 {}
C {lab_pin.sym} -380 -540 0 0 {name=l_Mdownp_G sig_type=std_logic lab=pd_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -540 0 0 {name=Mcapp l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -540 0 1 {name=l_Mcapp_B sig_type=std_logic lab=vdd}
T {vbp capacitor, 0.4 pF} -250 -498 0 0 0.2 0.2 {layer=8}
N -200 -570 -200 -640 {}
N -200 -510 -160 -510 {}
N -160 -510 -160 -640 {}
C {lab_pin.sym} -240 -540 0 0 {name=l_Mcapp_G sig_type=std_logic lab=vbp}
C {lab_wire.sym} -480 -300 0 0 {name=l_vbp sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -540 0 0 {name=Mdiodec l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -540 0 1 {name=l_Mdiodec_B sig_type=std_logic lab=vdd}
T {weak diode, folding nodes near vdd - 0.18 V} -130 -498 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=Mbiasc l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -100 0 1 {name=l_Mbiasc_B sig_type=std_logic lab=vss}
T {2 uA into the PMOS cascode bias} -130 -58 0 0 0.2 0.2 {layer=8}
N -80 -570 -80 -640 {}
N -80 -510 -80 -130 {}
N -80 -70 -80 0 {}
N -120 -540 -120 -480 {}
N -120 -480 -80 -480 {}
C {lab_pin.sym} -120 -100 0 0 {name=l_Mbiasc_G sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -540 0 0 {name=Mdownc l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -540 0 1 {name=l_Mdownc_B sig_type=std_logic lab=vdd}
N 60 -570 60 -640 {}
N 60 -510 60 -450 {}
N 60 -450 -80 -450 {}
C {lab_pin.sym} 20 -540 0 0 {name=l_Mdownc_G sig_type=std_logic lab=pd_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -540 0 0 {name=Mcapc l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -540 0 1 {name=l_Mcapc_B sig_type=std_logic lab=vdd}
T {vcp capacitor, 0.4 pF} 150 -498 0 0 0.2 0.2 {layer=8}
N 200 -570 200 -640 {}
N 200 -510 240 -510 {}
N 240 -510 240 -640 {}
C {lab_pin.sym} 160 -540 0 0 {name=l_Mcapc_G sig_type=std_logic lab=vcp}
C {lab_wire.sym} -80 -300 0 0 {name=l_vcp sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -540 0 0 {name=Mbiasn l=4u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -540 0 1 {name=l_Mbiasn_B sig_type=std_logic lab=vdd}
T {2 uA into the NMOS cascode bias} 270 -498 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=Mdioden l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -100 0 1 {name=l_Mdioden_B sig_type=std_logic lab=vss}
T {sets 0.1 V across the NMOS cascode} 270 -58 0 0 0.2 0.2 {layer=8}
N 320 -570 320 -640 {}
N 320 -510 320 -130 {}
N 320 -70 320 0 {}
N 280 -100 280 -160 {}
N 280 -160 320 -160 {}
C {lab_pin.sym} 280 -540 0 0 {name=l_Mbiasn_G sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 0 {name=Mdownn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -100 0 1 {name=l_Mdownn_B sig_type=std_logic lab=vss}
N 460 -70 460 0 {}
N 460 -130 460 -190 {}
N 460 -190 320 -190 {}
C {lab_pin.sym} 420 -100 0 0 {name=l_Mdownn_G sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=Mcapn l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -100 0 1 {name=l_Mcapn_B sig_type=std_logic lab=vss}
T {vcn capacitor, 0.4 pF} 550 -58 0 0 0.2 0.2 {layer=8}
N 600 -70 600 0 {}
N 600 -130 640 -130 {}
N 640 -130 640 0 {}
C {lab_pin.sym} 560 -100 0 0 {name=l_Mcapn_G sig_type=std_logic lab=vcn}
C {lab_wire.sym} 320 -300 0 0 {name=l_vcn sig_type=std_logic lab=vcn}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=vbn}
N -600 -100 -560 -100 {}
C {lab_pin.sym} -560 -100 0 1 {name=l_vbn sig_type=std_logic lab=vbn}
C {ipin.sym} -600 -40 0 0 {name=p9 lab=pd}
N -600 -40 -560 -40 {}
C {lab_pin.sym} -560 -40 0 1 {name=l_pd sig_type=std_logic lab=pd}
C {ipin.sym} -600 -600 0 0 {name=p10 lab=pd_n}
N -600 -600 -560 -600 {}
C {lab_pin.sym} -560 -600 0 1 {name=l_pd_n sig_type=std_logic lab=pd_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -540 0 1 {name=Mfold_a l=4u w=19.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -540 0 0 {name=l_Mfold_a_B sig_type=std_logic lab=vdd}
T {12 uA, more than the tail} 810 -498 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -540 0 0 {name=Mfold_b l=4u w=19.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -540 0 1 {name=l_Mfold_b_B sig_type=std_logic lab=vdd}
T {matched to Mfold_a} 1370 -498 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -350 0 1 {name=Mcasc_a l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -350 0 0 {name=l_Mcasc_a_B sig_type=std_logic lab=vdd}
T {PMOS cascode, L 2 um for output resistance} 810 -308 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -350 0 0 {name=Mcasc_b l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -350 0 1 {name=l_Mcasc_b_B sig_type=std_logic lab=vdd}
T {matched to Mcasc_a} 1370 -308 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -200 0 1 {name=Mcasn_a l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -200 0 0 {name=l_Mcasn_a_B sig_type=std_logic lab=vss}
T {NMOS cascode of the mirror} 810 -158 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=Mcasn_b l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 1 {name=l_Mcasn_b_B sig_type=std_logic lab=vss}
T {matched to Mcasn_a} 1370 -158 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -80 0 1 {name=Mmirror_a l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=l_Mmirror_a_B sig_type=std_logic lab=vss}
T {low-voltage cascode mirror} 810 -38 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -80 0 0 {name=Mmirror_b l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 1 {name=l_Mmirror_b_B sig_type=std_logic lab=vss}
T {matched to Mmirror_a} 1370 -38 0 0 0.2 0.2 {layer=8}
N 820 -570 820 -640 {}
N 820 -510 820 -380 {}
N 820 -320 820 -230 {}
N 820 -170 820 -110 {}
N 820 -50 820 0 {}
N 1420 -570 1420 -640 {}
N 1420 -510 1420 -380 {}
N 1420 -320 1420 -230 {}
N 1420 -170 1420 -110 {}
N 1420 -50 1420 0 {}
C {lab_pin.sym} 860 -540 0 1 {name=l_Mfold_a_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 -540 0 0 {name=l_Mfold_b_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 -350 0 1 {name=l_Mcasc_a_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1380 -350 0 0 {name=l_Mcasc_b_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 860 -200 0 1 {name=l_Mcasn_a_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1380 -200 0 0 {name=l_Mcasn_b_G sig_type=std_logic lab=vcn}
C {lab_wire.sym} 820 -140 0 0 {name=l_sink_a sig_type=std_logic lab=sink_a}
C {lab_wire.sym} 1420 -140 0 0 {name=l_sink_b sig_type=std_logic lab=sink_b}
C {lab_wire.sym} 820 -250 0 0 {name=l_mirror sig_type=std_logic lab=mirror}
N 860 -80 1380 -80 {}
N 820 -280 890 -280 {}
N 890 -280 890 -80 {}
N 1420 -280 1340 -280 {}
C {opin.sym} 1340 -280 0 1 {name=p5 lab=out}
N 820 -470 910 -470 {}
C {iopin.sym} 910 -470 0 0 {name=p7 lab=fold_a}
N 1420 -470 1330 -470 {}
C {iopin.sym} 1330 -470 0 1 {name=p8 lab=fold_b}
T {trim current enters here} 920 -462 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -330 0 0 {name=Minp l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=l_Minp_B sig_type=std_logic lab=vss}
T {weak inversion, 40 um2 for 1 mV sigma} 950 -288 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -330 0 1 {name=Minn l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -330 0 0 {name=l_Minn_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -210 0 0 {name=Mtail l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -210 0 1 {name=l_Mtail_B sig_type=std_logic lab=vss}
T {two reference units, 10 uA tail} 1070 -168 0 0 0.2 0.2 {layer=8}
N 1000 -360 1000 -450 {}
N 1000 -450 820 -450 {}
N 1240 -360 1240 -450 {}
N 1240 -450 1420 -450 {}
N 1000 -300 1000 -270 {}
N 1000 -270 1240 -270 {}
N 1240 -270 1240 -300 {}
N 1120 -240 1120 -270 {}
N 1120 -180 1120 0 {}
C {lab_wire.sym} 1060 -270 0 0 {name=l_tail sig_type=std_logic lab=tail}
C {lab_pin.sym} 1080 -210 0 0 {name=l_Mtail_G sig_type=std_logic lab=vbn}
C {ipin.sym} 920 -330 0 0 {name=p3 lab=inp}
N 920 -330 960 -330 {}
C {ipin.sym} 1320 -330 0 1 {name=p4 lab=inn}
N 1280 -330 1320 -330 {}
