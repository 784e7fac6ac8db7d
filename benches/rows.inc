* Released rows of 4 us around the amplifier, trim code 16
.include ../spice/soacol_amp.spice

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vref_src vref_drive 0 0.75
rref vref_drive vref 50
iref_src 0 vbn 5u
riref vbn 0 100meg
vpd pd 0 0
xpd_n pd_n pd vdd vss sg13g2_inv_1

* trim code 16, the code of zero net imbalance
vcode_high code_high 0 {vdd}
xtrim4 trim4 code_high vdd vss sg13g2_buf_1
xtrim_low trim_low vss vdd vss sg13g2_buf_1

* row phases through kit buffers: reset with phi1, line through phi2, pixel reset in between
vphi1 phi1_drive 0 pulse {vdd} 0 1.2u 2n 2n 2.8u 4u
xphi1 amp_reset phi1_drive vdd vss sg13g2_buf_1
vline line_drive 0 pulse {vdd} 0 3.8u 2n 2n 0.2u 4u
xline amp_line line_drive vdd vss sg13g2_buf_1
vrst rst_drive 0 pulse {vdd} 0 1.4u 20n 20n 0.5u 4u
rrst rst_drive rst_n 1k
vsel sel 0 {vdd}

* pixel driven through 1 Mohm, sink, 255 unselected rows
rpix pix_drive pix 1meg
xpixel vdd pix rst_n sel col vss soacol_pixel
xsink vbn pd pd_n col vss soacol_sink
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select rows vss col vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255
xline_wire col vss cparasitic C=500f

* amplifier and next stage
xamp vdd vss col vref out vbn amp_reset vss vss amp_line trim_low trim_low trim_low trim_low trim4 pd pd_n soacol_amp
xload out vss cap_cmim w=25.8u l=25.8u m=1
