* Model test case: soacol_ota in the extracted form, input pair and folding sources in two
* fingers a side with drain and source swapped on one, one mirror finger a side, and dummies
.subckt soacol_ota vdd vss inp inn out vbn fold_a fold_b pd pd_n
X0 fold_a inp tail vss sg13_lv_nmos w=5u l=2u
X1 tail inp fold_a vss sg13_lv_nmos w=5u l=2u
X2 fold_b inn tail vss sg13_lv_nmos w=5u l=2u
X3 tail inn fold_b vss sg13_lv_nmos w=5u l=2u
X4 vss vss vss vss sg13_lv_nmos w=5u l=2u
X5 fold_a vbp vdd vdd sg13_lv_pmos w=4.8u l=4u
X6 vdd vbp fold_a vdd sg13_lv_pmos w=4.8u l=4u
X7 fold_b vbp vdd vdd sg13_lv_pmos w=4.8u l=4u
X8 vdd vbp fold_b vdd sg13_lv_pmos w=4.8u l=4u
X9 vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u
X10 sink_a mirror vss vss sg13_lv_nmos w=4u l=2u
X11 vss mirror sink_b vss sg13_lv_nmos w=4u l=2u
X12 tail vbn vss vss sg13_lv_nmos w=16u l=2u
.ends
