v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Soacol 5-bit PMOS trim DAC} -160 -460 0 0 0.5 0.5 {layer=4}
N -160 -320 3200 -320 {lab=vdd}
N -160 360 3200 360 {lab=vss}
C {iopin.sym} -160 -320 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 360 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 -160 0 0 {name=p4 lab=pd_n}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=trim0}
C {ipin.sym} -400 -80 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 -40 0 0 {name=p7 lab=trim2}
C {ipin.sym} -400 0 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 40 0 0 {name=p9 lab=trim4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=Mdiode l=4u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -220 40 -220 {}
N 40 -220 40 -250 {}
N 20 -250 40 -250 {}
N 20 -250 20 -320 {}
N 20 -190 20 -140 {lab=vbd}
N -20 -220 -40 -220 {lab=vbd}
N -40 -220 -40 -170 {lab=vbd}
N -40 -170 20 -170 {lab=vbd}
T {32 unit fingers of 0.5/4 um} 60 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mreference l=2u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 30 20 -140 {lab=vbd}
N 20 60 40 60 {}
N 40 60 40 90 {}
N 20 90 40 90 {}
N 40 90 40 360 {}
C {lab_pin.sym} -20 60 0 0 {name=l1 sig_type=std_logic lab=vbn}
T {1.44 uA reference, 32 units of 45 nA} 60 120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -220 0 0 {name=Mcap l=6u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 260 -220 280 -220 {}
N 280 -220 280 -250 {}
N 260 -250 280 -250 {}
N 280 -250 280 -320 {}
N 260 -190 280 -190 {}
N 280 -190 280 -220 {}
N 220 -220 200 -220 {lab=vbd}
N 200 -220 200 -140 {lab=vbd}
T {vbd capacitor, 0.3 pF, settles in 0.15 us} 300 -190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -220 0 0 {name=Mdown l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 -220 520 -220 {}
N 520 -220 520 -250 {}
N 500 -250 520 -250 {}
N 520 -250 520 -320 {}
N 500 -190 500 -140 {lab=vbd}
C {lab_pin.sym} 460 -220 0 0 {name=l2 sig_type=std_logic lab=pd_n}
T {power-down, every unit off} 540 -190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -220 0 0 {name=Munit0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -220 840 -220 {}
N 840 -220 840 -250 {}
N 820 -250 840 -250 {}
N 840 -250 840 -320 {}
N 780 -220 760 -220 {lab=vbd}
N 760 -220 760 -140 {lab=vbd}
T {bit 0, 1 unit} 860 -200 0 0 0.2 0.2 {layer=8}
N 820 -190 820 -80 {lab=unit0}
N 800 -80 820 -80 {lab=unit0}
N 820 -80 980 -80 {lab=unit0}
C {lab_wire.sym} 820 -80 0 0 {name=w1 sig_type=std_logic lab=unit0}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -50 0 0 {name=Msteer_a0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -50 0 0 {name=Msteer_b0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -50 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -50 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -50 0 0 {name=l5 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 940 -50 0 0 {name=l6 sig_type=std_logic lab=trim0}
N 800 -20 800 40 {lab=trim_a}
N 980 -20 980 80 {lab=trim_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 180 0 0 {name=Minvp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1080 180 1100 180 {}
N 1100 180 1100 150 {}
N 1080 150 1100 150 {}
N 1100 150 1100 -320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 280 0 0 {name=Minvn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 280 1100 280 {}
N 1100 280 1100 310 {}
N 1080 310 1100 310 {}
N 1100 310 1100 360 {}
N 1080 210 1080 230 {lab=trim0_n}
N 1080 230 1080 250 {lab=trim0_n}
C {lab_pin.sym} 1080 230 0 1 {name=l7 sig_type=std_logic lab=trim0_n}
N 1040 180 1020 180 {lab=trim0}
N 1020 180 1020 230 {lab=trim0}
N 1040 280 1020 280 {lab=trim0}
N 1020 280 1020 230 {lab=trim0}
C {lab_pin.sym} 1020 230 0 0 {name=l8 sig_type=std_logic lab=trim0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -220 0 0 {name=Munit1 l=4u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 1260 -220 1280 -220 {}
N 1280 -220 1280 -250 {}
N 1260 -250 1280 -250 {}
N 1280 -250 1280 -320 {}
N 1220 -220 1200 -220 {lab=vbd}
N 1200 -220 1200 -140 {lab=vbd}
T {bit 1, 2 units} 1300 -200 0 0 0.2 0.2 {layer=8}
N 1260 -190 1260 -80 {lab=unit1}
N 1240 -80 1260 -80 {lab=unit1}
N 1260 -80 1420 -80 {lab=unit1}
C {lab_wire.sym} 1260 -80 0 0 {name=w2 sig_type=std_logic lab=unit1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -50 0 0 {name=Msteer_a1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -50 0 0 {name=Msteer_b1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -50 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -50 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -50 0 0 {name=l11 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 1380 -50 0 0 {name=l12 sig_type=std_logic lab=trim1}
N 1240 -20 1240 40 {lab=trim_a}
N 1420 -20 1420 80 {lab=trim_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 180 0 0 {name=Minvp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 180 1540 180 {}
N 1540 180 1540 150 {}
N 1520 150 1540 150 {}
N 1540 150 1540 -320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 280 0 0 {name=Minvn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 280 1540 280 {}
N 1540 280 1540 310 {}
N 1520 310 1540 310 {}
N 1540 310 1540 360 {}
N 1520 210 1520 230 {lab=trim1_n}
N 1520 230 1520 250 {lab=trim1_n}
C {lab_pin.sym} 1520 230 0 1 {name=l13 sig_type=std_logic lab=trim1_n}
N 1480 180 1460 180 {lab=trim1}
N 1460 180 1460 230 {lab=trim1}
N 1480 280 1460 280 {lab=trim1}
N 1460 280 1460 230 {lab=trim1}
C {lab_pin.sym} 1460 230 0 0 {name=l14 sig_type=std_logic lab=trim1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -220 0 0 {name=Munit2 l=4u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 1700 -220 1720 -220 {}
N 1720 -220 1720 -250 {}
N 1700 -250 1720 -250 {}
N 1720 -250 1720 -320 {}
N 1660 -220 1640 -220 {lab=vbd}
N 1640 -220 1640 -140 {lab=vbd}
T {bit 2, 4 units} 1740 -200 0 0 0.2 0.2 {layer=8}
N 1700 -190 1700 -80 {lab=unit2}
N 1680 -80 1700 -80 {lab=unit2}
N 1700 -80 1860 -80 {lab=unit2}
C {lab_wire.sym} 1700 -80 0 0 {name=w3 sig_type=std_logic lab=unit2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -50 0 0 {name=Msteer_a2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -50 0 0 {name=Msteer_b2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -50 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 -50 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -50 0 0 {name=l17 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 1820 -50 0 0 {name=l18 sig_type=std_logic lab=trim2}
N 1680 -20 1680 40 {lab=trim_a}
N 1860 -20 1860 80 {lab=trim_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 180 0 0 {name=Minvp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1960 180 1980 180 {}
N 1980 180 1980 150 {}
N 1960 150 1980 150 {}
N 1980 150 1980 -320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 280 0 0 {name=Minvn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1960 280 1980 280 {}
N 1980 280 1980 310 {}
N 1960 310 1980 310 {}
N 1980 310 1980 360 {}
N 1960 210 1960 230 {lab=trim2_n}
N 1960 230 1960 250 {lab=trim2_n}
C {lab_pin.sym} 1960 230 0 1 {name=l19 sig_type=std_logic lab=trim2_n}
N 1920 180 1900 180 {lab=trim2}
N 1900 180 1900 230 {lab=trim2}
N 1920 280 1900 280 {lab=trim2}
N 1900 280 1900 230 {lab=trim2}
C {lab_pin.sym} 1900 230 0 0 {name=l20 sig_type=std_logic lab=trim2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -220 0 0 {name=Munit3 l=4u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 2140 -220 2160 -220 {}
N 2160 -220 2160 -250 {}
N 2140 -250 2160 -250 {}
N 2160 -250 2160 -320 {}
N 2100 -220 2080 -220 {lab=vbd}
N 2080 -220 2080 -140 {lab=vbd}
T {bit 3, 8 units} 2180 -200 0 0 0.2 0.2 {layer=8}
N 2140 -190 2140 -80 {lab=unit3}
N 2120 -80 2140 -80 {lab=unit3}
N 2140 -80 2300 -80 {lab=unit3}
C {lab_wire.sym} 2140 -80 0 0 {name=w4 sig_type=std_logic lab=unit3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -50 0 0 {name=Msteer_a3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -50 0 0 {name=Msteer_b3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -50 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -50 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -50 0 0 {name=l23 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} 2260 -50 0 0 {name=l24 sig_type=std_logic lab=trim3}
N 2120 -20 2120 40 {lab=trim_a}
N 2300 -20 2300 80 {lab=trim_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 180 0 0 {name=Minvp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2400 180 2420 180 {}
N 2420 180 2420 150 {}
N 2400 150 2420 150 {}
N 2420 150 2420 -320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 280 0 0 {name=Minvn3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2400 280 2420 280 {}
N 2420 280 2420 310 {}
N 2400 310 2420 310 {}
N 2420 310 2420 360 {}
N 2400 210 2400 230 {lab=trim3_n}
N 2400 230 2400 250 {lab=trim3_n}
C {lab_pin.sym} 2400 230 0 1 {name=l25 sig_type=std_logic lab=trim3_n}
N 2360 180 2340 180 {lab=trim3}
N 2340 180 2340 230 {lab=trim3}
N 2360 280 2340 280 {lab=trim3}
N 2340 280 2340 230 {lab=trim3}
C {lab_pin.sym} 2340 230 0 0 {name=l26 sig_type=std_logic lab=trim3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -220 0 0 {name=Munit4 l=4u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 2580 -220 2600 -220 {}
N 2600 -220 2600 -250 {}
N 2580 -250 2600 -250 {}
N 2600 -250 2600 -320 {}
N 2540 -220 2520 -220 {lab=vbd}
N 2520 -220 2520 -140 {lab=vbd}
T {bit 4, 16 units} 2620 -200 0 0 0.2 0.2 {layer=8}
N 2580 -190 2580 -80 {lab=unit4}
N 2560 -80 2580 -80 {lab=unit4}
N 2580 -80 2740 -80 {lab=unit4}
C {lab_wire.sym} 2580 -80 0 0 {name=w5 sig_type=std_logic lab=unit4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -50 0 0 {name=Msteer_a4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -50 0 0 {name=Msteer_b4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 -50 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 -50 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -50 0 0 {name=l29 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} 2700 -50 0 0 {name=l30 sig_type=std_logic lab=trim4}
N 2560 -20 2560 40 {lab=trim_a}
N 2740 -20 2740 80 {lab=trim_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 180 0 0 {name=Minvp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2840 180 2860 180 {}
N 2860 180 2860 150 {}
N 2840 150 2860 150 {}
N 2860 150 2860 -320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 280 0 0 {name=Minvn4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2840 280 2860 280 {}
N 2860 280 2860 310 {}
N 2840 310 2860 310 {}
N 2860 310 2860 360 {}
N 2840 210 2840 230 {lab=trim4_n}
N 2840 230 2840 250 {lab=trim4_n}
C {lab_pin.sym} 2840 230 0 1 {name=l31 sig_type=std_logic lab=trim4_n}
N 2800 180 2780 180 {lab=trim4}
N 2780 180 2780 230 {lab=trim4}
N 2800 280 2780 280 {lab=trim4}
N 2780 280 2780 230 {lab=trim4}
C {lab_pin.sym} 2780 230 0 0 {name=l32 sig_type=std_logic lab=trim4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -220 0 0 {name=Mfixed l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3020 -220 3040 -220 {}
N 3040 -220 3040 -250 {}
N 3020 -250 3040 -250 {}
N 3040 -250 3040 -320 {}
N 2980 -220 2960 -220 {lab=vbd}
N 2960 -220 2960 -140 {lab=vbd}
N 3020 -190 3020 80 {lab=trim_b}
T {fixed unit on trim_b, zero net imbalance at code 16} 3060 -200 0 0 0.2 0.2 {layer=8}
N 20 -140 200 -140 {lab=vbd}
N 200 -140 500 -140 {lab=vbd}
N 500 -140 760 -140 {lab=vbd}
N 760 -140 1200 -140 {lab=vbd}
N 1200 -140 1640 -140 {lab=vbd}
N 1640 -140 2080 -140 {lab=vbd}
N 2080 -140 2520 -140 {lab=vbd}
N 2520 -140 2960 -140 {lab=vbd}
C {lab_wire.sym} 200 -140 0 0 {name=w6 sig_type=std_logic lab=vbd}
N 800 40 1240 40 {lab=trim_a}
N 1240 40 1680 40 {lab=trim_a}
N 1680 40 2120 40 {lab=trim_a}
N 2120 40 2560 40 {lab=trim_a}
N 2560 40 3100 40 {lab=trim_a}
N 980 80 1420 80 {lab=trim_b}
N 1420 80 1860 80 {lab=trim_b}
N 1860 80 2300 80 {lab=trim_b}
N 2300 80 2740 80 {lab=trim_b}
N 2740 80 3020 80 {lab=trim_b}
N 3020 80 3100 80 {lab=trim_b}
T {steering pairs, trim_a when the bit is set} 760 0 0 0 0.2 0.2 {layer=8}
C {opin.sym} 3100 40 0 0 {name=p10 lab=trim_a}
C {opin.sym} 3100 80 0 0 {name=p11 lab=trim_b}
