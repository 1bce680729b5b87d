# ============================================================================
# ctrl_synth.tcl  synthesis of the sequencer to sg13g2_stdcell
# ============================================================================

yosys -import

set liberty $::env(LIBERTY)
set out_dir build/ctrl

# ----------------------------------------------------------------------------
# Read and map
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_verilog -sv rtl/ctrl.sv
hierarchy -check -top ctrl
synth -top ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

tee -o $out_dir/stat.txt stat -liberty $liberty
write_json $out_dir/ctrl.json
write_verilog -noattr $out_dir/ctrl.v
