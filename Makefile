# sram16x16 build targets

PDK_ROOT ?= /opt/pdk
LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
YOSYS ?= yosys
SIGNOFF ?= signoff

CTRL_DIR = build/ctrl
comma := ,

.PHONY: all ctrl generated layout model unit signoff test crossings refine flow datasheet record macro-long power

# main job: the whole macro at typical, with its figures
all: ctrl generated layout
	signoff sim signoff/sram16x16.toml macro --corner tt

ctrl: $(CTRL_DIR)/sram_ctrl.spice

# generated files, built again for the rebuilt check of signoff
generated:
	mkdir -p build/generated/benches
	$(PYTHON) scripts/gen_core.py -o build/generated/sram_core.spice --nodeset build/generated/benches/checkerboard.inc \
		--held build/generated/benches/checkerboard_held.inc --high build/generated/benches/checkerboard_high.inc
	$(PYTHON) scripts/gen_benches.py -o build/generated/benches
	$(PYTHON) scripts/macro_pattern.py -o build/generated/macro_stimulus.spice

# drawn core; the GDS is built here and never committed
layout: build/layout/sram_core.gds

build/layout/sram_core.gds: layout/sram_core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sram_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep "^sram_core:" build/layout/magic.log
	@test -s $@

# Real-number model's parameters at typical, from the model bench's block runs and fit. The
# controller's bench reads this file. The bench also runs its model and core checks here.
MODEL_OUT = build/model/sim

model: ctrl generated layout
	mkdir -p build/model
	rm -f build/model/params_tt.txt
	$(SIGNOFF) sim -j 1 --out $(MODEL_OUT) signoff/sram16x16.toml model --corner tt
	cp $(MODEL_OUT)/spec/model/tt/params.txt build/model/params_tt.txt

unit: ctrl
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration; each prints its verdict last, and the open rows follow
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: ctrl generated layout model
	status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit layout signoff

# Solver options of the macro bench against tight ones (bypass off, default
# trtol, 50 ps step) over its first 600 ns; run again whenever the options change
REFINE_OUT = build/signoff/refine
REFINE_CORNERS = sf_cold,fs_hot
REFINE_VDD = 1.62

refine: ctrl generated layout
	$(SIGNOFF) sim -j 3 --out $(REFINE_OUT) signoff/sram16x16.toml refine refine_tight \
		--corner $(REFINE_CORNERS)
	@status=0; for corner in $(subst $(comma), ,$(REFINE_CORNERS)); do \
		echo "refinement at $$corner:"; \
		grep -h 'Total analysis time' $(REFINE_OUT)/spec/refine/$$corner/run.log \
			$(REFINE_OUT)/spec/refine_tight/$$corner/run.log || status=1; \
		$(PYTHON) scripts/compare_edges.py --vdd $(REFINE_VDD) \
			$(REFINE_OUT)/spec/refine_tight/$$corner/refine.txt \
			$(REFINE_OUT)/spec/refine/$$corner/refine.txt || status=1; \
	done; exit $$status

# Controller netlist: the flow's routed netlist, with its resizer buffers, clock
# tree and hold cells, is the logic that the macro simulates
FLOW_WORK = $(CTRL_DIR)/flow
FLOW_NETLIST = $(FLOW_WORK)/results/sky130hd/sram_ctrl/base/6_final.v
FLOW_SOURCES = rtl/sram_ctrl.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl \
	flow/corner_report.tcl scripts/flow_bench.py

$(FLOW_NETLIST): $(FLOW_SOURCES)
	$(PYTHON) scripts/flow_bench.py --work $(FLOW_WORK)

$(CTRL_DIR)/sram_ctrl.json: $(FLOW_NETLIST) scripts/import_ctrl.tcl
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT_DIR=$(CTRL_DIR) FLOW_NETLIST=$(FLOW_NETLIST) \
		$(YOSYS) -q -l $(CTRL_DIR)/import.log -c scripts/import_ctrl.tcl

$(CTRL_DIR)/sram_ctrl.spice: $(CTRL_DIR)/sram_ctrl.json scripts/netlist.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/netlist.py $< -o $@ \
		--ports-like $(CTRL_DIR)/sram_ctrl_rtl_ports.json --stats

# the stock flow on its own, as the flow bench runs it
flow:
	$(PYTHON) scripts/flow_bench.py --work build/flow

# Crossings of the specification's ranges, outside CI: each block's shortest bench at
# ss, 1.62 V, -40 C (the ss_cold corner) and at ff, 1.62 V, 85 C (ff_hot at low supply).
# The write driver's shortest bench is the macro bench. Results go to doc/crossings.rst.
CROSSING_BENCHES ?= leak read snm rnm wake macro
CROSSINGS_DIR = build/crossings

crossings: ctrl generated layout
	mkdir -p $(CROSSINGS_DIR)
	status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim -j 2 signoff/sram16x16.toml $$bench --corner ss_cold --samples 0 \
			> $(CROSSINGS_DIR)/$$bench.ss_cold.log 2>&1 || status=1; \
		signoff sim -j 2 signoff/sram16x16.toml $$bench --corner ff_hot --at vdd=1.62 --samples 0 \
			> $(CROSSINGS_DIR)/$$bench.ff_low.log 2>&1 || status=1; \
	done; grep -H "" $(CROSSINGS_DIR)/*.log | grep -v "^[^:]*:Not a sign-off"; exit $$status

# The whole macro bench outside CI. At its refined options it needs about 100 CPU-minutes
# a corner, against the 25-minute budget that CI gives it, so it runs here from a copy
# of the configuration with a longer time-out. Results go to doc/macro_long.rst.
MACRO_LONG_DIR = build/macro_long
MACRO_LONG_MINUTES = 240
MACRO_LONG_CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot
MACRO_LONG_JOBS ?= 5

macro-long: ctrl generated layout
	mkdir -p $(MACRO_LONG_DIR)
	$(PYTHON) scripts/bench_minutes.py signoff/sram16x16.toml --bench macro \
		--minutes $(MACRO_LONG_MINUTES) -o $(MACRO_LONG_DIR)/sram16x16.toml
	$(SIGNOFF) sim -j $(MACRO_LONG_JOBS) --out $(MACRO_LONG_DIR)/sim $(MACRO_LONG_DIR)/sram16x16.toml \
		macro --corner $(MACRO_LONG_CORNERS) > $(MACRO_LONG_DIR)/sim.log 2>&1; \
		status=$$?; cat $(MACRO_LONG_DIR)/sim.log; exit $$status

# Supply power of the controller, the array, the precharge (the bit lines' charge) and
# the sense amplifiers, outside CI: over the macro bench's alternating window, and over
# its sleep window with CLK held low at the pin. Results go to doc/datasheet.in.md.
# benches/macro_power.sp includes its two generated inputs from build/power by name.
POWER_CORNERS ?= tt
POWER_OUT ?= build/power/sim

power: ctrl layout
	mkdir -p build/power
	$(PYTHON) scripts/split_supply.py spice/sram16x16.spice -o build/power/sram16x16_split.spice
	$(PYTHON) scripts/macro_pattern.py --clock-stop -o build/power/macro_stimulus_still.spice
	$(SIGNOFF) sim -j 1 --out $(POWER_OUT) signoff/sram16x16.toml power --corner $(POWER_CORNERS)

# datasheet tables from the recorded sign-off run in doc/record
datasheet:
	$(PYTHON) scripts/datasheet.py write

# record the last whole sign-off run (make test) for the datasheet and draw its
# plots; RUN_NAME says which run it was
RUN_NAME ?= the sign-off run in build/signoff

record:
	$(PYTHON) scripts/datasheet.py record build/signoff --name "$(RUN_NAME)"
	$(PYTHON) scripts/datasheet_plots.py build/signoff/sram16x16
	$(PYTHON) scripts/datasheet.py write
