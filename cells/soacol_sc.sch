v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Soacol double-sampling switched-capacitor stage} 0 -440 0 0 0.5 0.5 {}
T {Cs 1.1 pF, a charge gain of 2.2 makes up for the follower gain of 0.82} 0 -360 0 0 0.2 0.2 {layer=8}
T {Cs 11 and Cf 5 units of 8.11 x 8.11 um, common centroid with a dummy ring} 0 -335 0 0 0.2 0.2 {layer=8}
T {line switch, the line lies at 0.3 to 0.6 V} 60 270 0 0 0.2 0.2 {layer=8}
T {parks Cs on vref during cal, so row edges stay off sum} 200 300 0 0 0.2 0.2 {layer=8}
T {ties the inverting input to vref during cal} 400 330 0 0 0.2 0.2 {layer=8}
T {half-size dummies cancel the channel charge} 540 270 0 0 0.2 0.2 {layer=8}
T {reset switch, small to keep injection low} 680 300 0 0 0.2 0.2 {layer=8}
T {presets out to vref before each integration} 820 330 0 0 0.2 0.2 {layer=8}
T {control inverters} 1160 270 0 0 0.2 0.2 {layer=8}
N 0 -250 1980 -250 {lab=vdd}
N 0 250 1980 250 {lab=vss}
N 0 0 120 0 {lab=col}
N 120 -100 120 0 {lab=col}
N 120 0 120 100 {lab=col}
N 180 -100 180 0 {lab=line_plate}
N 180 0 180 100 {lab=line_plate}
N 150 -100 150 -250 {lab=vdd}
N 150 100 150 250 {lab=vss}
N 180 0 260 0 {lab=line_plate}
N 260 -40 260 0 {lab=line_plate}
N 260 0 260 40 {lab=line_plate}
N 260 -70 280 -70 {lab=vdd}
N 280 -70 280 -250 {lab=vdd}
N 260 70 280 70 {lab=vss}
N 280 70 280 250 {lab=vss}
N 260 0 320 0 {lab=line_plate}
N 320 0 370 0 {lab=line_plate}
N 430 0 500 0 {lab=sum}
N 500 -40 500 0 {lab=sum}
N 500 0 500 40 {lab=sum}
N 500 -70 520 -70 {lab=vdd}
N 520 -70 520 -250 {lab=vdd}
N 500 70 520 70 {lab=vss}
N 520 70 520 250 {lab=vss}
N 500 0 590 0 {lab=sum}
N 590 -100 590 0 {lab=sum}
N 590 0 590 100 {lab=sum}
N 650 -100 650 0 {lab=sum}
N 650 0 650 100 {lab=sum}
N 620 -100 620 -250 {lab=vdd}
N 620 100 620 250 {lab=vss}
N 590 0 650 0 {lab=sum}
N 650 0 700 0 {lab=sum}
N 700 -40 700 0 {lab=sum}
N 700 0 730 0 {lab=sum}
N 730 -100 730 0 {lab=sum}
N 730 0 730 100 {lab=sum}
N 790 -100 790 0 {lab=out}
N 790 0 790 100 {lab=out}
N 760 -100 760 -250 {lab=vdd}
N 760 100 760 250 {lab=vss}
N 790 0 880 0 {lab=out}
N 880 -40 880 0 {lab=out}
N 880 0 880 40 {lab=out}
N 880 -70 900 -70 {lab=vdd}
N 900 -70 900 -250 {lab=vdd}
N 880 70 900 70 {lab=vss}
N 900 70 900 250 {lab=vss}
N 880 0 980 0 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -80 3 0 {name=Mline_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 80 1 0 {name=Mline_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 -60 1 0 {name=l1 sig_type=std_logic lab=line_n}
C {lab_pin.sym} 150 60 3 0 {name=l2 sig_type=std_logic lab=line}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -70 0 0 {name=Mparked_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 70 0 0 {name=Mparked_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l3 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 220 70 0 0 {name=l4 sig_type=std_logic lab=cal}
C {lab_pin.sym} 260 -100 3 1 {name=l5 sig_type=std_logic lab=vref}
C {lab_pin.sym} 260 100 1 1 {name=l6 sig_type=std_logic lab=vref}
C {lab_wire.sym} 320 0 0 0 {name=l19 sig_type=std_logic lab=line_plate}
C {sg13g2_pr/cap_cmim.sym} 400 0 1 0 {name=Csample model=cap_cmim w=8.11u l=8.11u m=11 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -70 0 0 {name=Mcal_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 70 0 0 {name=Mcal_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -70 0 0 {name=l7 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 460 70 0 0 {name=l8 sig_type=std_logic lab=cal}
C {lab_pin.sym} 500 -100 3 1 {name=l9 sig_type=std_logic lab=vref}
C {lab_pin.sym} 500 100 1 1 {name=l10 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -80 3 0 {name=Mdummy_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 80 1 0 {name=Mdummy_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -60 1 0 {name=l11 sig_type=std_logic lab=reset}
C {lab_pin.sym} 620 60 3 0 {name=l12 sig_type=std_logic lab=reset_n}
C {iopin.sym} 700 -40 3 0 {name=p5 lab=sum}
C {sg13g2_pr/cap_cmim.sym} 760 0 3 0 {name=Cfeedback model=cap_cmim w=8.11u l=8.11u m=5 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -80 1 1 {name=Mreset_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 80 3 1 {name=Mreset_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -60 1 0 {name=l13 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 760 60 3 0 {name=l14 sig_type=std_logic lab=reset}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -70 0 0 {name=Mpreset_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 70 0 0 {name=Mpreset_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -70 0 0 {name=l15 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 840 70 0 0 {name=l16 sig_type=std_logic lab=preset}
C {lab_pin.sym} 880 -100 3 1 {name=l17 sig_type=std_logic lab=vref}
C {lab_pin.sym} 880 100 1 1 {name=l18 sig_type=std_logic lab=vref}
C {iopin.sym} 980 0 0 0 {name=p6 lab=out}
C {ipin.sym} 0 0 0 0 {name=p3 lab=col}
C {iopin.sym} 0 -250 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 250 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 350 0 0 {name=p4 lab=vref}
N 1220 -120 1220 -250 {lab=vdd}
N 1220 -90 1240 -90 {lab=vdd}
N 1240 -90 1240 -250 {lab=vdd}
N 1220 120 1220 250 {lab=vss}
N 1220 90 1240 90 {lab=vss}
N 1240 90 1240 250 {lab=vss}
N 1220 -60 1220 0 {lab=reset_n}
N 1220 0 1220 60 {lab=reset_n}
N 1220 0 1280 0 {lab=reset_n}
N 1180 -90 1180 0 {lab=reset}
N 1180 0 1180 90 {lab=reset}
N 1120 0 1180 0 {lab=reset}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -90 0 0 {name=Minvp_reset l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 90 0 0 {name=Minvn_reset l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 1120 0 0 0 {name=p7 lab=reset}
C {lab_pin.sym} 1280 0 0 1 {name=l20 sig_type=std_logic lab=reset_n}
N 1440 -120 1440 -250 {lab=vdd}
N 1440 -90 1460 -90 {lab=vdd}
N 1460 -90 1460 -250 {lab=vdd}
N 1440 120 1440 250 {lab=vss}
N 1440 90 1460 90 {lab=vss}
N 1460 90 1460 250 {lab=vss}
N 1440 -60 1440 0 {lab=cal_n}
N 1440 0 1440 60 {lab=cal_n}
N 1440 0 1500 0 {lab=cal_n}
N 1400 -90 1400 0 {lab=cal}
N 1400 0 1400 90 {lab=cal}
N 1340 0 1400 0 {lab=cal}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -90 0 0 {name=Minvp_cal l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 90 0 0 {name=Minvn_cal l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 1340 0 0 0 {name=p8 lab=cal}
C {lab_pin.sym} 1500 0 0 1 {name=l21 sig_type=std_logic lab=cal_n}
N 1660 -120 1660 -250 {lab=vdd}
N 1660 -90 1680 -90 {lab=vdd}
N 1680 -90 1680 -250 {lab=vdd}
N 1660 120 1660 250 {lab=vss}
N 1660 90 1680 90 {lab=vss}
N 1680 90 1680 250 {lab=vss}
N 1660 -60 1660 0 {lab=preset_n}
N 1660 0 1660 60 {lab=preset_n}
N 1660 0 1720 0 {lab=preset_n}
N 1620 -90 1620 0 {lab=preset}
N 1620 0 1620 90 {lab=preset}
N 1560 0 1620 0 {lab=preset}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -90 0 0 {name=Minvp_preset l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 90 0 0 {name=Minvn_preset l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 1560 0 0 0 {name=p9 lab=preset}
C {lab_pin.sym} 1720 0 0 1 {name=l22 sig_type=std_logic lab=preset_n}
N 1880 -120 1880 -250 {lab=vdd}
N 1880 -90 1900 -90 {lab=vdd}
N 1900 -90 1900 -250 {lab=vdd}
N 1880 120 1880 250 {lab=vss}
N 1880 90 1900 90 {lab=vss}
N 1900 90 1900 250 {lab=vss}
N 1880 -60 1880 0 {lab=line_n}
N 1880 0 1880 60 {lab=line_n}
N 1880 0 1940 0 {lab=line_n}
N 1840 -90 1840 0 {lab=line}
N 1840 0 1840 90 {lab=line}
N 1780 0 1840 0 {lab=line}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -90 0 0 {name=Minvp_line l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 90 0 0 {name=Minvn_line l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 1780 0 0 0 {name=p10 lab=line}
C {lab_pin.sym} 1940 0 0 1 {name=l23 sig_type=std_logic lab=line_n}
