* Soacol amplifier

.subckt soacol_amp vdd vss col vref out vbn reset cal preset line trim0 trim1 trim2 trim3 trim4 pd pd_n
* trim_a feeds fold_b, so a higher code raises out
xota vdd vss vref sum out vbn fold_a fold_b pd pd_n soacol_ota
xsc vdd vss col vref sum out reset cal preset line soacol_sc
xdac vdd vss vbn pd_n trim0 trim1 trim2 trim3 trim4 fold_b fold_a soacol_dac

* wiring between the drawn cells, estimated from the floorplan
* out runs about 60 um on Metal3 to the capacitor array and the next stage, sum about 30 um,
* and the trim lines about 40 um each with equal lengths.
xout_wire out vss cparasitic C=12f
xsum_wire sum vss cparasitic C=5f
xfold_a_wire fold_a vss cparasitic C=7f
xfold_b_wire fold_b vss cparasitic C=7f
.ends soacol_amp
