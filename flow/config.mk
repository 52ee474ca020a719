# Papavol's logic through the kit's stock OpenROAD flow (ORFS, sky130hd): one design a run, named by
# DESIGN_NAME (papavol_ctrl or papavol_tapdec), started by scripts/flow.sh.
export PLATFORM    = sky130hd
export DESIGN_NAME ?= papavol_ctrl
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)..)

export VERILOG_FILES = $(PROJECT)/rtl/papavol_tapdec.sv $(PROJECT)/rtl/papavol_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same file under a name of the project's
export PAPAVOL_SDC = $(SDC_FILE)

# both corners repaired and reported: slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C)
LIBDIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a small block: fixed die, low density
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.40
export PLACE_DENSITY = 0.35

# timing repair: hold with margin at both corners; port budgets and the repair after the clock tree
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export TNS_END_PERCENT = 100

# port buffers and clock tree of small cells: the block drives a few short wires at 1 MHz, and each
# buffer's leakage counts against the power-down current
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE = 30
export CTS_CLUSTER_DIAMETER = 100
