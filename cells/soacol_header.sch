v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Power header of the controller domain} -300 -260 0 0 0.4 0.4 {}
T {pd high switches vddc off, pd low connects vddc to vdd.} -300 -210 0 0 0.25 0.25 {}
C {iopin.sym} -260 -140 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -100 0 0 {name=p2 lab=vddc}
C {ipin.sym} -260 -60 0 0 {name=p3 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l_M1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l_M1_D sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l_M1_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -100 0 1 {name=l_M1_B sig_type=std_logic lab=vdd}
T {W 5u holds off current to 9.4 nA (ff, 1.32 V, 105 C)} 40 -60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l_M2_S sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 70 0 1 {name=l_M2_D sig_type=std_logic lab=vddc}
C {lab_pin.sym} -20 40 0 0 {name=l_M2_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 40 0 1 {name=l_M2_B sig_type=std_logic lab=vdd}
T {stacked for low leakage, 2.9 mV average drop (ss, 1.08 V)} 40 80 0 0 0.2 0.2 {layer=8}
