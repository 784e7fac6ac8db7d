v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NAND set-reset latch} -640 -660 0 0 0.4 0.4 {}
T {clk high evaluates, clk low precharges o1, o2, d1, d2 to vdd. q is 1 when inp > inn at the rising clk edge.} -640 -610 0 0 0.25 0.25 {}
C {iopin.sym} -640 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -640 480 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 40 0 0 {name=p3 lab=inp}
C {ipin.sym} 300 40 0 1 {name=p4 lab=inn}
C {ipin.sym} -640 420 0 0 {name=p5 lab=clk}
C {opin.sym} 1560 420 0 0 {name=p6 lab=q}
T {Precharge} -560 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -300 0 1 {name=l_M7_B sig_type=std_logic lab=vdd}
T {small, 50 ns
to precharge} -250 -350 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 1 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l_M8_B sig_type=std_logic lab=vdd}
T {small, 50 ns
to precharge} 170 -350 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -100 0 1 {name=l_M9_B sig_type=std_logic lab=vdd}
T {clears d1
to avoid memory} -410 -150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -100 0 1 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -100 0 0 {name=l_M10_B sig_type=std_logic lab=vdd}
T {clears d2
to avoid memory} 320 -150 0 0 0.2 0.2 {layer=8}
T {Latch} -40 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 1 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -300 0 0 {name=l_M5_B sig_type=std_logic lab=vdd}
T {L 0.2u lowers offset,
speed is ample} -110 -410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -300 0 1 {name=l_M6_B sig_type=std_logic lab=vdd}
T {matches M5} 140 -280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -140 0 1 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -140 0 0 {name=l_M3_B sig_type=std_logic lab=vss}
T {L 0.2u, offset divided
by preamp gain} -100 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -140 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -140 0 1 {name=l_M4_B sig_type=std_logic lab=vss}
T {matches M3} 140 -120 0 0 0.2 0.2 {layer=8}
T {Input pair and tail} -360 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 40 0 0 {name=M1 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 40 0 1 {name=l_M1_B sig_type=std_logic lab=vss}
T {WL 6 um2,
sigma Vt 1.6 mV each} -250 80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 40 0 1 {name=M2 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 40 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {matches M1} 160 80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=M0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 200 0 1 {name=l_M0_B sig_type=std_logic lab=vss}
T {weak tail, low overdrive,
less kickback} 40 240 0 0 0.2 0.2 {layer=8}
N -440 -130 -440 -360 {}
N -440 -360 -280 -360 {}
N -280 -360 -120 -360 {}
N -280 -330 -280 -360 {}
N -120 -330 -120 -360 {}
N -120 -360 -120 -480 {}
N 440 -130 440 -360 {}
N 440 -360 280 -360 {}
N 280 -360 120 -360 {}
N 280 -330 280 -360 {}
N 120 -330 120 -360 {}
N 120 -360 120 -480 {}
N -120 -270 -120 -240 {}
N -120 -240 -120 -220 {}
N -120 -220 -120 -170 {}
N 120 -270 120 -240 {}
N 120 -240 120 -200 {}
N 120 -200 120 -170 {}
N -280 -270 -280 -240 {}
N -280 -240 -120 -240 {}
N 280 -270 280 -240 {}
N 280 -240 120 -240 {}
N -80 -300 -80 -200 {}
N -80 -200 -80 -140 {}
N 80 -300 80 -220 {}
N 80 -220 80 -140 {}
N -120 -220 40 -220 {}
N 40 -220 80 -220 {}
N 120 -200 -80 -200 {}
N -120 -110 -120 -60 {}
N -120 -60 -120 10 {}
N 120 -110 120 -60 {}
N 120 -60 120 10 {}
N -440 -70 -440 -60 {}
N -440 -60 -120 -60 {}
N 440 -70 440 -60 {}
N 440 -60 120 -60 {}
C {lab_wire.sym} -120 -30 0 0 {name=l_d1 sig_type=std_logic lab=d1}
C {lab_wire.sym} -40 -220 0 0 {name=l_o1 sig_type=std_logic lab=o1}
C {lab_wire.sym} 120 -260 0 0 {name=l_o2 sig_type=std_logic lab=o2}
C {lab_wire.sym} 120 -30 0 0 {name=l_d2 sig_type=std_logic lab=d2}
N -120 70 -120 120 {}
N -120 120 0 120 {}
N 0 120 120 120 {}
N 120 120 120 70 {}
N 0 170 0 120 {}
C {lab_wire.sym} -60 120 0 0 {name=l_tail sig_type=std_logic lab=tail}
N 0 230 0 480 {}
N -300 40 -160 40 {}
N 300 40 160 40 {}
N -320 -300 -560 -300 {}
N -560 -300 -560 -100 {}
N -560 -100 -560 420 {}
N -560 420 -40 420 {}
N -40 420 560 420 {}
N 560 420 560 -100 {}
N 560 -100 560 -300 {}
N 560 -300 320 -300 {}
N -480 -100 -560 -100 {}
N 480 -100 560 -100 {}
N -640 420 -560 420 {}
N -40 200 -40 420 {}
T {Output buffers} 640 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -360 0 0 {name=M19 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -240 0 0 {name=M20 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -360 0 1 {name=l_M19_B sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -240 0 1 {name=l_M20_B sig_type=std_logic lab=vss}
N 720 -360 720 -300 {}
N 720 -300 720 -240 {}
N 760 -330 760 -300 {}
N 760 -300 760 -270 {}
T {inv_1 size,
same load on o1, o2} 790 -410 0 0 0.2 0.2 {layer=8}
T {inv_1 size} 790 -220 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 60 0 0 {name=M21 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 180 0 0 {name=M22 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -360 0 1 {name=l_M23_B sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -240 0 1 {name=l_M24_B sig_type=std_logic lab=vss}
N 920 -360 920 -300 {}
N 920 -300 920 -240 {}
N 960 -330 960 -300 {}
N 960 -300 960 -270 {}
T {keeps latch
state off o1} 990 -410 0 0 0.2 0.2 {layer=8}
T {inv_1 size} 990 -220 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -360 0 0 {name=M23 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -240 0 0 {name=M24 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 60 0 1 {name=l_M21_B sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 180 0 1 {name=l_M22_B sig_type=std_logic lab=vss}
N 720 60 720 120 {}
N 720 120 720 180 {}
N 760 90 760 120 {}
N 760 120 760 150 {}
T {inv_1 size,
same load on o1, o2} 790 10 0 0 0.2 0.2 {layer=8}
T {inv_1 size} 790 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 60 0 0 {name=M25 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 180 0 0 {name=M26 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 60 0 1 {name=l_M25_B sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 180 0 1 {name=l_M26_B sig_type=std_logic lab=vss}
N 920 60 920 120 {}
N 920 120 920 180 {}
N 960 90 960 120 {}
N 960 120 960 150 {}
T {keeps latch
state off o2} 990 10 0 0 0.2 0.2 {layer=8}
T {inv_1 size} 990 200 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 840 -300 0 0 {name=l_s1 sig_type=std_logic lab=s1}
C {lab_wire.sym} 840 120 0 0 {name=l_s2 sig_type=std_logic lab=s2}
N 760 -300 920 -300 {}
N 760 120 920 120 {}
N 40 -220 40 -420 {}
N 40 -420 680 -420 {}
N 680 -420 680 -300 {}
N 680 -300 720 -300 {}
N 280 -240 600 -240 {}
N 600 -240 620 -240 {}
N 620 -240 620 120 {}
N 620 120 720 120 {}
T {NAND set-reset latch} 1120 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -360 0 0 {name=M11 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -360 0 1 {name=M12 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -220 0 0 {name=M13 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -100 0 1 {name=M14 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 60 0 0 {name=M15 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 1 {name=M16 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 200 0 0 {name=M17 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 320 0 1 {name=M18 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -360 0 1 {name=l_M11_B sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 -360 0 0 {name=l_M12_B sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -220 0 1 {name=l_M13_B sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -100 0 0 {name=l_M14_B sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 60 0 1 {name=l_M15_B sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 60 0 0 {name=l_M16_B sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 200 0 1 {name=l_M17_B sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 320 0 0 {name=l_M18_B sig_type=std_logic lab=vss}
T {nand2_1 size} 1080 -420 0 0 0.2 0.2 {layer=8}
T {nand2_1 size} 1290 -420 0 0 0.2 0.2 {layer=8}
T {nand2_1 size} 1190 -200 0 0 0.2 0.2 {layer=8}
T {nand2_1 size} 1230 -80 0 0 0.2 0.2 {layer=8}
T {nand2_1 size} 1080 0 0 0 0.2 0.2 {layer=8}
T {nand2_1 size} 1290 0 0 0 0.2 0.2 {layer=8}
T {nand2_1 size} 1190 220 0 0 0.2 0.2 {layer=8}
T {nand2_1 size} 1230 340 0 0 0.2 0.2 {layer=8}
N 1160 -330 1160 -300 {}
N 1160 -300 1240 -300 {}
N 1240 -300 1240 -330 {}
N 1160 -300 1160 -250 {}
N 1160 -190 1160 -130 {}
C {lab_wire.sym} 1160 -150 0 0 {name=l_n1 sig_type=std_logic lab=n1}
N 1160 90 1160 120 {}
N 1160 120 1240 120 {}
N 1240 120 1240 90 {}
N 1160 120 1160 170 {}
N 1160 230 1160 290 {}
C {lab_wire.sym} 1160 270 0 0 {name=l_n2 sig_type=std_logic lab=n2}
N 960 -300 1080 -300 {}
N 1080 -300 1080 -280 {}
N 1080 -280 1120 -280 {}
N 1120 -360 1120 -280 {}
N 1120 -280 1120 -220 {}
N 960 120 1080 120 {}
N 1080 120 1080 140 {}
N 1080 140 1120 140 {}
N 1120 60 1120 140 {}
N 1120 140 1120 200 {}
C {lab_wire.sym} 1040 -300 0 0 {name=l_sb sig_type=std_logic lab=sb}
C {lab_wire.sym} 1040 120 0 0 {name=l_rb sig_type=std_logic lab=rb}
N 1240 -300 1360 -300 {}
N 1360 -300 1360 60 {}
N 1360 60 1360 320 {}
N 1360 320 1360 420 {}
N 1360 420 1560 420 {}
N 1280 60 1360 60 {}
N 1200 320 1360 320 {}
N 1240 120 1400 120 {}
N 1400 120 1400 -100 {}
N 1400 -100 1400 -360 {}
N 1400 -360 1280 -360 {}
N 1200 -100 1400 -100 {}
C {lab_wire.sym} 1300 120 0 0 {name=l_qb sig_type=std_logic lab=qb}
N 760 -390 760 -480 {}
N 960 -390 960 -480 {}
N 1160 -390 1160 -480 {}
N 1240 -390 1240 -480 {}
N 760 -210 760 -60 {}
N 960 -210 960 -60 {}
N 1160 -70 1160 -60 {}
N 700 480 700 -60 {}
N 700 -60 760 -60 {}
N 760 -60 960 -60 {}
N 960 -60 1160 -60 {}
N 760 30 760 -20 {}
N 960 30 960 -20 {}
N 1160 30 1160 -20 {}
N 1240 30 1240 -20 {}
N 760 -20 960 -20 {}
N 960 -20 1160 -20 {}
N 1160 -20 1240 -20 {}
N 1240 -20 1480 -20 {}
N 1480 -20 1480 -480 {}
N 760 210 760 480 {}
N 960 210 960 480 {}
N 1160 350 1160 480 {}
N -640 -480 -120 -480 {}
N -120 -480 120 -480 {}
N 120 -480 760 -480 {}
N 760 -480 960 -480 {}
N 960 -480 1160 -480 {}
N 1160 -480 1240 -480 {}
N 1240 -480 1480 -480 {}
N -640 480 0 480 {}
N 0 480 700 480 {}
N 700 480 760 480 {}
N 760 480 960 480 {}
N 960 480 1160 480 {}
