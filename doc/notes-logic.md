# Logic: design notes

Papavol's logic (papavol_ctrl, papavol_tapdec): the reset code of review R19, the RTL benches, the
kit's stock OpenROAD flow and the routed netlist that the transistor benches simulate. Each failure
met: what failed, its cause, its fix, and the run that showed it.

## Failures met

- **CODE unknown after reset** (review R19). `tests/rtl/tb_papavol_reset.sv` on the RTL of commit
  7d6dead (Icarus, 2026-12-23): 24 output bits unknown over 6 resets, CODE = xxxx in each, MUTE, SHORT
  and SEL known. Cause: the CODE register and its two samples had no reset. Fix: CODE, s1 and s2 reset
  to the mute code 1001 with MUTE, asynchronously, on the same arst_n as the counter; 0 unknown bits
  (`bash tests/rtl/run.sh`, same day). The samples reset too, so that the first comparison after a
  wake-up compares known values on the transistors as well.
- **The gated-clock check counted two stray edges at the first CLK edge** (`tests/rtl/run.sh`,
  2026-12-23). Cause: the kit's latch model inside dlclkp starts from x, so GCLK goes 0 to x at the
  first rising CLK edge of the simulation, before the bench drives anything; a bench fault, not the
  design's. Fix: the check counts from the bench's first comparison.
- **The flow stopped in the clock-tree step** (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk ...`,
  2026-12-23): `couldn't read file ".../constraint.sdc   "`. Cause: a comment on the same line as a
  make assignment leaves its spaces in the value. Fix: comments on their own lines in flow/config.mk.
- **logic_spice refused the routed netlist**: `input X of clkload0 is not connected` (`make logic`,
  2026-12-23). Cause: the clock tree's dummy loads (clkbuf cells with their outputs open) and the tie
  cell's unused output; the script also looked up pin directions in the wrong place. Fix: an output
  left open gets a net of its own; directions from the Liberty blackboxes that Yosys reads.
- **A gate-level check of "PD sets the outputs at once" failed** (the logic bench on the routed netlists,
  `tests/rtl/run.sh --gates`, 2026-12-23): the bench looked 1 ns after PD, and the routed path (port
  buffer, NOR, buffer, flip-flop) takes longer in unit-delay models. Cause: the bench, not the design.
  Fix: the bench looks 20 ns after PD, still long before the next clock edge.

## The flow as set up

- ORFS at `$FLOW_HOME` (sky130hd), one run for each module (`scripts/flow.sh`, two side by side, one
  core each), from emptied work folders under `build/flow/`; figures from the flow's own metrics
  (`6_report.json`, `5_2_route.json`) by `scripts/flow_figures.py`.
- Corners: slow `sky130_fd_sc_hd__ss_100C_1v60` and fast `sky130_fd_sc_hd__ff_n40C_1v95`, the kit's
  bounding pair (the macro's own corners, 1.62 V at -40 C and 1.98 V at 85 C, lie inside them);
  5% derate early and late on cells and nets; HOLD_SLACK_MARGIN 0.2 ns; timing repaired again after
  the clock tree with the constraints re-read against the built tree (POST_CTS_TCL).
- CLK timed at 100 ns (10 MHz), ten times the bench's 1 MHz, as margin; CLK's edge 1 ns (hold) to
  10 ns (setup) at the pin, as the pin table allows. PD, BOK and VOCTL are asynchronous: a 10 ns bound
  on their paths and no hold check. The outputs are budgeted against the clock's mean arrival
  (`/opt/signoff/sdc.tcl`). papavol_tapdec, combinational, is timed against a virtual clock of the same
  period (its inputs come from papavol_ctrl's registers).
- The only electrical violations left are the two cells on the CLK pin's net (the root clock buffer and
  the first of the tree's delay buffers), whose input sees the 10 ns edge against Liberty's 1.5 ns limit.
  The transistor benches simulate that edge (wake_slow_clock).
- The flow's `make lvs` is not run (it fails as installed on sky130hd).
