* Soacol linearity over 13 rows
.include rows.inc

* signal levels 0 to 300 mV below the reset level in 25 mV steps, one a row
vpix_src pix_drive 0 pwl
+ 0u {vdd-0.000} 1.25u {vdd-0.000} 1.3u {vdd} 3.95u {vdd}
+ 4u {vdd-0.025} 5.25u {vdd-0.025} 5.3u {vdd} 7.95u {vdd}
+ 8u {vdd-0.050} 9.25u {vdd-0.050} 9.3u {vdd} 11.95u {vdd}
+ 12u {vdd-0.075} 13.25u {vdd-0.075} 13.3u {vdd} 15.95u {vdd}
+ 16u {vdd-0.100} 17.25u {vdd-0.100} 17.3u {vdd} 19.95u {vdd}
+ 20u {vdd-0.125} 21.25u {vdd-0.125} 21.3u {vdd} 23.95u {vdd}
+ 24u {vdd-0.150} 25.25u {vdd-0.150} 25.3u {vdd} 27.95u {vdd}
+ 28u {vdd-0.175} 29.25u {vdd-0.175} 29.3u {vdd} 31.95u {vdd}
+ 32u {vdd-0.200} 33.25u {vdd-0.200} 33.3u {vdd} 35.95u {vdd}
+ 36u {vdd-0.225} 37.25u {vdd-0.225} 37.3u {vdd} 39.95u {vdd}
+ 40u {vdd-0.250} 41.25u {vdd-0.250} 41.3u {vdd} 43.95u {vdd}
+ 44u {vdd-0.275} 45.25u {vdd-0.275} 45.3u {vdd} 47.95u {vdd}
+ 48u {vdd-0.300} 49.25u {vdd-0.300} 49.3u {vdd} 51.95u {vdd}

.tran 2n 52u
.save v(out) v(pix)
.control
run
set wr_singlescale
set wr_vecnames
wrdata inl.data v(out) v(pix)
.endc
