v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Soacol column sink and bias} -160 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=Min l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l_Min_S sig_type=std_logic lab=iref}
C {lab_pin.sym} 140 0 0 0 {name=l_Min_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 180 30 0 1 {name=l_Min_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 0 0 1 {name=l_Min_B sig_type=std_logic lab=vdd}
T {opens the iref pin in power-down, so no reference current flows} 200 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mdiode l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l_Mdiode_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 0 0 0 {name=l_Mdiode_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 30 0 1 {name=l_Mdiode_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l_Mdiode_B sig_type=std_logic lab=vss}
T {5 uA reference, weak inversion for about 0.1 V saturation voltage} 560 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=Msink l=2u w=38.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l_Msink_D sig_type=std_logic lab=col}
C {lab_pin.sym} 860 0 0 0 {name=l_Msink_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 30 0 1 {name=l_Msink_S sig_type=std_logic lab=stack}
C {lab_pin.sym} 900 0 0 1 {name=l_Msink_B sig_type=std_logic lab=vss}
T {24 uA, so the 7.65 uA of dose leakage from the other rows moves the follower current and gain less. L 2 um for dose} 920 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=Mcap1 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l_Mcap1_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l_Mcap1_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1260 30 0 1 {name=l_Mcap1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l_Mcap1_B sig_type=std_logic lab=vss}
T {half of the vbn capacitor, 5 pF in all sets the strike recovery} 1280 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mcap2 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l_Mcap2_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l_Mcap2_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 30 0 1 {name=l_Mcap2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l_Mcap2_B sig_type=std_logic lab=vss}
T {other half of the vbn capacitor} 1640 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=Mdown l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l_Mdown_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1940 0 0 0 {name=l_Mdown_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 1980 30 0 1 {name=l_Mdown_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 1 {name=l_Mdown_B sig_type=std_logic lab=vss}
T {pulls vbn to vss in power-down} 2000 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 0 0 0 {name=Mcut l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 1 {name=l_Mcut_D sig_type=std_logic lab=stack}
C {lab_pin.sym} 2300 0 0 0 {name=l_Mcut_G sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2340 30 0 1 {name=l_Mcut_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 0 0 1 {name=l_Mcut_B sig_type=std_logic lab=vss}
T {stacks a second off device under the sink in power-down, 8 mV drop at 24 uA. Wider leaks more into the line} 2360 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 0 0 0 {name=Mrail l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l_Mrail_D sig_type=std_logic lab=vrst}
C {lab_pin.sym} 2660 0 0 0 {name=l_Mrail_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2700 30 0 1 {name=l_Mrail_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 0 0 1 {name=l_Mrail_B sig_type=std_logic lab=vss}
T {1.25 uA through the rail resistor sets the reset level 150 mV below vdd} 2720 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 3040 0 0 0 {name=Rrail w=0.5e-6 l=233e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 3040 -30 0 1 {name=l_Rrail_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3040 30 0 1 {name=l_Rrail_2 sig_type=std_logic lab=vrst}
T {120 kOhm of rppd, whose small temperature coefficient keeps the drop near 150 mV from -40 to 105 C. The kicks at the reset and select edges stay below the well} 3080 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=Crail model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 1 {name=l_Crail_1 sig_type=std_logic lab=vrst}
C {lab_pin.sym} 3400 30 0 1 {name=l_Crail_2 sig_type=std_logic lab=vdd}
T {1 pF MIM holds vrst while a bright pixel resets. A MOS capacitor with 1.2 V across it leaks 1.2 uA at ff_hot} 3440 40 0 0 0.2 0.2 {layer=8}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -170 0 0 {name=p2 lab=iref}
C {iopin.sym} -160 -140 0 0 {name=p3 lab=vbn}
C {iopin.sym} -160 -110 0 0 {name=p4 lab=vrst}
C {ipin.sym} -160 -80 0 0 {name=p5 lab=pd}
C {ipin.sym} -160 -50 0 0 {name=p6 lab=pd_n}
C {iopin.sym} -160 -20 0 0 {name=p7 lab=col}
C {iopin.sym} -160 10 0 0 {name=p8 lab=vss}
