* Soacol pixel after reset, dark
.include iref.inc
.include reset_level.inc
.include photodiode.inc

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xpd_n pd_n pd vdd vss sg13g2_inv_1

* row driver: one row read, then 10 us unselected, then the next read
* The pixel starts in reset, which stands in for the frame before. Every edge of rst_n and sel
* takes the time edge, which the datasheet allows from 2 to 100 ns.
.param edge=2n
vsel sel_drive 0 pwl 0 0 50n 0 {50n+edge} {vdd} 3.85u {vdd} {3.85u+edge} 0 14u 0 {14u+edge} {vdd} 16u {vdd}
rsel sel_drive sel 200
vreset reset_drive 0 pwl 0 0 1.8u 0 {1.8u+edge} {vdd}
rreset reset_drive rst_n 200

* pixel, sink and the 255 unselected rows of the column line
xpixel vdd vrst vwell pix rst_n sel col vss soacol_pixel
xsink vdd iref vbn vrst pd pd_n col vss soacol_sink
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select col vss rows vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255
xline_wire col vss cparasitic C=500f

.tran 2n 16u
.save v(pix) v(vwell) v(vrst) v(col)
.control
run

* margin of pix below its reset device's n-well, from the reset on
let below = v(vwell) - v(pix)
meas tran margin_v min below from=0.5u to=16u

* drift while unselected, from just after the select edge
meas tran pix_after find v(pix) at=4.2u
meas tran pix_late find v(pix) at=13.9u
meas tran rail find v(vrst) at=3.8u
meas tran line find v(col) at=3.8u
let well_margin_mv = 1000*margin_v
let dark_drift_mv = 1000*abs(pix_late - pix_after)
let kick_mv = 1000*(pix_after - rail)
print well_margin_mv dark_drift_mv kick_mv line
.endc
