# Papavol make targets
CORNER ?= tt
TEMP ?=
VDD ?=
SEED ?=
SAMPLES ?= 0
CODE ?= 0000
PYTHON ?= python3
SHELL := /bin/bash

CELLS := papavol_string papavol_tapsel papavol_amp papavol_bias
LOGIC := papavol_tapdec papavol_ctrl
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LOGICNETS := $(LOGIC:%=build/logic/%.spice)
GDS := build/layout/papavol_amp.gds
SIM = signoff sim signoff/papavol.toml --corner $(CORNER) --samples $(SAMPLES) $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD)) $(if $(SEED),--seed $(SEED))

.DELETE_ON_ERROR:
.PHONY: all netlist logic flow gains offset gm thd wake iq ipd noise loop walk startup mute cases signoff test \
        layout model longfft datasheet clean
all: netlist logic

netlist: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.sh
	scripts/netlist.sh $*

# the logic as the flow routed it (clock tree, hold repair, wiring), as SPICE of the kit's cells
flow: build/flow/flow.stamp
build/flow/flow.stamp: rtl/papavol_tapdec.sv rtl/papavol_ctrl.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl \
                       scripts/flow.sh scripts/flow_figures.py
	bash scripts/flow.sh

logic: $(LOGICNETS) build/logic/papavol_ctrl_cosim.spice
build/logic/%.spice: build/flow/flow.stamp scripts/logic_spice.py scripts/flow_netlist.tcl
	$(PYTHON) scripts/logic_spice.py $*
# papavol_ctrl for the mixed-mode benches: its interior in Icarus, the kit's cells at its pins
build/logic/papavol_ctrl_cosim.spice build/logic/papavol_ctrl.vvp &: build/flow/flow.stamp scripts/logic_cosim.py \
                                                                    scripts/logic_spice.py scripts/flow_netlist.tcl
	$(PYTHON) scripts/logic_cosim.py papavol_ctrl

# benches: each runs through signoff sim into build/sim/NAME
offset gm wake iq ipd noise loop walk startup mute: netlist logic $(GDS)
	$(SIM) --out build/sim/$@ $@

gains: netlist logic $(GDS)
	$(SIM) --out build/sim/gains gains
	@for log in build/sim/gains/spec/gains/*/run.log; do \
	  echo "== gains at $$(basename $$(dirname $$log)) ($$log)"; grep '^|' $$log || exit 1; done; \
	echo "make gains: figures in build/sim/gains/spec/table.md and values.csv, each run's deck and log under build/sim/gains/spec/gains"

thd: netlist logic $(GDS)
	@c=$(CODE); [[ $$c =~ ^[01]{4}$$ ]] || { echo "make thd: CODE must be four bits, as 0000" >&2; exit 1; }; \
	$(SIM) --out build/sim/thd --at c3=$${c:0:1} --at c2=$${c:1:1} --at c1=$${c:2:1} --at c0=$${c:3:1} thd

cases: netlist logic $(GDS)
	$(SIM) --out build/sim/cases gain_source_cm wake_source_rails
	$(subst signoff/papavol.toml,tests/cases/design_runs.toml,$(SIM)) --out build/sim/supply wake_vdd_ramp wake_vdd_dip
	$(SIM) --out build/sim/wake_slow_clock --at rclk=1k --at cclk=1p wake

signoff: netlist logic layout
	signoff run signoff/papavol_amp.toml
	signoff run signoff/papavol.toml

test: netlist logic $(GDS)
	bash tests/run.sh

# the drawn core: redrawn whenever its script or the amplifier's schematic changes, after the size
# table has been checked against the schematic's netlist
$(GDS): layout/papavol_amp.tcl build/netlist/papavol_amp.spice scripts/layout_sizes.py
	$(PYTHON) scripts/layout_sizes.py layout/papavol_amp.tcl build/netlist/papavol_amp.spice
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc layout/papavol_amp.tcl \
	  </dev/null >build/layout/magic.log 2>&1; grep "^papavol_amp:" build/layout/magic.log || { tail -20 build/layout/magic.log >&2; exit 1; }

# the layout's picture, DRC, LVS and extraction
layout: $(GDS)
	klayout -zz -r layout/papavol_amp_png.py -rd gds=$(GDS) -rd png=doc/papavol_amp_layout.png \
	  -rd lyp=$${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/klayout/tech/sky130A.lyp
	signoff run signoff/papavol_amp.toml --only drc,lvs,pex
	signoff extract signoff/papavol_amp.toml papavol_amp

# the model bench fits the model at the corner and runs its transistor reference; the table from its fit
model: netlist logic $(GDS)
	$(SIM) --out build/sim/model model
	$(PYTHON) model/papavol_model.py table build/sim/model/spec/model/$(CORNER)/model_params.json
LONGFFT_SIM := signoff sim signoff/papavol.toml model --corner tt,ss,ff --samples 0 -j 2 --out build/sim/longfft
longfft: netlist logic $(GDS)
	@mkdir -p build/sim; started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	$(LONGFFT_SIM) >build/sim/longfft.log 2>&1; rc=$$?; cat build/sim/longfft.log; \
	$(PYTHON) model/longfft.py --out doc/longfft.md --command "$(LONGFFT_SIM)" --started "$$started" --sim-exit $$rc \
	  build/sim/longfft/spec/model/tt build/sim/longfft/spec/model/ss build/sim/longfft/spec/model/ff
# the datasheet: the curve runs, then doc/datasheet.md and its plots from the last sign-off runs
# (make signoff) and the long records (make longfft); matplotlib is needed for the plots
# (the curve run exits 1 while a row it prints is missed, wake_slow_clock at tt and ss today: the
# script reads each curve it plots and stops when one is missing)
datasheet: netlist logic $(GDS)
	-signoff sim tests/cases/design_runs.toml bode gm wake --corner tt,ss,ff --samples 0 --out build/datasheet
	$(PYTHON) scripts/datasheet.py --curves build/datasheet

clean:
	rm -rf build spec
