* Soacol recovery from a strike on vbn
.include rows.inc

* signal 100 mV below the reset level
iphoto pix vss pwl 0 0 0.1u 0 0.11u 8.836e-09 1.15u 8.836e-09 1.16u 0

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
