* Model test case: soacol_sc in the extracted form, 3 Cs units and 2 Cf units of 8.11 um
* with one dummy, and wire capacitance on the summing node
.subckt soacol_sc vdd vss col vref sum out reset cal preset line
X1 sum line_plate cap_cmim l=8.11u w=8.11u
X2 vss vss cap_cmim l=8.11u w=8.11u
X3 sum out cap_cmim l=8.11u w=8.11u
X4 line_plate sum cap_cmim l=8.11u w=8.11u
X5 sum line_plate cap_cmim l=8.11u w=8.11u
X6 out sum cap_cmim l=8.11u w=8.11u
X7 out reset sum vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
Cw0 sum vss 2f
Cw1 cal sum 0.5f
Cw2 sum out 0.25f
Cw3 line_plate sum 1.5e-15
Cw4 col vss 9f
.ends
