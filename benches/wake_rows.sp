* Soacol column, first rows after a wake
.include ../spice/soacol_amp.spice
.include ../spice/soacol_column.spice
.include ../spice/soacol_ctrl_cosim.spice

* supply, pd high from the start
vdd vdd 0 {vdd}
vss vss 0 0
vsense sense 0 {vdd}
rsense sense 0 1meg
vref_src vref_drive 0 0.75
rref vref_drive vref 50
.include iref.inc
.include reset_level.inc

* pd falls 1 ns after a rising clock edge, the clock runs throughout
vpd pd_drive 0 pwl 0 {vdd} 2.35u {vdd} 2.351u 0
rpd pd_drive pd 200
vclk clk_drive 0 pulse 0 {vdd} 50n 1n 1n 49n 100n
rclk clk_drive clk 200

* row driver, the datasheet's row timing, running in power-down and during cal
* The rows are placed so that phi1 rises 10 ns before arm, the worst phase: the hand-over then
* waits for the next phi1. The pixel stands for one row, whose last reset came in power-down: it is
* reset at the start and then only by its own reads, in the first three released rows. Its second
* read has a reset after ready behind it, as a row has in the second frame after ready, and the
* third read is the settled reference.
vsel sel_drive 0 pulse {vdd} 0 0.29u 2n 2n 0.1u 4u
rsel sel_drive sel 200
vphi1 phi1_drive 0 pulse 0 {vdd} 0.54u 2n 2n 1u 4u
rphi1 phi1_drive phi1 200
vreset reset_drive 0 pwl 0 0 0.6u 0 0.602u {vdd} 10.24u {vdd} 10.242u 0 10.74u 0 10.742u {vdd}
+ 14.24u {vdd} 14.242u 0 14.74u 0 14.742u {vdd} 18.24u {vdd} 18.242u 0 18.74u 0 18.742u {vdd}
rreset reset_drive rst_n 200
vphi2 phi2_drive 0 pulse 0 {vdd} 1.64u 2n 2n 2.5u 4u
rphi2 phi2_drive phi2 200

* photodiode, dark
.include photodiode.inc

* 255 unselected rows and the next stage
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select col vss rows vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255
xload out vss cap_cmim w=25.8u l=25.8u m=1

xcolumn vdd vss iref vref vrst vwell pd clk rst_n sel phi1 phi2 pix col out ready soacol_column
iunbalance out vss dc 0

* Limit the step to 1 ns and raise gmin to 10 pS, which keeps the comparator's regeneration from
* stopping ngspice ('timestep too small') at ss, -40 C and 1.32 V.
.option gmin=1e-11
.tran 2n 20.2u 0 1n
.save v(out) v(pix) v(vref) v(ready) v(pd) v(vwell) v(vrst) v(col)

.control
* unbalance the amplifier by 0.35 uA drawn from out, as the column bench does
let offset = 0.35e-6*(2*(@vsense[dc] gt 1.1) - 1)
alter iunbalance dc = $&offset
run

* pixel below its reset device's n-well in power-down, and its level when the wake starts
let below = v(vwell) - v(pix)
meas tran pd_margin_v min below from=0 to=2.351u
meas tran pix_pd find v(pix) at=2.351u
meas tran ready_us when v(ready)=0.6 rise=1
meas tran rail_wake find v(vrst) at=10.24u

* first read after ready, whose signal level comes from the reset in power-down
meas tran first_amplified find v(out) at=12.13u
meas tran first_vref find v(vref) at=12.13u

* second read, the same dark row with a reset after ready behind it, and a third as the reference
meas tran second_amplified find v(out) at=16.13u
meas tran second_vref find v(vref) at=16.13u
meas tran third_amplified find v(out) at=20.13u
let pd_well_margin_mv = 1000*pd_margin_v
let first_read_mv = 1000*(first_amplified - first_vref)
let second_read_mv = 1000*(second_amplified - second_vref)
let second_error_mv = 1000*abs(second_amplified - third_amplified)
let pix_pd_mv = 1000*pix_pd
print pd_well_margin_mv pix_pd_mv rail_wake first_read_mv second_read_mv second_error_mv
.endc
