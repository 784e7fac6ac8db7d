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

* pd falls at 0.4 us, rises again 0.16 us after the release for two clocks, the shortest cycle
vpd pd_drive 0 pwl 0 {vdd} 0.4u {vdd} 0.401u 0 4.2u 0 4.201u {vdd} 4.4u {vdd} 4.401u 0
rpd pd_drive pd 200
vclk clk_drive 0 pulse 0 {vdd} 50n 1n 1n 49n 100n
rclk clk_drive clk 200

* row driver, 4 us rows with the datasheet's phases, running throughout
* The first wake is released at the phi1 of 4.04 us. The second search ends 90 ns before the
* phi1 of 8.04 us, which is its hand-over.
vsel sel_drive 0 pulse {vdd} 0 3.79u 2n 2n 0.1u 4u
rsel sel_drive sel 200
vphi1 phi1_drive 0 pulse 0 {vdd} 0.04u 2n 2n 1u 4u
rphi1 phi1_drive phi1 200
vreset reset_drive 0 pulse {vdd} 0 1.74u 2n 2n 0.5u 4u
rreset reset_drive rst_n 200
vphi2 phi2_drive 0 pulse 0 {vdd} 1.14u 2n 2n 2.5u 4u
rphi2 phi2_drive phi2 200

* photodiode, dark
.include photodiode.inc

* 255 unselected rows and the next stage
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select col vss rows vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255
xload out vss cap_cmim w=25.8u l=25.8u m=1

* ready drives no load
xcolumn vdd vss iref vref vrst vwell pd clk rst_n sel phi1 phi2 pix col out ready soacol_column

* Limit the step to 1 ns and raise gmin to 10 pS, as the column bench does for the comparator.
.option gmin=1e-11
.tran 2n 8.2u 0 1n
.save v(ready) v(xcolumn.released) v(pd) v(xcolumn.vddc) v(xcolumn.done)

.control
run
let half = @vsense[dc]/2

* ready and the hand-over flop from the second falling pd to the second hand-over
meas tran ready_peak max v(ready) from=4.401u to=8.035u
meas tran released_peak max v(xcolumn.released) from=4.401u to=8.035u
meas tran vddc_low min v(xcolumn.vddc) from=4.2u to=4.401u
meas tran second_ready when v(ready)=$&half rise=1 td=8.035u
let ready_margin_mv = 1000*(half - ready_peak)
let released_margin_mv = 1000*(half - released_peak)
let second_wake_us = 1e6*(second_ready - 4.401e-6)
print vddc_low ready_margin_mv released_margin_mv second_wake_us
.endc
