* Soacol rows across a supply step
.include rows.inc

* Row 1's signal level comes from a reset before the step and its reset level from one after
* it, so row 1 read against row 2 holds what the step moved on pix. The same rows without the
* step are the reference, which takes out any difference between the rows themselves.
.tran 2n 12u
.save v(out) v(pix) v(vdd)
.control
alterparam supply_step=10m
reset
run
meas tran row1_step find v(out) at=7.79u
meas tran row2_step find v(out) at=11.79u
meas tran pix_step find v(pix) at=5.1u

* keep the stepped run's figures in variables, because the next run makes a new plot
set row1_step = $&row1_step
set row2_step = $&row2_step
set pix_step = $&pix_step

alterparam supply_step=0
reset
run
meas tran row1_flat find v(out) at=7.79u
meas tran row2_flat find v(out) at=11.79u
meas tran pix_flat find v(pix) at=5.1u

let supply_step_mv = 1000*abs(($row1_step - $row2_step) - (row1_flat - row2_flat))
let pix_coupling_mv = 1000*($pix_step - pix_flat)
let static_shift_mv = 1000*($row2_step - row2_flat)
print supply_step_mv pix_coupling_mv static_shift_mv
.endc
