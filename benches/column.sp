* Soacol column, wake and trim to two rows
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

* pd falls 1 ns after a rising clock edge, the phase at which the synchroniser takes longest
vpd pd_drive 0 pwl 0 {vdd} 2.35u {vdd} 2.351u 0
rpd pd_drive pd 200
vclk clk_drive 0 pulse 0 {vdd} 50n 1n 1n 49n 100n
rclk clk_drive clk 200

* row driver, the datasheet's row timing, running in power-down and during cal, the pixel in reset
* from the start
* phi1 rises 10 ns before arm, the worst phase: the hand-over then waits for the next phi1.
vsel sel_drive 0 pulse {vdd} 0 0.29u 2n 2n 0.1u 4u
rsel sel_drive sel 200
vphi1 phi1_drive 0 pulse 0 {vdd} 0.54u 2n 2n 1u 4u
rphi1 phi1_drive phi1 200
vreset reset_drive 0 pulse 0 {vdd} 2.74u 2n 2n 3.5u 4u
rreset reset_drive rst_n 200
vphi2 phi2_drive 0 pulse 0 {vdd} 1.64u 2n 2n 2.5u 4u
rphi2 phi2_drive phi2 200

* photodiode, lit between the reset before row 2 and its signal sample
.include photodiode.inc
iphoto pix 0 pwl 0 0 6.8u 0 6.81u 6.54n 9.49u 6.54n 9.5u 0

* 255 unselected rows and the next stage
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select col vss rows vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255
xload out vss cap_cmim w=25.8u l=25.8u m=1

xcolumn vdd vss iref vref vrst vwell pd clk rst_n sel phi1 phi2 pix col out ready soacol_column
iunbalance out vss dc 0

* Limit the step to 1 ns and raise gmin to 10 pS, which keeps the comparator's regeneration from
* stopping ngspice ('timestep too small') at ss, -40 C and 1.32 V.
* The sf crossing (sf, -40 C, 1.32 V) also needs chgtol=1e-16, which doubles a run, so
* crossings/soacol_crossings.toml sets it and sign-off runs with the default.
.option gmin=1e-11
.tran 2n 16.2u 0 1n
.save v(out) v(pix) v(vref) v(ready) v(pd) v(xcolumn.done) v(xcolumn.cal) v(xcolumn.strobe) v(xcolumn.trim0) v(xcolumn.trim1) v(xcolumn.trim2) v(xcolumn.trim3) v(xcolumn.trim4) v(col) v(iref) v(xcolumn.xamp.xota.vbp) v(xcolumn.xamp.xota.vcp) v(xcolumn.xamp.xota.vcn) v(xcolumn.xamp.xdac.vbd)

.control
* unbalance the amplifier by 0.35 uA drawn from out, 2.5 to 3.5 mV at the input, positive above 1.1 V
* and negative below
let offset = 0.35e-6*(2*(@vsense[dc] gt 1.1) - 1)
alter iunbalance dc = $&offset
run

* row 2 is lit and is the first after the hand-over, row 3 is dark
meas tran done_us when v(xcolumn.done)=0.6 rise=1
meas tran ready_us when v(ready)=0.6 rise=1
meas tran lit_reset find v(out) at=9.53u
meas tran lit_amplified find v(out) at=12.13u
meas tran lit_signal find v(pix) at=9.53u
meas tran lit_level find v(pix) at=11.84u
meas tran dark_reset find v(out) at=13.53u
meas tran dark_amplified find v(out) at=16.13u
meas tran dark_signal find v(pix) at=13.53u
meas tran dark_level find v(pix) at=15.84u
meas tran vref_row find v(vref) at=9.53u
let gain = ((lit_reset - lit_amplified) - (dark_reset - dark_amplified))/((lit_level - lit_signal) - (dark_level - dark_signal))
let wake_offset_mv = 1000*(lit_reset - vref_row)
print offset gain wake_offset_mv
set wr_singlescale
set wr_vecnames
wrdata column.data v(out) v(vref) v(pix) v(ready) v(pd) v(xcolumn.cal) v(xcolumn.strobe) v(xcolumn.trim0) v(xcolumn.trim1) v(xcolumn.trim2) v(xcolumn.trim3) v(xcolumn.trim4) v(iref) v(xcolumn.xamp.xota.vbp) v(xcolumn.xamp.xota.vcp) v(xcolumn.xamp.xota.vcn) v(xcolumn.xamp.xdac.vbd)
.endc
