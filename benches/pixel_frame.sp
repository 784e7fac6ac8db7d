* Soacol pixel dark over a frame
.include iref.inc
.include reset_level.inc
.include photodiode.inc

* The configuration's rshunt of 1e12 would put about 1 pA on pix, as much as the pixel's own
* leakage, so this deck sets its own node shunt. A later .option overrides the earlier one.
.option rshunt=1e18

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xpd_n pd_n pd vdd vss sg13g2_inv_1

* row driver: the row read, a frame of 256 rows of 4 us unselected, then the next read
* The pixel starts in reset, which stands in for the frame before. Every edge of rst_n and sel
* takes the time edge, which the datasheet allows from 2 to 100 ns.
.param edge=2n
vsel sel_drive 0 pwl 0 0 50n 0 {50n+edge} {vdd} 3.85u {vdd} {3.85u+edge} 0 1024.05u 0 {1024.05u+edge} {vdd} 1025.4u {vdd}
rsel sel_drive sel 200
vreset reset_drive 0 pwl 0 0 1.8u 0 {1.8u+edge} {vdd}
rreset reset_drive rst_n 200

* pixel, sink and the 255 unselected rows of the column line
xpixel vdd vrst vwell pix rst_n sel col vss soacol_pixel
xsink vdd iref vbn vrst pd pd_n col vss soacol_sink
xrows_follower vdd vdd rows vss sg13_lv_nmos w=2u l=0.5u ng=1 m=255
xrows_select col vss rows vss sg13_lv_nmos w=24u l=0.5u ng=4 m=255
xline_wire col vss cparasitic C=500f

* kit photodiode of the pixel's area, 30 fF at 1.1 V, held at the reset level in the op below
* It leaves pix alone, because the pixel bench models only the photodiode's charge.
vdark dark 0 {vdd}
xdark vss dark dantenna l=6.48u w=6.48u

.tran 20n 1025.4u 0 200n
.save v(pix) v(vrst) i(vdark)
.control
run

* pixel's own dark signal, from just after the select edge to just before the next read
meas tran pix_after find v(pix) at=4.2u
meas tran pix_before find v(pix) at=1024u
meas tran reset_level find v(pix) at=3.8u
meas tran signal_level find v(pix) at=1025.24u
meas tran rail find v(vrst) at=3.8u
let frame_dark_mv = 1000*abs(pix_after - pix_before)
let read_dark_mv = 1000*(reset_level - signal_level)
let kick_mv = 1000*(pix_after - rail)
print frame_dark_mv read_dark_mv kick_mv

* photodiode dark current at the reset level, at this run's temperature and at 105 C, and the
* change that it would make over a frame on the pixel node's 90 fF
let level = rail
alter vdark dc = level
op
let photodiode_dark_run_pa = -1e12*i(vdark)
print photodiode_dark_run_pa
option temp=105
op
let photodiode_dark_pa = -1e12*i(vdark)
let photodiode_frame_mv = 1000*photodiode_dark_pa*1e-12*1024e-6/90e-15
print photodiode_dark_pa photodiode_frame_mv
.endc
