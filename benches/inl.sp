* Soacol linearity over 13 rows
.include rows.inc

* photocurrent for signals 0 to 300 mV below the reset level in 25 mV steps, one a row, off
* from the signal sample until the next row, so the reset level stays put
iphoto pix vss pwl
+ 0 0 0.1u 0 0.11u 0 1.15u 0 1.16u 0 3.8u 0 3.81u 5.556e-10 5.15u 5.556e-10
+ 5.16u 0 7.8u 0 7.81u 1.111e-09 9.15u 1.111e-09 9.16u 0 11.8u 0 11.81u 1.667e-09 13.15u 1.667e-09
+ 13.16u 0 15.8u 0 15.81u 2.222e-09 17.15u 2.222e-09 17.16u 0 19.8u 0 19.81u 2.778e-09 21.15u 2.778e-09
+ 21.16u 0 23.8u 0 23.81u 3.333e-09 25.15u 3.333e-09 25.16u 0 27.8u 0 27.81u 3.889e-09 29.15u 3.889e-09
+ 29.16u 0 31.8u 0 31.81u 4.444e-09 33.15u 4.444e-09 33.16u 0 35.8u 0 35.81u 5e-09 37.15u 5e-09
+ 37.16u 0 39.8u 0 39.81u 5.556e-09 41.15u 5.556e-09 41.16u 0 43.8u 0 43.81u 6.111e-09 45.15u 6.111e-09
+ 45.16u 0 47.8u 0 47.81u 6.667e-09 49.15u 6.667e-09 49.16u 0

.tran 2n 52u
.save v(out) v(pix)
.control
run
set wr_singlescale
set wr_vecnames
wrdata inl.data v(out) v(pix)
.endc
