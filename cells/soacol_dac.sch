v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Soacol 5-bit PMOS trim DAC} -160 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=Mreference l=2u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l_Mreference_D sig_type=std_logic lab=vbd}
C {lab_pin.sym} 140 0 0 0 {name=l_Mreference_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 30 0 1 {name=l_Mreference_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l_Mreference_B sig_type=std_logic lab=vss}
T {1.44 uA reference, 32 units of 45 nA} 200 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mdiode l=4u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l_Mdiode_D sig_type=std_logic lab=vbd}
C {lab_pin.sym} 500 0 0 0 {name=l_Mdiode_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 540 -30 0 1 {name=l_Mdiode_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l_Mdiode_B sig_type=std_logic lab=vdd}
T {32 unit fingers of 0.5/4 um} 560 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=Mcap l=6u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l_Mcap_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l_Mcap_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 900 -30 0 1 {name=l_Mcap_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 0 0 1 {name=l_Mcap_B sig_type=std_logic lab=vdd}
T {vbd capacitor, 0.3 pF, settles in 0.15 us} 920 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=Mdown l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l_Mdown_D sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1220 0 0 0 {name=l_Mdown_G sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1260 -30 0 1 {name=l_Mdown_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l_Mdown_B sig_type=std_logic lab=vdd}
T {power-down, every unit off} 1280 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mfixed l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l_Mfixed_D sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 1580 0 0 0 {name=l_Mfixed_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1620 -30 0 1 {name=l_Mfixed_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l_Mfixed_B sig_type=std_logic lab=vdd}
T {fixed unit on trim_b, rounds the search to half a step} 1640 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 0 0 0 {name=Munit0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 30 0 1 {name=l_Munit0_D sig_type=std_logic lab=unit0}
C {lab_pin.sym} 1940 0 0 0 {name=l_Munit0_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1980 -30 0 1 {name=l_Munit0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 1 {name=l_Munit0_B sig_type=std_logic lab=vdd}
T {bit 0, 1 unit finger} 2000 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 220 0 0 {name=Msteer_a0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 1 {name=l_Msteer_a0_D sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 140 220 0 0 {name=l_Msteer_a0_G sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 180 190 0 1 {name=l_Msteer_a0_S sig_type=std_logic lab=unit0}
C {lab_pin.sym} 180 220 0 1 {name=l_Msteer_a0_B sig_type=std_logic lab=vdd}
T {steers the bit to trim_a when set} 200 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=Msteer_b0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l_Msteer_b0_D sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 500 220 0 0 {name=l_Msteer_b0_G sig_type=std_logic lab=trim0}
C {lab_pin.sym} 540 190 0 1 {name=l_Msteer_b0_S sig_type=std_logic lab=unit0}
C {lab_pin.sym} 540 220 0 1 {name=l_Msteer_b0_B sig_type=std_logic lab=vdd}
T {steers the bit to trim_b when clear} 560 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 220 0 0 {name=Minvp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 250 0 1 {name=l_Minvp0_D sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 860 220 0 0 {name=l_Minvp0_G sig_type=std_logic lab=trim0}
C {lab_pin.sym} 900 190 0 1 {name=l_Minvp0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 220 0 1 {name=l_Minvp0_B sig_type=std_logic lab=vdd}
T {bit inverter} 920 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 220 0 0 {name=Minvn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 190 0 1 {name=l_Minvn0_D sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 1220 220 0 0 {name=l_Minvn0_G sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1260 250 0 1 {name=l_Minvn0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 220 0 1 {name=l_Minvn0_B sig_type=std_logic lab=vss}
T {bit inverter} 1280 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=Munit1 l=4u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l_Munit1_D sig_type=std_logic lab=unit1}
C {lab_pin.sym} 1580 220 0 0 {name=l_Munit1_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1620 190 0 1 {name=l_Munit1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 220 0 1 {name=l_Munit1_B sig_type=std_logic lab=vdd}
T {bit 1, 2 unit fingers} 1640 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 220 0 0 {name=Msteer_a1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 250 0 1 {name=l_Msteer_a1_D sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 1940 220 0 0 {name=l_Msteer_a1_G sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 1980 190 0 1 {name=l_Msteer_a1_S sig_type=std_logic lab=unit1}
C {lab_pin.sym} 1980 220 0 1 {name=l_Msteer_a1_B sig_type=std_logic lab=vdd}
T {steers the bit to trim_a when set} 2000 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 440 0 0 {name=Msteer_b1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 470 0 1 {name=l_Msteer_b1_D sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 140 440 0 0 {name=l_Msteer_b1_G sig_type=std_logic lab=trim1}
C {lab_pin.sym} 180 410 0 1 {name=l_Msteer_b1_S sig_type=std_logic lab=unit1}
C {lab_pin.sym} 180 440 0 1 {name=l_Msteer_b1_B sig_type=std_logic lab=vdd}
T {steers the bit to trim_b when clear} 200 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=Minvp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l_Minvp1_D sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 500 440 0 0 {name=l_Minvp1_G sig_type=std_logic lab=trim1}
C {lab_pin.sym} 540 410 0 1 {name=l_Minvp1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 440 0 1 {name=l_Minvp1_B sig_type=std_logic lab=vdd}
T {bit inverter} 560 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 440 0 0 {name=Minvn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 410 0 1 {name=l_Minvn1_D sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 860 440 0 0 {name=l_Minvn1_G sig_type=std_logic lab=trim1}
C {lab_pin.sym} 900 470 0 1 {name=l_Minvn1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 440 0 1 {name=l_Minvn1_B sig_type=std_logic lab=vss}
T {bit inverter} 920 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 440 0 0 {name=Munit2 l=4u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 470 0 1 {name=l_Munit2_D sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1220 440 0 0 {name=l_Munit2_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1260 410 0 1 {name=l_Munit2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 440 0 1 {name=l_Munit2_B sig_type=std_logic lab=vdd}
T {bit 2, 4 unit fingers} 1280 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 440 0 0 {name=Msteer_a2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l_Msteer_a2_D sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 1580 440 0 0 {name=l_Msteer_a2_G sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 1620 410 0 1 {name=l_Msteer_a2_S sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1620 440 0 1 {name=l_Msteer_a2_B sig_type=std_logic lab=vdd}
T {steers the bit to trim_a when set} 1640 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 440 0 0 {name=Msteer_b2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 470 0 1 {name=l_Msteer_b2_D sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 1940 440 0 0 {name=l_Msteer_b2_G sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1980 410 0 1 {name=l_Msteer_b2_S sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1980 440 0 1 {name=l_Msteer_b2_B sig_type=std_logic lab=vdd}
T {steers the bit to trim_b when clear} 2000 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 660 0 0 {name=Minvp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 690 0 1 {name=l_Minvp2_D sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 140 660 0 0 {name=l_Minvp2_G sig_type=std_logic lab=trim2}
C {lab_pin.sym} 180 630 0 1 {name=l_Minvp2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 660 0 1 {name=l_Minvp2_B sig_type=std_logic lab=vdd}
T {bit inverter} 200 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=Minvn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l_Minvn2_D sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 500 660 0 0 {name=l_Minvn2_G sig_type=std_logic lab=trim2}
C {lab_pin.sym} 540 690 0 1 {name=l_Minvn2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l_Minvn2_B sig_type=std_logic lab=vss}
T {bit inverter} 560 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 660 0 0 {name=Munit3 l=4u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 690 0 1 {name=l_Munit3_D sig_type=std_logic lab=unit3}
C {lab_pin.sym} 860 660 0 0 {name=l_Munit3_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 900 630 0 1 {name=l_Munit3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 660 0 1 {name=l_Munit3_B sig_type=std_logic lab=vdd}
T {bit 3, 8 unit fingers} 920 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 660 0 0 {name=Msteer_a3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=l_Msteer_a3_D sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 1220 660 0 0 {name=l_Msteer_a3_G sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} 1260 630 0 1 {name=l_Msteer_a3_S sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1260 660 0 1 {name=l_Msteer_a3_B sig_type=std_logic lab=vdd}
T {steers the bit to trim_a when set} 1280 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 660 0 0 {name=Msteer_b3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l_Msteer_b3_D sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 1580 660 0 0 {name=l_Msteer_b3_G sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1620 630 0 1 {name=l_Msteer_b3_S sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1620 660 0 1 {name=l_Msteer_b3_B sig_type=std_logic lab=vdd}
T {steers the bit to trim_b when clear} 1640 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 660 0 0 {name=Minvp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 690 0 1 {name=l_Minvp3_D sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} 1940 660 0 0 {name=l_Minvp3_G sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1980 630 0 1 {name=l_Minvp3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 660 0 1 {name=l_Minvp3_B sig_type=std_logic lab=vdd}
T {bit inverter} 2000 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 880 0 0 {name=Minvn3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 850 0 1 {name=l_Minvn3_D sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} 140 880 0 0 {name=l_Minvn3_G sig_type=std_logic lab=trim3}
C {lab_pin.sym} 180 910 0 1 {name=l_Minvn3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 880 0 1 {name=l_Minvn3_B sig_type=std_logic lab=vss}
T {bit inverter} 200 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=Munit4 l=4u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 910 0 1 {name=l_Munit4_D sig_type=std_logic lab=unit4}
C {lab_pin.sym} 500 880 0 0 {name=l_Munit4_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 540 850 0 1 {name=l_Munit4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 880 0 1 {name=l_Munit4_B sig_type=std_logic lab=vdd}
T {bit 4, 16 unit fingers} 560 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 880 0 0 {name=Msteer_a4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 910 0 1 {name=l_Msteer_a4_D sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 860 880 0 0 {name=l_Msteer_a4_G sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} 900 850 0 1 {name=l_Msteer_a4_S sig_type=std_logic lab=unit4}
C {lab_pin.sym} 900 880 0 1 {name=l_Msteer_a4_B sig_type=std_logic lab=vdd}
T {steers the bit to trim_a when set} 920 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 880 0 0 {name=Msteer_b4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 910 0 1 {name=l_Msteer_b4_D sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 1220 880 0 0 {name=l_Msteer_b4_G sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1260 850 0 1 {name=l_Msteer_b4_S sig_type=std_logic lab=unit4}
C {lab_pin.sym} 1260 880 0 1 {name=l_Msteer_b4_B sig_type=std_logic lab=vdd}
T {steers the bit to trim_b when clear} 1280 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 880 0 0 {name=Minvp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 910 0 1 {name=l_Minvp4_D sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} 1580 880 0 0 {name=l_Minvp4_G sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1620 850 0 1 {name=l_Minvp4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 880 0 1 {name=l_Minvp4_B sig_type=std_logic lab=vdd}
T {bit inverter} 1640 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 880 0 0 {name=Minvn4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 850 0 1 {name=l_Minvn4_D sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} 1940 880 0 0 {name=l_Minvn4_G sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1980 910 0 1 {name=l_Minvn4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 880 0 1 {name=l_Minvn4_B sig_type=std_logic lab=vss}
T {bit inverter} 2000 920 0 0 0.2 0.2 {layer=8}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=vbn}
C {ipin.sym} -160 -110 0 0 {name=p4 lab=pd_n}
C {ipin.sym} -160 -80 0 0 {name=p5 lab=trim0}
C {ipin.sym} -160 -50 0 0 {name=p6 lab=trim1}
C {ipin.sym} -160 -20 0 0 {name=p7 lab=trim2}
C {ipin.sym} -160 10 0 0 {name=p8 lab=trim3}
C {ipin.sym} -160 40 0 0 {name=p9 lab=trim4}
C {opin.sym} -160 70 0 0 {name=p10 lab=trim_a}
C {opin.sym} -160 100 0 0 {name=p11 lab=trim_b}
