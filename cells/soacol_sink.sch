v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Soacol column sink and bias} -160 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=Mdiode l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l_Mdiode_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 140 0 0 0 {name=l_Mdiode_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 30 0 1 {name=l_Mdiode_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l_Mdiode_B sig_type=std_logic lab=vss}
T {5 uA reference, weak inversion for about 0.1 V saturation voltage} 200 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Msink l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l_Msink_D sig_type=std_logic lab=col}
C {lab_pin.sym} 500 0 0 0 {name=l_Msink_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 30 0 1 {name=l_Msink_S sig_type=std_logic lab=stack}
C {lab_pin.sym} 540 0 0 1 {name=l_Msink_B sig_type=std_logic lab=vss}
T {four reference units, 20 uA, so the other rows' dose leakage moves the follower current less. L 2 um for dose} 560 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=Mcap1 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l_Mcap1_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l_Mcap1_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 30 0 1 {name=l_Mcap1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=l_Mcap1_B sig_type=std_logic lab=vss}
T {half of the vbn capacitor, 5 pF in all sets the strike recovery} 920 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=Mcap2 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l_Mcap2_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l_Mcap2_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1260 30 0 1 {name=l_Mcap2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l_Mcap2_B sig_type=std_logic lab=vss}
T {other half of the vbn capacitor} 1280 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mdown l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l_Mdown_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 0 0 0 {name=l_Mdown_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 30 0 1 {name=l_Mdown_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l_Mdown_B sig_type=std_logic lab=vss}
T {pulls vbn to vss in power-down, iref then flows to vss} 1640 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=Mcut l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l_Mcut_D sig_type=std_logic lab=stack}
C {lab_pin.sym} 1940 0 0 0 {name=l_Mcut_G sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1980 30 0 1 {name=l_Mcut_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 1 {name=l_Mcut_B sig_type=std_logic lab=vss}
T {stacks a second off device under the sink in power-down, 1 mV drop at 20 uA} 2000 40 0 0 0.2 0.2 {layer=8}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=vbn}
C {ipin.sym} -160 -170 0 0 {name=p2 lab=pd}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=pd_n}
C {iopin.sym} -160 -110 0 0 {name=p4 lab=col}
C {iopin.sym} -160 -80 0 0 {name=p5 lab=vss}
