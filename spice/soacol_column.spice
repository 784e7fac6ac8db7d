* Soacol column

.subckt soacol_column vdd vss iref vref pd clk rst_n sel phi1 phi2 pix col out ready
* iref enters the reference diode, so the iref pin is vbn

* controller supply
xheader vdd vddc pd soacol_header
xctrl vddc vss clock_ctrl reset_ctrl_n comp cal_ctrl preset_ctrl strobe_ctrl trim0_ctrl trim1_ctrl trim2_ctrl trim3_ctrl trim4_ctrl done_ctrl run_ctrl soacol_ctrl

* always-on clock gate and reset synchroniser
xpd_inv pd_n pd vdd vss sg13g2_inv_1
xclock_gate clock_on clk pd_n vdd vss sg13g2_and2_1
xsync1 sync1 sync1_n clock_on pd_n pd_n vdd vss sg13g2_dfrbp_1
xsync2 reset_ctrl_n sync2_n clock_on sync1 pd_n vdd vss sg13g2_dfrbp_1
xctrl_gate clock_ctrl clock_on run_clamped vdd vss sg13g2_lgcp_1

* output clamps, low while the controller is unpowered
xclamp_cal cal_clamped cal_ctrl pd_n vdd vss sg13g2_and2_1
xclamp_preset preset_clamped preset_ctrl pd_n vdd vss sg13g2_and2_1
xclamp_strobe strobe pd_n strobe_ctrl vdd vss sg13g2_and2_1
xclamp_trim0 trim0 trim0_ctrl pd_n vdd vss sg13g2_and2_1
xclamp_trim1 trim1 trim1_ctrl pd_n vdd vss sg13g2_and2_1
xclamp_trim2 trim2 trim2_ctrl pd_n vdd vss sg13g2_and2_1
xclamp_trim3 trim3 trim3_ctrl pd_n vdd vss sg13g2_and2_1
xclamp_trim4 trim4 trim4_ctrl pd_n vdd vss sg13g2_and2_1
xclamp_done done_clamped done_ctrl pd_n vdd vss sg13g2_and2_1
xclamp_run run_clamped run_ctrl pd_n vdd vss sg13g2_and2_1

* hand-over at the first rising phi1 after the trim
xrelease released released_n phi1 done_clamped pd_n vdd vss sg13g2_dfrbp_1
xready ready released vdd vss sg13g2_buf_1

* switch phases
xphase_reset amp_reset phi1 released vdd vss sg13g2_and2_1
xphase_cal amp_cal cal_clamped released_n vdd vss sg13g2_and2_1
xphase_preset amp_preset preset_clamped released_n vdd vss sg13g2_and2_1
xphase_row row phi1 phi2 vdd vss sg13g2_or2_1
xphase_line amp_line row released vdd vss sg13g2_and2_1

* analog
xpixel vdd pix rst_n sel col vss soacol_pixel
xsink iref pd pd_n col vss soacol_sink
xamp vdd vss col vref out iref amp_reset amp_cal amp_preset amp_line trim0 trim1 trim2 trim3 trim4 pd pd_n soacol_amp
xcomp vdd vss out vref strobe comp soacol_comp

* column line, 2.6 mm of Metal2 over 256 rows
xline_wire col vss cparasitic C=500f
.ends soacol_column
