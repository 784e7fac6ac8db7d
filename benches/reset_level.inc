* Reset level and well bias pins, one column's share of the row's reference
* The row's reference drives 256 columns through 100 Ohm, so one column sees 25.6 kOhm, whose
* thermal noise stands for the reference's 20 nV/rtHz. vwell carries only junction current.
.param vrst_level=0.95 well_step=0.03
vrst_src vrst_drive 0 {vrst_level}
rrst_src vrst_drive vrst 25.6k
vwell_src vwell_drive 0 {vrst_level+well_step}
rwell_src vwell_drive vwell 25.6k
