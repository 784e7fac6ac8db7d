* Soacol amplifier

.subckt soacol_amp vdd vss col vref out vbn reset cal preset line trim0 trim1 trim2 trim3 trim4 pd pd_n
* trim_a feeds fold_b, so a higher code raises out
xota vdd vss vref sum out vbn fold_a fold_b pd pd_n soacol_ota
xsc vdd vss col vref sum out reset cal preset line soacol_sc
xdac vdd vss vbt pd_n trim0 trim1 trim2 trim3 trim4 fold_b fold_a soacol_dac
xtrim_bias vdd vss vbn vbt fold_b pd pd_n soacol_trim_bias

* wiring between the drawn cells, estimated from the floorplan
* out runs about 60 um on Metal3 to the capacitor array and the next stage, sum about 30 um,
* and the trim lines about 40 um each with equal lengths.
xout_wire out vss cparasitic C=12f
xsum_wire sum vss cparasitic C=5f
xfold_a_wire fold_a vss cparasitic C=7f
xfold_b_wire fold_b vss cparasitic C=7f
.ends soacol_amp

* DAC reference that follows the input pair's gm, and the OTA's fixed balance current
.subckt soacol_trim_bias vdd vss vbn vbt balance pd pd_n
* The vbt diode has L 0.5 um, so its threshold sits about 50 mV above that of the DAC's 2 um
* reference device. The reference current then scales as exp(dVt / n Ut) and falls with
* temperature about as fast as the input pair's gm, which keeps the input-referred step flat.
xtrack_sink track vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
xtrack_diode vtp vtp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1
xtrack_source vbt vtp vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xtrack_vbt vbt vbt vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1
xtrack_cap_p vdd vtp vdd vdd sg13_lv_pmos w=4u l=6u ng=1 m=1
xtrack_cap_n vss vbt vss vss sg13_lv_nmos w=4u l=6u ng=1 m=1
xtrack_up vtp pd_n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
* An off NMOS leaks about 75 nA at ff_hot with the full supply across it. This PMOS opens the
* branch in power-down so that the sink never sees vdd.
xtrack_cut track pd vtp vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xtrack_down vbt pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* fixed balance current
* The OTA's own imbalance is a current, about three DAC units at tt, and would drift against a
* step that no longer follows current. It is cancelled here from the constant-current vtp.
xbalance balance vtp vdd vdd sg13_lv_pmos w=0.7u l=4u ng=1 m=1
.ends soacol_trim_bias
