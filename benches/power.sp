* Soacol supply current, power-down and active
.include ../spice/soacol_amp.spice
.include ../spice/soacol_column.spice
.include ../build/ctrl/soacol_ctrl_cells.spice

* supply, pd high from the start
vdd vdd 0 {vdd}
vss vss 0 0
vsense sense 0 {vdd}
rsense sense 0 1meg
vref_src vref_drive 0 0.75
rref vref_drive vref 50
iref_src 0 iref 5u
riref iref 0 100meg

* pd falls at 3 us, the clock runs throughout
vpd pd_drive 0 pwl 0 {vdd} 3u {vdd} 3.001u 0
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

* photodiode capacitance only, its current is not the column's
xdiode pix vss cap_cmim w=4.47u l=4.47u m=1

* 255 unselected rows and the next stage
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select rows vss col vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255
xload out vss cap_cmim w=25.8u l=25.8u m=1

xcolumn vdd vss iref vref pd clk rst_n sel phi1 phi2 pix col out ready soacol_column

.tran 2n 16u
.save i(vdd) v(ready)

.control
run

* power-down with the clock running, then one whole row after the hand-over
meas tran down_current avg i(vdd) from=1u to=3u
meas tran ready_us when v(ready)=0.6 rise=1
meas tran active_current avg i(vdd) from=12u to=16u
let down_ua = -1e6*down_current
let active_uw = -1e6*active_current*@vsense[dc]
print down_ua active_uw
.endc
