* Released rows of 4 us around the amplifier, trim code 16, pixel lit before each signal sample
.include ../spice/soacol_amp.spice

* supplies and references
* vdd steps by supply_step at 4.5 us, between row 0's read and row 1's signal sample
.param supply_step=0
vdd vdd 0 pwl 0 {vdd} 4.5u {vdd} 4.52u {vdd+supply_step}
vss vss 0 0
vref_src vref_drive 0 0.75
rref vref_drive vref 50
.include iref.inc
.include reset_level.inc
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
* The pixel starts in reset, which stands in for the frame before.
vreset rst_drive 0 pwl
+ 0 0 0.1u 0 0.12u {vdd} 1.4u {vdd} 1.42u 0 1.9u 0 1.92u {vdd} 5.4u {vdd}
+ 5.42u 0 5.9u 0 5.92u {vdd} 9.4u {vdd} 9.42u 0 9.9u 0 9.92u {vdd} 13.4u {vdd}
+ 13.42u 0 13.9u 0 13.92u {vdd} 17.4u {vdd} 17.42u 0 17.9u 0 17.92u {vdd} 21.4u {vdd}
+ 21.42u 0 21.9u 0 21.92u {vdd} 25.4u {vdd} 25.42u 0 25.9u 0 25.92u {vdd} 29.4u {vdd}
+ 29.42u 0 29.9u 0 29.92u {vdd} 33.4u {vdd} 33.42u 0 33.9u 0 33.92u {vdd} 37.4u {vdd}
+ 37.42u 0 37.9u 0 37.92u {vdd} 41.4u {vdd} 41.42u 0 41.9u 0 41.92u {vdd} 45.4u {vdd}
+ 45.42u 0 45.9u 0 45.92u {vdd} 49.4u {vdd} 49.42u 0 49.9u 0 49.92u {vdd}
rrst rst_drive rst_n 1k
vsel sel 0 {vdd}

* pixel with its photodiode, sink, 255 unselected rows
.include photodiode.inc
xpixel vdd vrst vwell pix rst_n sel col vss soacol_pixel
xsink vdd iref vbn vrst pd pd_n col vss soacol_sink
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select col vss rows vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255
xline_wire col vss cparasitic C=500f

* amplifier and next stage
xamp vdd vss col vref out vbn amp_reset vss vss amp_line trim_low trim_low trim_low trim_low trim4 pd pd_n soacol_amp
xload out vss cap_cmim w=25.8u l=25.8u m=1
