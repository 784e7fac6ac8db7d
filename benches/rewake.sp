* Soacol column, second wake after a short power-down
.include ../spice/soacol_amp.spice
.include ../spice/soacol_column.spice
.include ../spice/soacol_ctrl_cosim.spice

* supply through the package and the chip's grid
vdd_src vdd_drive 0 {vdd}
rvdd vdd_drive vdd 0.5
cvdd vdd 0 10p
vss vss 0 0
vsense sense 0 {vdd}
rsense sense 0 1meg
vref_src vref_drive 0 0.75
rref vref_drive vref 50
.include iref.inc
.include reset_level.inc

* pd falls 1 ns after a rising clock edge, and rises again after two released rows for two clocks,
* the shortest cycle
vpd pd_drive 0 pwl 0 {vdd} 2.35u {vdd} 2.351u 0 12.2u 0 12.201u {vdd} 12.4u {vdd} 12.401u 0
rpd pd_drive pd 200
vclk clk_drive 0 pulse 0 {vdd} 50n 1n 1n 49n 100n
rclk clk_drive clk 200

* row driver, the datasheet's row timing, running throughout
* phi1 rises 10 ns after arm, so the first wake is handed over at done with 0.41 us of that row's
* phi1 left, the shortest reset phase that a hand-over leaves. The second search ends 1.4 us before
* the phi1 of 16.56 us, which is its hand-over.
vsel sel_drive 0 pulse {vdd} 0 0.31u 2n 2n 0.1u 4u
rsel sel_drive sel 200
vphi1 phi1_drive 0 pulse 0 {vdd} 0.56u 2n 2n 1u 4u
rphi1 phi1_drive phi1 200
vreset reset_drive 0 pulse {vdd} 0 2.26u 2n 2n 0.5u 4u
rreset reset_drive rst_n 200
vphi2 phi2_drive 0 pulse 0 {vdd} 1.66u 2n 2n 2.5u 4u
rphi2 phi2_drive phi2 200

* photodiode, lit alike before the two rows' signal samples and dark through their amplify phases
.include photodiode.inc
iphoto pix 0 pwl 0 0 4.2u 0 4.21u 12.6n 5.34u 12.6n 5.35u 0 8.2u 0 8.21u 12.6n 9.34u 12.6n 9.35u 0

* 255 unselected rows and the next stage
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select col vss rows vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255
xload out vss cap_cmim w=25.8u l=25.8u m=1

* ready drives no load
xcolumn vdd vss iref vref vrst vwell pd clk rst_n sel phi1 phi2 pix col out ready soacol_column

* Limit the step to 1 ns and raise gmin to 10 pS, as the column bench does for the comparator.
.option gmin=1e-11
.tran 2n 16.7u 0 1n
.save v(out) v(pix) v(vref) v(ready) v(xcolumn.released) v(pd) v(xcolumn.vddc)

.control
run
let half = @vsense[dc]/2

* the row handed over at done against the next row's transfer, at the end of their sample windows
meas tran first_ready when v(ready)=$&half rise=1
meas tran early_reset find v(out) at=5.55u
meas tran early_vref find v(vref) at=5.55u
meas tran early_amplified find v(out) at=8.15u
meas tran early_signal find v(pix) at=5.55u
meas tran early_level find v(pix) at=8.15u
meas tran next_reset find v(out) at=9.55u
meas tran next_amplified find v(out) at=12.15u
meas tran next_signal find v(pix) at=9.55u
meas tran next_level find v(pix) at=12.15u
let next_gain = (next_reset - next_amplified)/(next_level - next_signal)
let early_phi1_left_us = 1e6*(5.562e-6 - first_ready)
let early_offset_mv = 1000*(early_reset - early_vref)
let early_row_mv = 1000*abs((early_reset - early_amplified) - next_gain*(early_level - early_signal))
let signal_difference_mv = 1000*(early_signal - next_signal)

* ready and the hand-over flop from the second falling pd to the second hand-over
meas tran ready_peak max v(ready) from=12.401u to=16.555u
meas tran released_peak max v(xcolumn.released) from=12.401u to=16.555u
meas tran vddc_low min v(xcolumn.vddc) from=12.2u to=12.401u
meas tran second_ready when v(ready)=$&half rise=1 td=16.555u
let ready_margin_mv = 1000*(half - ready_peak)
let released_margin_mv = 1000*(half - released_peak)
let second_wake_us = 1e6*(second_ready - 12.401e-6)
print next_gain early_phi1_left_us early_offset_mv early_row_mv signal_difference_mv
print vddc_low ready_margin_mv released_margin_mv second_wake_us
.endc
