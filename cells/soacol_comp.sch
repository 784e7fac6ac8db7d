v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NAND set-reset latch} -300 -620 0 0 0.4 0.4 {}
T {clk high evaluates, clk low precharges o1, o2, d1, d2 to vdd. q is 1 when inp > inn at the rising clk edge.} -300 -570 0 0 0.25 0.25 {}
C {iopin.sym} -260 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} -260 -400 0 0 {name=p3 lab=inp}
C {ipin.sym} -260 -360 0 0 {name=p4 lab=inn}
C {ipin.sym} -260 -320 0 0 {name=p5 lab=clk}
C {opin.sym} -260 -280 0 0 {name=p6 lab=q}
T {Precharge} -20 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l_M7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -410 0 1 {name=l_M7_D sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 -440 0 0 {name=l_M7_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -440 0 1 {name=l_M7_B sig_type=std_logic lab=vdd}
T {small, 50 ns to precharge} 40 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l_M8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l_M8_D sig_type=std_logic lab=o2}
C {lab_pin.sym} -20 -300 0 0 {name=l_M8_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -300 0 1 {name=l_M8_B sig_type=std_logic lab=vdd}
T {small, 50 ns to precharge} 40 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l_M9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -130 0 1 {name=l_M9_D sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 -160 0 0 {name=l_M9_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -160 0 1 {name=l_M9_B sig_type=std_logic lab=vdd}
T {clears d1 to avoid memory} 40 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M10_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l_M10_D sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 0 0 0 {name=l_M10_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l_M10_B sig_type=std_logic lab=vdd}
T {clears d2 to avoid memory} 40 40 0 0 0.2 0.2 {layer=8}
T {Latch} 400 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -440 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -470 0 1 {name=l_M5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -410 0 1 {name=l_M5_D sig_type=std_logic lab=o1}
C {lab_pin.sym} 400 -440 0 0 {name=l_M5_G sig_type=std_logic lab=o2}
C {lab_pin.sym} 440 -440 0 1 {name=l_M5_B sig_type=std_logic lab=vdd}
T {L 0.2u lowers offset, speed is ample} 460 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -300 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -330 0 1 {name=l_M6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -270 0 1 {name=l_M6_D sig_type=std_logic lab=o2}
C {lab_pin.sym} 400 -300 0 0 {name=l_M6_G sig_type=std_logic lab=o1}
C {lab_pin.sym} 440 -300 0 1 {name=l_M6_B sig_type=std_logic lab=vdd}
T {matches M5} 460 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -160 0 0 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -190 0 1 {name=l_M3_D sig_type=std_logic lab=o1}
C {lab_pin.sym} 440 -130 0 1 {name=l_M3_S sig_type=std_logic lab=d1}
C {lab_pin.sym} 400 -160 0 0 {name=l_M3_G sig_type=std_logic lab=o2}
C {lab_pin.sym} 440 -160 0 1 {name=l_M3_B sig_type=std_logic lab=vss}
T {L 0.2u, offset divided by preamp gain} 460 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l_M4_D sig_type=std_logic lab=o2}
C {lab_pin.sym} 440 30 0 1 {name=l_M4_S sig_type=std_logic lab=d2}
C {lab_pin.sym} 400 0 0 0 {name=l_M4_G sig_type=std_logic lab=o1}
C {lab_pin.sym} 440 0 0 1 {name=l_M4_B sig_type=std_logic lab=vss}
T {matches M3} 460 40 0 0 0.2 0.2 {layer=8}
T {Input pair and tail} 400 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 0 0 {name=M1 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l_M1_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 440 190 0 1 {name=l_M1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 160 0 0 {name=l_M1_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 160 0 1 {name=l_M1_B sig_type=std_logic lab=vss}
T {WL 6 um2, sigma Vt 1.6 mV each} 460 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=M2 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l_M2_D sig_type=std_logic lab=d2}
C {lab_pin.sym} 440 330 0 1 {name=l_M2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 300 0 0 {name=l_M2_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 300 0 1 {name=l_M2_B sig_type=std_logic lab=vss}
T {matches M1} 460 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_M0_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 330 0 1 {name=l_M0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l_M0_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 300 0 1 {name=l_M0_B sig_type=std_logic lab=vss}
T {weak tail, low overdrive, less kickback} 40 340 0 0 0.2 0.2 {layer=8}
T {Output buffers} 820 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -440 0 0 {name=M19 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -470 0 1 {name=l_M19_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -410 0 1 {name=l_M19_D sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 -440 0 0 {name=l_M19_G sig_type=std_logic lab=o1}
C {lab_pin.sym} 860 -440 0 1 {name=l_M19_B sig_type=std_logic lab=vdd}
T {inv_1 size, same load on o1, o2} 880 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=M20 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -330 0 1 {name=l_M20_D sig_type=std_logic lab=s1}
C {lab_pin.sym} 860 -270 0 1 {name=l_M20_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -300 0 0 {name=l_M20_G sig_type=std_logic lab=o1}
C {lab_pin.sym} 860 -300 0 1 {name=l_M20_B sig_type=std_logic lab=vss}
T {inv_1 size} 880 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -160 0 0 {name=M21 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -190 0 1 {name=l_M21_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -130 0 1 {name=l_M21_D sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 -160 0 0 {name=l_M21_G sig_type=std_logic lab=o2}
C {lab_pin.sym} 860 -160 0 1 {name=l_M21_B sig_type=std_logic lab=vdd}
T {inv_1 size, same load on o1, o2} 880 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M22 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l_M22_D sig_type=std_logic lab=s2}
C {lab_pin.sym} 860 30 0 1 {name=l_M22_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l_M22_G sig_type=std_logic lab=o2}
C {lab_pin.sym} 860 0 0 1 {name=l_M22_B sig_type=std_logic lab=vss}
T {inv_1 size} 880 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -440 0 0 {name=M23 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -470 0 1 {name=l_M23_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -410 0 1 {name=l_M23_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 1240 -440 0 0 {name=l_M23_G sig_type=std_logic lab=s1}
C {lab_pin.sym} 1280 -440 0 1 {name=l_M23_B sig_type=std_logic lab=vdd}
T {keeps latch state off o1} 1300 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -300 0 0 {name=M24 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -330 0 1 {name=l_M24_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 1280 -270 0 1 {name=l_M24_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -300 0 0 {name=l_M24_G sig_type=std_logic lab=s1}
C {lab_pin.sym} 1280 -300 0 1 {name=l_M24_B sig_type=std_logic lab=vss}
T {inv_1 size} 1300 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -160 0 0 {name=M25 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -190 0 1 {name=l_M25_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -130 0 1 {name=l_M25_D sig_type=std_logic lab=rb}
C {lab_pin.sym} 1240 -160 0 0 {name=l_M25_G sig_type=std_logic lab=s2}
C {lab_pin.sym} 1280 -160 0 1 {name=l_M25_B sig_type=std_logic lab=vdd}
T {keeps latch state off o2} 1300 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M26 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l_M26_D sig_type=std_logic lab=rb}
C {lab_pin.sym} 1280 30 0 1 {name=l_M26_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l_M26_G sig_type=std_logic lab=s2}
C {lab_pin.sym} 1280 0 0 1 {name=l_M26_B sig_type=std_logic lab=vss}
T {inv_1 size} 1300 40 0 0 0.2 0.2 {layer=8}
T {NAND set-reset latch} 1660 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -440 0 0 {name=M11 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -470 0 1 {name=l_M11_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -410 0 1 {name=l_M11_D sig_type=std_logic lab=q}
C {lab_pin.sym} 1660 -440 0 0 {name=l_M11_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 1700 -440 0 1 {name=l_M11_B sig_type=std_logic lab=vdd}
T {nand2_1 size} 1720 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 0 {name=M12 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 1 {name=l_M12_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -270 0 1 {name=l_M12_D sig_type=std_logic lab=q}
C {lab_pin.sym} 1660 -300 0 0 {name=l_M12_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 1700 -300 0 1 {name=l_M12_B sig_type=std_logic lab=vdd}
T {nand2_1 size} 1720 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -160 0 0 {name=M13 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -190 0 1 {name=l_M13_D sig_type=std_logic lab=q}
C {lab_pin.sym} 1700 -130 0 1 {name=l_M13_S sig_type=std_logic lab=n1}
C {lab_pin.sym} 1660 -160 0 0 {name=l_M13_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 1700 -160 0 1 {name=l_M13_B sig_type=std_logic lab=vss}
T {nand2_1 size} 1720 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M14 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l_M14_D sig_type=std_logic lab=n1}
C {lab_pin.sym} 1700 30 0 1 {name=l_M14_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l_M14_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 1700 0 0 1 {name=l_M14_B sig_type=std_logic lab=vss}
T {nand2_1 size} 1720 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=M15 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l_M15_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 230 0 1 {name=l_M15_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 200 0 0 {name=l_M15_G sig_type=std_logic lab=rb}
C {lab_pin.sym} 860 200 0 1 {name=l_M15_B sig_type=std_logic lab=vdd}
T {nand2_1 size} 880 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 340 0 0 {name=M16 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l_M16_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 370 0 1 {name=l_M16_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 340 0 0 {name=l_M16_G sig_type=std_logic lab=q}
C {lab_pin.sym} 860 340 0 1 {name=l_M16_B sig_type=std_logic lab=vdd}
T {nand2_1 size} 880 380 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=M17 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l_M17_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 230 0 1 {name=l_M17_S sig_type=std_logic lab=n2}
C {lab_pin.sym} 1240 200 0 0 {name=l_M17_G sig_type=std_logic lab=rb}
C {lab_pin.sym} 1280 200 0 1 {name=l_M17_B sig_type=std_logic lab=vss}
T {nand2_1 size} 1300 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 340 0 0 {name=M18 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 310 0 1 {name=l_M18_D sig_type=std_logic lab=n2}
C {lab_pin.sym} 1280 370 0 1 {name=l_M18_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 340 0 0 {name=l_M18_G sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 340 0 1 {name=l_M18_B sig_type=std_logic lab=vss}
T {nand2_1 size} 1300 380 0 0 0.2 0.2 {layer=8}
