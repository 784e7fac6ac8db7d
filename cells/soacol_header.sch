v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Power header of the controller domain} -300 -380 0 0 0.4 0.4 {}
T {pd high switches vddc off, pd low connects vddc to vdd.} -300 -330 0 0 0.25 0.25 {}
C {iopin.sym} -240 -260 0 1 {name=p1 lab=vdd}
C {iopin.sym} 160 120 0 0 {name=p2 lab=vddc}
C {ipin.sym} -240 -50 0 0 {name=p3 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W 5u holds off current to 9.4 nA
(ff, 1.32 V, 105 C)} 90 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked for low leakage,
2.9 mV average drop (ss, 1.08 V)} 90 20 0 0 0.2 0.2 {layer=8}
N -240 -260 20 -260 {}
N 20 -260 60 -260 {}
N 20 -170 20 -260 {}
N 20 -110 20 10 {}
C {lab_wire.sym} 20 -50 0 0 {name=l_mid sig_type=std_logic lab=mid}
N 20 70 20 120 {}
N 20 120 160 120 {}
N -20 -140 -60 -140 {}
N -60 -140 -60 -50 {}
N -60 -50 -60 40 {}
N -60 40 -20 40 {}
N -240 -50 -60 -50 {}
N 20 -140 60 -140 {}
N 60 -140 60 -260 {}
N 20 40 60 40 {}
N 60 40 60 -140 {}
