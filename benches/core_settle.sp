* Soacol amplifier core, full-range row into the next stage
.include ../spice/soacol_amp.spice

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vref_src vref_drive 0 0.75
rref vref_drive vref 50
vpd pd 0 0
xpd_n pd_n pd vdd vss sg13g2_inv_1

* bias, the sink's reference diode with its capacitor
.include iref.inc
xdiode iref iref vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1
xbias_cap vss iref vss vss sg13_lv_nmos w=20u l=20u ng=2 m=2

* trim code 16, the code of zero net imbalance
vcode_high code_high 0 {vdd}
xtrim4 trim4 code_high vdd vss sg13g2_buf_1
xtrim_low trim_low vss vdd vss sg13g2_buf_1

* row phases through kit buffers: reset with phi1, line through phi2
vphi1 phi1_drive 0 pulse {vdd} 0 1.2u 2n 2n 2.8u 4u
xphi1 amp_reset phi1_drive vdd vss sg13g2_buf_1
vline line_drive 0 pulse {vdd} 0 3.8u 2n 2n 0.2u 4u
xline amp_line line_drive vdd vss sg13g2_buf_1

* column line as the pixel drives it: the follower's output resistance and the line's capacitance
* The line steps from the signal level to the reset level, 200 mV at the pixel times the follower's 0.82,
* at the levels that the 0.95 V reset level gives.
vline_level level 0 pwl 0 0.285 1.4u 0.285 1.42u 0.45
xfollower level col vss rppd w=1e-6 l=15.4e-6 m=1 b=0
xline_cap col vss cap_cmim w=36.5u l=36.5u m=1

* amplifier and next stage
xamp vdd vss col vref out iref amp_reset vss vss amp_line trim_low trim_low trim_low trim_low trim4 pd pd_n soacol_amp
xload out vss cap_cmim w=25.8u l=25.8u m=1

.tran 1n 4u
.save v(out) v(col)
.control
run
meas tran swing find v(out) at=3.79u
set wr_singlescale
set wr_vecnames
wrdata core_settle.data v(out)
.endc
