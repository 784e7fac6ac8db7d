v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Soacol 3T pixel} -200 -420 0 0 0.5 0.5 {}
C {iopin.sym} -200 -320 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -240 0 1 {name=p2 lab=vrst}
C {iopin.sym} -200 -280 0 1 {name=p8 lab=vwell}
C {iopin.sym} -200 -60 0 1 {name=p3 lab=pix}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=rst_n}
C {ipin.sym} -200 100 0 0 {name=p5 lab=sel}
C {iopin.sym} -200 180 0 1 {name=p6 lab=col}
C {iopin.sym} -200 260 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=Mreset l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS reset to vrst, so no NMOS diffusion touches pix.
Its n-well sits on vwell, 30 mV above vrst: pix stays
below the well, and the drain junction has almost
no reverse bias to leak through at 105 C.
Shortest length the pixel allows, for the least release kick} 90 -150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -60 0 0 {name=Mfollower l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source follower at 24 uA} 570 -70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 2 1 {name=Mselect l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twelve times the follower W/L, about 5 mV drop at 24 uA.
Four fingers with col on the inner drains cut the line junction} 570 90 0 0 0.2 0.2 {layer=8}
N -200 -320 60 -320 {}
N 60 -320 500 -320 {}
N 500 -90 500 -320 {}
N 20 -160 60 -160 {}
N 60 -160 60 -280 {}
N -200 -280 60 -280 {}
N -200 -240 20 -240 {}
N 20 -240 20 -190 {}
N -200 -160 -20 -160 {}
N 20 -130 20 -60 {}
N -200 -60 20 -60 {}
N 20 -60 460 -60 {}
N 500 -30 500 70 {}
C {lab_wire.sym} 500 20 0 0 {name=l_source sig_type=std_logic lab=source}
N -200 100 460 100 {}
C {sg13g2_pr/cap_cmim.sym} 300 20 0 0 {name=Cpix model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -10 0 1 {name=l_Cpix_top sig_type=std_logic lab=pix}
C {lab_pin.sym} 300 50 0 1 {name=l_Cpix_bottom sig_type=std_logic lab=vss}
T {55 fF of MIM, 6 um square, raises the node to 90 fF.
The follower's gate current (0.4 pA at 105 C) and the
reset drain's junction then move a dark pixel less than
10 mV in a frame. It sits over the follower and select
devices, not over the photodiode} 320 0 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 380 180 0 0 {name=Ccouple model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 380 150 0 1 {name=l_Ccouple_top sig_type=std_logic lab=pix}
C {lab_pin.sym} 380 210 0 1 {name=l_Ccouple_bottom sig_type=std_logic lab=sel}
T {pix and sel run side by side on Metal2 for
about 15 um. The 1.5 fF takes back the follower's
kick when sel falls, so a dark pixel starts its
frame within a few mV of vrst, where the off reset
device carries almost nothing at 1.08 V and 105 C} 400 170 0 0 0.2 0.2 {layer=8}
N 500 130 500 180 {}
N 500 180 -200 180 {}
N 500 -60 540 -60 {}
N 540 -60 540 100 {}
N 500 100 540 100 {}
N 540 100 540 260 {}
N -200 260 540 260 {}
