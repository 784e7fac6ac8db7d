* Soacol column

.subckt soacol_column vdd vss iref vref vrst vwell pd clk rst_n sel phi1 phi2 pix col out ready

* controller supply
xheader vdd vddc pd soacol_header
xctrl vddc vss clock_ctrl reset_ctrl_n comp cal preset strobe trim0 trim1 trim2 trim3 trim4 done run arm soacol_ctrl

* always-on clock gate and reset synchroniser
xpd_inv pd_n pd vdd vss sg13g2_inv_1
xclock_gate clock_on clk pd_n vdd vss sg13g2_and2_1
xsync1 sync1 sync1_n clock_on pd_n pd_n vdd vss sg13g2_dfrbp_1
xsync2 reset_ctrl_n sync2_n clock_on sync1 pd_n vdd vss sg13g2_dfrbp_1

* controller clock gate
xctrl_gate clock_ctrl clock_on run vddc vss sg13g2_lgcp_1

* hand-over at the first rising phi1 after arm, once done
* arm rises 6 clocks before done, so a phi1 that rises in that time is handed over at done with at
* least 0.4 us of its reset phase left, and no wake waits a whole row after done.
* The hand-over cells and the ready driver stay on vdd and are held by the synchronised reset, so
* none can follow vddc up when a short power-down leaves it partly charged.
xhandover armed armed_n phi1 arm reset_ctrl_n vdd vss sg13g2_dfrbp_1
xrelease released_n armed done vdd vss sg13g2_nand2_1
xreleased released released_n vdd vss sg13g2_inv_1
xready ready released_n vdd vss sg13g2_inv_1

* switch phases
xphase_reset amp_reset phi1 released vddc vss sg13g2_and2_1
xphase_cal amp_cal cal released_n vddc vss sg13g2_and2_1
xphase_preset amp_preset preset released_n vddc vss sg13g2_and2_1
xphase_row row phi1 phi2 vddc vss sg13g2_or2_1
xphase_line amp_line row released vddc vss sg13g2_and2_1

* clamps, one pull-down on each vddc output that reaches the vdd domain
xclamp_strobe strobe pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclamp_trim0 trim0 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclamp_trim1 trim1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclamp_trim2 trim2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclamp_trim3 trim3 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclamp_trim4 trim4 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclamp_reset amp_reset pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclamp_cal amp_cal pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclamp_preset amp_preset pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclamp_line amp_line pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclamp_done done pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xclamp_arm arm pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* analog
xpixel vdd vrst vwell pix rst_n sel col vss soacol_pixel
xsink vdd iref vbn vrst pd pd_n col vss soacol_sink
xamp vdd vss col vref out vbn amp_reset amp_cal amp_preset amp_line trim0 trim1 trim2 trim3 trim4 pd pd_n soacol_amp
xcomp vdd vss out vref strobe comp soacol_comp

* column line, 2.6 mm of Metal2 over 256 rows
xline_wire col vss cparasitic C=500f
.ends soacol_column
