* Model test case: soacol_sc with its capacitors written as plain elements, which the model must refuse
.subckt soacol_sc vdd vss col vref sum out reset cal preset line
Csample sum line_plate 1.1p
Cfeedback sum out 0.5p
.ends
