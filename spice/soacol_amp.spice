* Soacol amplifier

.subckt soacol_amp vdd vss col vref out vbn reset cal preset line trim0 trim1 trim2 trim3 trim4 pd pd_n
* trim_a feeds fold_b, so a higher code raises out
xota vdd vss vref sum out vbn fold_a fold_b pd pd_n soacol_ota
xsc vdd vss col vref sum out reset cal preset line soacol_sc
xdac vdd vss vbn pd_n trim0 trim1 trim2 trim3 trim4 fold_b fold_a soacol_dac
.ends soacol_amp
