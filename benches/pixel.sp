* Soacol pixel after reset, dark
.include iref.inc
.include photodiode.inc

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xpd_n pd_n pd vdd vss sg13g2_inv_1

* row driver: one row read, then 10 us unselected, then the next read
* The pixel starts in reset, which stands in for the frame before.
vsel sel_drive 0 pwl 0 0 50n 0 52n {vdd} 3.95u {vdd} 3.952u 0 14u 0 14.002u {vdd} 16u {vdd}
rsel sel_drive sel 200
vreset reset_drive 0 pwl 0 0 1.9u 0 1.902u {vdd}
rreset reset_drive rst_n 200

* pixel, sink and the 255 unselected rows of the column line
xpixel vdd vrst pix rst_n sel col vss soacol_pixel
xsink vdd iref vbn vrst pd pd_n col vss soacol_sink
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select col vss rows vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255
xline_wire col vss cparasitic C=500f

.tran 2n 16u
.save v(pix) v(vdd) v(vrst) v(col)
.control
run

* margin of pix below the n-well, from the reset edge on
let below = v(vdd) - v(pix)
meas tran margin_v min below from=1.95u to=16u

* drift while unselected, from just after the select edge
meas tran pix_after find v(pix) at=4.2u
meas tran pix_late find v(pix) at=13.9u
meas tran rail find v(vrst) at=3.9u
meas tran line find v(col) at=3.9u
let well_margin_mv = 1000*margin_v
let dark_drift_mv = 1000*abs(pix_late - pix_after)
let rail_drop_mv = 1000*(v(vdd)[0] - rail)
print well_margin_mv dark_drift_mv rail_drop_mv line
.endc
