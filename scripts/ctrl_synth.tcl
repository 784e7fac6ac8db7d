# Controller synthesis to SG13G2 cells

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/ctrl

# Read cells and design
yosys read_liberty -lib $liberty
yosys read_slang rtl/soacol_ctrl.sv --top soacol_ctrl
yosys hierarchy -check -top soacol_ctrl

# Generic synthesis
# Keep the hand-picked state encoding so the unused pattern still returns to the wait.
yosys synth -top soacol_ctrl -flatten -nofsm

# Map flops and logic
# Exclude the Q-only flops so the register lands on sg13g2_dfrbp_1.
yosys dfflibmap -dont_use sg13g2_dfrbpq_* -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean

# Tie constants
yosys setundef -zero
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# Report and write
yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr build/ctrl/soacol_ctrl_gates.v
yosys write_json build/ctrl/soacol_ctrl_gates.json
