* Soacol settling of a full-range row
.include rows.inc

* signal 200 mV below the reset level, sampled in phi1
vpix_src pix_drive 0 pwl 0 {vdd-0.2} 1.25u {vdd-0.2} 1.3u {vdd}

.tran 1n 4u
.save v(out) v(pix)
.control
run
meas tran swing find v(out) at=3.79u
set wr_singlescale
set wr_vecnames
wrdata settle.data v(out)
.endc
