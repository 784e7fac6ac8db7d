* Model test case: soacol_sc whose Cf unit differs in size from the Cs units
.subckt soacol_sc vdd vss col vref sum out reset cal preset line
X1 sum line_plate cap_cmim l=8.11u w=8.11u
X2 sum out cap_cmim l=7u w=7u
.ends
