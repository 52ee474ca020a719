# Papavol logic: the flow's routed netlist (6_final.v) read by Yosys, its cells as the kit's Liberty
# blackboxes, and written as JSON for scripts/logic_spice.py.
yosys -import
set lib $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -lib $lib
read_verilog $::env(ROUTED)
hierarchy -check -top $::env(TOP)
check -assert
write_json $::env(OUT).json
