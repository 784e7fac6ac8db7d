v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Soacol column sink and bias} -240 -560 0 0 0.5 0.5 {}
C {iopin.sym} -240 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} 460 -380 0 1 {name=p2 lab=iref}
C {iopin.sym} 1140 -200 0 0 {name=p3 lab=vbn}
C {ipin.sym} 180 -240 0 0 {name=p5 lab=pd}
C {ipin.sym} 120 100 0 1 {name=p6 lab=pd_n}
C {iopin.sym} -240 -380 0 1 {name=p7 lab=col}
C {iopin.sym} -240 320 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -240 0 0 {name=Min l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l_Msink_B sig_type=std_logic lab=vss}
T {24 uA, so the 7.65 uA of dose
leakage from the other rows
moves the follower current
and gain less. L 2 um for dose} 40 -210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=Mdiode l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l_Mcut_B sig_type=std_logic lab=vss}
T {stacks a second off device
under the sink in power-down,
8 mV drop at 24 uA.
Wider leaks more into the line} 40 150 0 0 0.2 0.2 {layer=8}
N -20 -130 -20 -380 {}
N -20 -380 -240 -380 {}
N -20 -70 -20 70 {}
C {lab_wire.sym} -20 0 0 0 {name=l_stack sig_type=std_logic lab=stack}
N -20 130 -20 320 {}
N 20 100 120 100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 1 {name=Msink l=2u w=38.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 0 0 1 {name=l_Mdown_B sig_type=std_logic lab=vss}
T {pulls vbn to vss
in power-down} 370 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 120 0 0 {name=Mcap1 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 0 0 1 {name=l_Mdiode_B sig_type=std_logic lab=vss}
T {5 uA reference, weak inversion
for about 0.1 V saturation voltage} 650 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=Mcap2 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -240 0 1 {name=l_Min_B sig_type=std_logic lab=vdd}
T {opens the iref pin in power-down,
so no reference current flows} 700 -250 0 0 0.2 0.2 {layer=8}
N 640 -270 640 -380 {}
N 640 -380 460 -380 {}
N 180 -240 260 -240 {}
N 260 -240 600 -240 {}
N 260 -240 260 0 {}
N 260 0 320 0 {}
N 640 -210 640 -100 {}
N 640 -100 640 -60 {}
N 640 -60 640 -30 {}
N 600 0 600 -60 {}
N 600 -60 640 -60 {}
N 360 -30 360 -100 {}
N 360 30 360 320 {}
N 640 30 640 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=Mdown l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of the vbn capacitor, 1.25 pF
in all, small for a fast strike
recovery, see the design notes} 1100 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 1 {name=Mcut l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {other half of the
vbn capacitor} 1380 40 0 0 0.2 0.2 {layer=8}
N 1000 120 1000 -100 {}
N 1040 90 1080 90 {}
N 1080 90 1080 120 {}
N 1040 120 1080 120 {}
N 1080 120 1080 320 {}
N 1040 150 1040 320 {}
N 1280 120 1280 -100 {}
N 1320 90 1360 90 {}
N 1360 90 1360 120 {}
N 1320 120 1360 120 {}
N 1360 120 1360 320 {}
N 1320 150 1320 320 {}
N 20 -100 360 -100 {}
N 360 -100 640 -100 {}
N 640 -100 1000 -100 {}
N 1000 -100 1080 -100 {}
N 1080 -100 1280 -100 {}
N 1080 -100 1080 -200 {}
N 1080 -200 1140 -200 {}
N -240 -460 1600 -460 {}
N -240 320 -20 320 {}
N -20 320 360 320 {}
N 360 320 640 320 {}
N 640 320 1040 320 {}
N 1040 320 1080 320 {}
N 1080 320 1320 320 {}
N 1320 320 1360 320 {}
C {sg13g2_pr/cap_cmim.sym} 1920 -300 2 0 {name=Crail1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2040 -300 2 0 {name=Crail2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2160 -300 2 0 {name=Crail3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2280 -300 2 0 {name=Crail4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2400 -300 2 0 {name=Crail5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {iopin.sym} 2520 -180 0 0 {name=p4 lab=vrst}
N 1800 -180 1920 -180 {}
N 1920 -180 2040 -180 {}
N 2040 -180 2160 -180 {}
N 2160 -180 2280 -180 {}
N 2280 -180 2400 -180 {}
N 2400 -180 2520 -180 {}
N 1920 -330 1920 -400 {}
N 2040 -330 2040 -400 {}
N 2160 -330 2160 -400 {}
N 2280 -330 2280 -400 {}
N 2400 -330 2400 -400 {}
N 1920 -270 1920 -180 {}
N 2040 -270 2040 -180 {}
N 2160 -270 2160 -180 {}
N 2280 -270 2280 -180 {}
N 2400 -270 2400 -180 {}
N 1920 -400 2040 -400 {}
N 2040 -400 2160 -400 {}
N 2160 -400 2280 -400 {}
N 2280 -400 2400 -400 {}
C {lab_pin.sym} 1920 -400 0 0 {name=l_Crail_vss sig_type=std_logic lab=vss}
T {5 pF of MIM to vss decouples the vrst pin in
each column. With the pin's 100 Ohm over 256 columns
it sets a 128 ns time constant, so the dip of a
reset from a saturated pixel has recovered before
rst_n rises. A MOS capacitor would leak at 105 C} 1940 -560 0 0 0.2 0.2 {layer=8}
