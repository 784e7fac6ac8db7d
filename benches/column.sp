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
iref_src 0 iref 5u
riref iref 0 100meg

* pd falls at 1 us, the clock runs throughout
vpd pd_drive 0 pwl 0 {vdd} 1u {vdd} 1.001u 0
rpd pd_drive pd 200
vclk clk_drive 0 pulse 0 {vdd} 50n 1n 1n 49n 100n
rclk clk_drive clk 200

* row driver, 4 us rows, running during cal too
vsel sel_drive 0 pulse 0 {vdd} 50n 2n 2n 3.9u 4u
rsel sel_drive sel 200
vphi1 phi1_drive 0 pulse 0 {vdd} 200n 2n 2n 1u 4u
rphi1 phi1_drive phi1 200
vreset reset_drive 0 pulse 0 {vdd} 1.9u 2n 2n 3.5u 4u
rreset reset_drive rst_n 200
vphi2 phi2_drive 0 pulse 0 {vdd} 1.3u 2n 2n 2.5u 4u
rphi2 phi2_drive phi2 200

* photodiode, 30 fF, lit during the integration that row 2 reads
xdiode pix vss cap_cmim w=4.47u l=4.47u m=1
iphoto pix 0 pwl 0 0 6u 0 6.01u 1.8n 9.2u 1.8n 9.21u 0

* 255 unselected rows and the next stage
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select rows vss col vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255
xload out vss cap_cmim w=25.8u l=25.8u m=1

xcolumn vdd vss iref vref pd clk rst_n sel phi1 phi2 pix col out ready soacol_column

.tran 2n 16u
.save v(out) v(pix) v(vref) v(ready) v(col) v(iref) v(xcolumn.xamp.xota.vbp) v(xcolumn.xamp.xota.vcp) v(xcolumn.xamp.xota.vcn) v(xcolumn.xamp.xdac.vbd)

.control
* unbalance the input pair by a known 4 mV, positive above 1.1 V and negative below
let offset = 0.004*(2*(@vsense[dc] gt 1.1) - 1)
alter @n.xcolumn.xamp.xota.xminp.nsg13_lv_nmos[delvto] = $&offset
run

* row 2 is lit and is the first after the hand-over, row 3 is dark
meas tran ready_us when v(ready)=0.6 rise=1
meas tran lit_reset find v(out) at=9.19u
meas tran lit_amplified find v(out) at=11.79u
meas tran lit_signal find v(pix) at=9.19u
meas tran lit_level find v(pix) at=11.5u
meas tran dark_reset find v(out) at=13.19u
meas tran dark_amplified find v(out) at=15.79u
meas tran dark_signal find v(pix) at=13.19u
meas tran dark_level find v(pix) at=15.5u
meas tran vref_row find v(vref) at=9.19u
let gain = ((lit_reset - lit_amplified) - (dark_reset - dark_amplified))/((lit_level - lit_signal) - (dark_level - dark_signal))
let wake_offset_mv = 1000*(lit_reset - vref_row)
print offset gain wake_offset_mv
set wr_singlescale
set wr_vecnames
wrdata column.data v(out) v(vref) v(pix) v(ready) v(iref) v(xcolumn.xamp.xota.vbp) v(xcolumn.xamp.xota.vcp) v(xcolumn.xamp.xota.vcn) v(xcolumn.xamp.xdac.vbd)
.endc
