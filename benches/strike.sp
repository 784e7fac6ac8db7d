* Soacol recovery from a strike on vbn
.include rows.inc

* signal 100 mV below the reset level
vpix_src pix_drive 0 pwl 0 {vdd-0.1} 1.25u {vdd-0.1} 1.3u {vdd}

* 2 mA peak double exponential, 10 ps and 200 ps, pulled from vbn in the amplify phase
istrike vbn 0 exp 0 2.466m 2.6u 10p 2.6u 200p

.tran 1n 3.79u
.save v(out) v(vbn)
.control
run
meas tran dip min v(vbn) from=2.6u to=2.7u
set wr_singlescale
set wr_vecnames
wrdata strike.data v(out)
.endc
