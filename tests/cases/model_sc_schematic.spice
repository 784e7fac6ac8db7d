** Model test case: soacol_sc in the schematic form, units as m
.subckt soacol_sc vdd vss col vref sum out reset cal preset line
XCsample sum line_plate cap_cmim w=8.11u l=8.11u m=11
XCfeedback sum out cap_cmim w=8.11u l=8.11u m=5
XMreset_n sum reset out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
