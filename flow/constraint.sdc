# Papavol logic: timing constraints of papavol_ctrl and papavol_tapdec for the stock flow (scripts/flow.sh).
# CLK runs at 1 MHz on the benches; the flow times it at 10 MHz (100 ns), ten times as fast, as margin.
set period 100.0
set design [current_design]

# 5% derate, early and late, on cells and nets, data and clock
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[llength [get_ports -quiet CLK]]} {
    # papavol_ctrl: CLK is the pin's clock, with edges of 1 to 10 ns (architecture, pins)
    create_clock -name clk -period $period [get_ports CLK]
    if {[info exists ::clock_tree_built] && $::clock_tree_built} {
        set_propagated_clock [all_clocks]
    }
    set_clock_uncertainty -setup 0.2 [all_clocks]
    set_clock_uncertainty -hold 0.05 [all_clocks]
    set_input_transition -max 10.0 [get_ports CLK]
    set_input_transition -min 1.0 [get_ports CLK]

    # PD, BOK and VOCTL are asynchronous to CLK: PD and BOK reset at once and their release passes the
    # two-stage synchroniser; VOCTL is applied only after two equal samples. Their paths keep a bound,
    # well under one period so that a word's bits settle together, and no hold check.
    set async [get_ports {PD BOK VOCTL[*]}]
    set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async
    set_max_delay 10.0 -ignore_clock_latency -from $async
    set_false_path -hold -from $async

    # CODE, MUTE and SHORT drive the analog core (the tap decoder and the SHORT switch); outputs come
    # from registers, budgeted against the clock's mean arrival at them
    source /opt/signoff/sdc.tcl
    set_load 0.03 [all_outputs]
    set outside [at_mean_arrival clk]
    set_output_delay {*}$outside -max 20.0 [all_outputs]
    set_output_delay {*}$outside -min 0.0 [all_outputs]
} else {
    # papavol_tapdec: combinational. CODE and MUTE come from papavol_ctrl's registers on CLK, SEL drives
    # the tap switches: both timed against a virtual clock of the same period
    create_clock -name clk -period $period
    set_clock_uncertainty -setup 0.2 [all_clocks]
    set_clock_uncertainty -hold 0.05 [all_clocks]
    set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
    set_input_delay -clock clk -max 5.0 [all_inputs]
    set_input_delay -clock clk -min 0.0 [all_inputs]
    set_load 0.03 [all_outputs]
    set_output_delay -clock clk -max 20.0 [all_outputs]
    set_output_delay -clock clk -min 0.0 [all_outputs]
}
