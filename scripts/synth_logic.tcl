# Papavol logic synthesis to sky130_fd_sc_hd (run by scripts/logic_spice.py through Yosys).
# The clock-gate cells instantiated in the RTL are read as blackboxes from the kit's Liberty.
yosys -import
set top $::env(TOP)
set lib $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -lib $lib
read_slang rtl/papavol_tapdec.sv rtl/papavol_ctrl.sv --top $top
hierarchy -top $top
synth -top $top -flatten
read_liberty -lib $lib
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge
check -assert
tee -o $::env(OUT).stat stat -liberty $lib
write_json $::env(OUT).json
write_verilog -noattr $::env(OUT).v
