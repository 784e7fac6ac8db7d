* Soacol settling of a full-range row
.include rows.inc

* signal 200 mV below the reset level, sampled in phi1
iphoto pix vss pwl 0 0 0.1u 0 0.11u 1.768e-08 1.15u 1.768e-08 1.16u 0

.tran 1n 4u
.save v(out) v(pix)
.control
run
meas tran swing find v(out) at=3.79u
set wr_singlescale
set wr_vecnames
wrdata settle.data v(out) v(pix)
.endc
