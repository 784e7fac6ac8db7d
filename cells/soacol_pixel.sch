v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Soacol 3T pixel} -160 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=Mreset l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l_Mreset_S sig_type=std_logic lab=vrst}
C {lab_pin.sym} 140 0 0 0 {name=l_Mreset_G sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 180 30 0 1 {name=l_Mreset_D sig_type=std_logic lab=pix}
C {lab_pin.sym} 180 0 0 1 {name=l_Mreset_B sig_type=std_logic lab=vdd}
T {PMOS reset to vrst, so no NMOS diffusion touches pix and the sel kick leaves pix below the well. 0.15/1 um keeps its off current low at 105 C} 200 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mfollower l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l_Mfollower_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l_Mfollower_G sig_type=std_logic lab=pix}
C {lab_pin.sym} 540 30 0 1 {name=l_Mfollower_S sig_type=std_logic lab=source}
C {lab_pin.sym} 540 0 0 1 {name=l_Mfollower_B sig_type=std_logic lab=vss}
T {source follower at 24 uA} 560 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=Mselect l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l_Mselect_D sig_type=std_logic lab=col}
C {lab_pin.sym} 860 0 0 0 {name=l_Mselect_G sig_type=std_logic lab=sel}
C {lab_pin.sym} 900 30 0 1 {name=l_Mselect_S sig_type=std_logic lab=source}
C {lab_pin.sym} 900 0 0 1 {name=l_Mselect_B sig_type=std_logic lab=vss}
T {twelve times the follower W/L, about 5 mV drop at 24 uA. Four fingers with col on the inner drains cut the line junction} 920 40 0 0 0.2 0.2 {layer=8}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -170 0 0 {name=p2 lab=vrst}
C {iopin.sym} -160 -140 0 0 {name=p3 lab=pix}
C {ipin.sym} -160 -110 0 0 {name=p4 lab=rst_n}
C {ipin.sym} -160 -80 0 0 {name=p5 lab=sel}
C {iopin.sym} -160 -50 0 0 {name=p6 lab=col}
C {iopin.sym} -160 -20 0 0 {name=p7 lab=vss}
