v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Soacol double-sampling switched-capacitor stage} -160 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=Minvp_reset l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l_Minvp_reset_D sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 140 0 0 0 {name=l_Minvp_reset_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 180 -30 0 1 {name=l_Minvp_reset_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l_Minvp_reset_B sig_type=std_logic lab=vdd}
T {reset phase inverter} 200 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Minvn_reset l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l_Minvn_reset_D sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 500 0 0 0 {name=l_Minvn_reset_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 540 30 0 1 {name=l_Minvn_reset_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l_Minvn_reset_B sig_type=std_logic lab=vss}
T {reset phase inverter} 560 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=Minvp_cal l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l_Minvp_cal_D sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 860 0 0 0 {name=l_Minvp_cal_G sig_type=std_logic lab=cal}
C {lab_pin.sym} 900 -30 0 1 {name=l_Minvp_cal_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 0 0 1 {name=l_Minvp_cal_B sig_type=std_logic lab=vdd}
T {cal phase inverter} 920 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=Minvn_cal l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l_Minvn_cal_D sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 1220 0 0 0 {name=l_Minvn_cal_G sig_type=std_logic lab=cal}
C {lab_pin.sym} 1260 30 0 1 {name=l_Minvn_cal_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l_Minvn_cal_B sig_type=std_logic lab=vss}
T {cal phase inverter} 1280 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Minvp_preset l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l_Minvp_preset_D sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 1580 0 0 0 {name=l_Minvp_preset_G sig_type=std_logic lab=preset}
C {lab_pin.sym} 1620 -30 0 1 {name=l_Minvp_preset_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l_Minvp_preset_B sig_type=std_logic lab=vdd}
T {preset phase inverter} 1640 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=Minvn_preset l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l_Minvn_preset_D sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 1940 0 0 0 {name=l_Minvn_preset_G sig_type=std_logic lab=preset}
C {lab_pin.sym} 1980 30 0 1 {name=l_Minvn_preset_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 1 {name=l_Minvn_preset_B sig_type=std_logic lab=vss}
T {preset phase inverter} 2000 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 220 0 0 {name=Minvp_line l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 1 {name=l_Minvp_line_D sig_type=std_logic lab=line_n}
C {lab_pin.sym} 140 220 0 0 {name=l_Minvp_line_G sig_type=std_logic lab=line}
C {lab_pin.sym} 180 190 0 1 {name=l_Minvp_line_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 220 0 1 {name=l_Minvp_line_B sig_type=std_logic lab=vdd}
T {line phase inverter} 200 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=Minvn_line l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l_Minvn_line_D sig_type=std_logic lab=line_n}
C {lab_pin.sym} 500 220 0 0 {name=l_Minvn_line_G sig_type=std_logic lab=line}
C {lab_pin.sym} 540 250 0 1 {name=l_Minvn_line_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l_Minvn_line_B sig_type=std_logic lab=vss}
T {line phase inverter} 560 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 880 220 0 0 {name=Csample model=cap_cmim w=27u l=27u m=1 spiceprefix=X}
C {lab_pin.sym} 880 190 0 1 {name=l_Csample_c0 sig_type=std_logic lab=sum}
C {lab_pin.sym} 880 250 0 1 {name=l_Csample_c1 sig_type=std_logic lab=line_plate}
T {Cs 1.1 pF, a charge gain of 2.2 makes up for the follower gain of 0.82} 920 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1240 220 0 0 {name=Cfeedback model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 190 0 1 {name=l_Cfeedback_c0 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1240 250 0 1 {name=l_Cfeedback_c1 sig_type=std_logic lab=out}
T {Cf 0.5 pF} 1280 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=Mreset_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l_Mreset_n_D sig_type=std_logic lab=sum}
C {lab_pin.sym} 1580 220 0 0 {name=l_Mreset_n_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 1620 250 0 1 {name=l_Mreset_n_S sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 220 0 1 {name=l_Mreset_n_B sig_type=std_logic lab=vss}
T {reset switch, small to keep injection low} 1640 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 220 0 0 {name=Mreset_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 250 0 1 {name=l_Mreset_p_D sig_type=std_logic lab=sum}
C {lab_pin.sym} 1940 220 0 0 {name=l_Mreset_p_G sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1980 190 0 1 {name=l_Mreset_p_S sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 220 0 1 {name=l_Mreset_p_B sig_type=std_logic lab=vdd}
T {reset switch PMOS half, conducts at vref at 1.08 V} 2000 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 440 0 0 {name=Mdummy_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 410 0 1 {name=l_Mdummy_n_D sig_type=std_logic lab=sum}
C {lab_pin.sym} 140 440 0 0 {name=l_Mdummy_n_G sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 180 470 0 1 {name=l_Mdummy_n_S sig_type=std_logic lab=sum}
C {lab_pin.sym} 180 440 0 1 {name=l_Mdummy_n_B sig_type=std_logic lab=vss}
T {half-size dummy cancels the NMOS channel charge} 200 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=Mdummy_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l_Mdummy_p_D sig_type=std_logic lab=sum}
C {lab_pin.sym} 500 440 0 0 {name=l_Mdummy_p_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 540 410 0 1 {name=l_Mdummy_p_S sig_type=std_logic lab=sum}
C {lab_pin.sym} 540 440 0 1 {name=l_Mdummy_p_B sig_type=std_logic lab=vdd}
T {half-size dummy cancels the PMOS channel charge} 560 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 440 0 0 {name=Mcal_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 410 0 1 {name=l_Mcal_n_D sig_type=std_logic lab=sum}
C {lab_pin.sym} 860 440 0 0 {name=l_Mcal_n_G sig_type=std_logic lab=cal}
C {lab_pin.sym} 900 470 0 1 {name=l_Mcal_n_S sig_type=std_logic lab=vref}
C {lab_pin.sym} 900 440 0 1 {name=l_Mcal_n_B sig_type=std_logic lab=vss}
T {ties the inverting input to vref during cal} 920 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 440 0 0 {name=Mcal_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 470 0 1 {name=l_Mcal_p_D sig_type=std_logic lab=sum}
C {lab_pin.sym} 1220 440 0 0 {name=l_Mcal_p_G sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 1260 410 0 1 {name=l_Mcal_p_S sig_type=std_logic lab=vref}
C {lab_pin.sym} 1260 440 0 1 {name=l_Mcal_p_B sig_type=std_logic lab=vdd}
T {PMOS half of the cal switch} 1280 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=Mpreset_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l_Mpreset_n_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 440 0 0 {name=l_Mpreset_n_G sig_type=std_logic lab=preset}
C {lab_pin.sym} 1620 470 0 1 {name=l_Mpreset_n_S sig_type=std_logic lab=vref}
C {lab_pin.sym} 1620 440 0 1 {name=l_Mpreset_n_B sig_type=std_logic lab=vss}
T {presets out to vref before each integration} 1640 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 440 0 0 {name=Mpreset_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 470 0 1 {name=l_Mpreset_p_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1940 440 0 0 {name=l_Mpreset_p_G sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 1980 410 0 1 {name=l_Mpreset_p_S sig_type=std_logic lab=vref}
C {lab_pin.sym} 1980 440 0 1 {name=l_Mpreset_p_B sig_type=std_logic lab=vdd}
T {PMOS half of the preset switch} 2000 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 660 0 0 {name=Mline_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 630 0 1 {name=l_Mline_n_D sig_type=std_logic lab=line_plate}
C {lab_pin.sym} 140 660 0 0 {name=l_Mline_n_G sig_type=std_logic lab=line}
C {lab_pin.sym} 180 690 0 1 {name=l_Mline_n_S sig_type=std_logic lab=col}
C {lab_pin.sym} 180 660 0 1 {name=l_Mline_n_B sig_type=std_logic lab=vss}
T {Cs to the column line, the line lies at 0.3 to 0.6 V} 200 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=Mline_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l_Mline_p_D sig_type=std_logic lab=line_plate}
C {lab_pin.sym} 500 660 0 0 {name=l_Mline_p_G sig_type=std_logic lab=line_n}
C {lab_pin.sym} 540 630 0 1 {name=l_Mline_p_S sig_type=std_logic lab=col}
C {lab_pin.sym} 540 660 0 1 {name=l_Mline_p_B sig_type=std_logic lab=vdd}
T {PMOS half of the line switch} 560 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 660 0 0 {name=Mparked_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 630 0 1 {name=l_Mparked_n_D sig_type=std_logic lab=line_plate}
C {lab_pin.sym} 860 660 0 0 {name=l_Mparked_n_G sig_type=std_logic lab=cal}
C {lab_pin.sym} 900 690 0 1 {name=l_Mparked_n_S sig_type=std_logic lab=vref}
C {lab_pin.sym} 900 660 0 1 {name=l_Mparked_n_B sig_type=std_logic lab=vss}
T {parks Cs on vref during cal, so row edges stay off sum} 920 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 660 0 0 {name=Mparked_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=l_Mparked_p_D sig_type=std_logic lab=line_plate}
C {lab_pin.sym} 1220 660 0 0 {name=l_Mparked_p_G sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 1260 630 0 1 {name=l_Mparked_p_S sig_type=std_logic lab=vref}
C {lab_pin.sym} 1260 660 0 1 {name=l_Mparked_p_B sig_type=std_logic lab=vdd}
T {PMOS half of the parking switch} 1280 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1600 660 0 0 {name=Csum model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 630 0 1 {name=l_Csum_c0 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1600 690 0 1 {name=l_Csum_c1 sig_type=std_logic lab=vss}
T {summing node route} 1640 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1960 660 0 0 {name=Cout model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1960 630 0 1 {name=l_Cout_c0 sig_type=std_logic lab=out}
C {lab_pin.sym} 1960 690 0 1 {name=l_Cout_c1 sig_type=std_logic lab=vss}
T {output route to the next stage} 2000 700 0 0 0.2 0.2 {layer=8}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=col}
C {ipin.sym} -160 -110 0 0 {name=p4 lab=vref}
C {iopin.sym} -160 -80 0 0 {name=p5 lab=sum}
C {iopin.sym} -160 -50 0 0 {name=p6 lab=out}
C {ipin.sym} -160 -20 0 0 {name=p7 lab=reset}
C {ipin.sym} -160 10 0 0 {name=p8 lab=cal}
C {ipin.sym} -160 40 0 0 {name=p9 lab=preset}
C {ipin.sym} -160 70 0 0 {name=p10 lab=line}
