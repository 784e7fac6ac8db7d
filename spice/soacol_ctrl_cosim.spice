* Soacol controller, co-simulation view
* The bridges' thresholds and levels take the deck's global parameter vdd, the corner's supply.
* The subcircuit has no vdd of its own, because a default would hide the global one.

.subckt soacol_ctrl vddc vss clk rst_n comp cal preset strobe trim0 trim1 trim2 trim3 trim4 done run arm

* Input bridges
* Use one threshold at half supply. A band between in_low and in_high makes the bridge emit
* an unknown level, and Icarus counts 0-x-1 as two rising clock edges.
abridge_in [clk rst_n comp] [clk_d rst_n_d comp_d] ctrl_in
.model ctrl_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10)

* Verilog model
* Icarus maps a vector port MSB first, so the bit lists run from ins[2] and outs[10] down.
actrl [comp_d rst_n_d clk_d]
+ [arm_d run_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d strobe_d preset_d cal_d] null ctrl
.model ctrl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/soacol_ctrl.vvp"] delay=1e-10)

* Output bridges
abridge_out [cal_d preset_d strobe_d trim0_d trim1_d trim2_d trim3_d trim4_d done_d run_d arm_d]
+ [cal_i preset_i strobe_i trim0_i trim1_i trim2_i trim3_i trim4_i done_i run_i arm_i] ctrl_out
.model ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+ t_rise=1e-9 t_fall=1e-9)

* Output drivers on vddc
* The bridges are ideal sources, so kit buffers on the controller's own supply drive the pins,
* as the synthesised controller's output cells do.
xdrive_cal cal cal_i vddc vss sg13g2_buf_1
xdrive_preset preset preset_i vddc vss sg13g2_buf_1
xdrive_strobe strobe strobe_i vddc vss sg13g2_buf_1
xdrive_trim0 trim0 trim0_i vddc vss sg13g2_buf_1
xdrive_trim1 trim1 trim1_i vddc vss sg13g2_buf_1
xdrive_trim2 trim2 trim2_i vddc vss sg13g2_buf_1
xdrive_trim3 trim3 trim3_i vddc vss sg13g2_buf_1
xdrive_trim4 trim4 trim4_i vddc vss sg13g2_buf_1
xdrive_done done done_i vddc vss sg13g2_buf_1
xdrive_run run run_i vddc vss sg13g2_buf_1
xdrive_arm arm arm_i vddc vss sg13g2_buf_1

.ends soacol_ctrl
