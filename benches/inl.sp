* Soacol linearity over 13 rows
.include rows.inc

* photocurrent for signals 0 to 300 mV below the reset level in 25 mV steps, one a row, off
* from the signal sample until the next row, so the reset level stays put
iphoto pix vss pwl
+ 0 0 0.1u 0 0.11u 0 1.15u 0 1.16u 0 3.8u 0 3.81u 1.718e-09 5.15u 1.718e-09
+ 5.16u 0 7.8u 0 7.81u 3.435e-09 9.15u 3.435e-09 9.16u 0 11.8u 0 11.81u 5.155e-09 13.15u 5.155e-09
+ 13.16u 0 15.8u 0 15.81u 6.872e-09 17.15u 6.872e-09 17.16u 0 19.8u 0 19.81u 8.591e-09 21.15u 8.591e-09
+ 21.16u 0 23.8u 0 23.81u 1.031e-08 25.15u 1.031e-08 25.16u 0 27.8u 0 27.81u 1.203e-08 29.15u 1.203e-08
+ 29.16u 0 31.8u 0 31.81u 1.374e-08 33.15u 1.374e-08 33.16u 0 35.8u 0 35.81u 1.546e-08 37.15u 1.546e-08
+ 37.16u 0 39.8u 0 39.81u 1.718e-08 41.15u 1.718e-08 41.16u 0 43.8u 0 43.81u 1.89e-08 45.15u 1.89e-08
+ 45.16u 0 47.8u 0 47.81u 2.062e-08 49.15u 2.062e-08 49.16u 0

.tran 2n 52u
.save v(out) v(pix)
.control
run
set wr_singlescale
set wr_vecnames
wrdata inl.data v(out) v(pix)
.endc
