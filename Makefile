# sram16x16 build targets

PDK_ROOT ?= /opt/pdk
LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
YOSYS ?= yosys
SIGNOFF ?= signoff

CTRL_DIR = build/ctrl
comma := ,
space := $(subst ,, )

.PHONY: all ctrl mixed generated layout model unit signoff test crossings refine compare reference flow datasheet record macro-long power

# main job: the whole macro at typical, with its figures
# The macro bench needs about 80 CPU-minutes a corner at the only step that passes its
# refinement, so the main job runs it under a bench entry with a 120-minute budget.
all: ctrl mixed generated layout
	signoff sim signoff/sram16x16.toml macro_typ --corner tt

ctrl: $(CTRL_DIR)/sram_ctrl.spice

# The macro bench's controller: its analog-facing cells as transistors and the rest
# as kit cells in Icarus, coupled through ngspice's d_cosim
MIXED_DIR = build/mixed
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

mixed: $(MIXED_DIR)/sram_ctrl_logic.vvp

$(MIXED_DIR)/sram_ctrl_logic.v: $(CTRL_DIR)/sram_ctrl.spice scripts/mixed_ctrl.py spice/sram16x16.spice
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/mixed_ctrl.py $(CTRL_DIR)/sram_ctrl.spice --out $(MIXED_DIR)

# the kit's functional models need a unit delay on their flops, or data races through two on one edge
$(MIXED_DIR)/sram_ctrl_logic.vvp: $(MIXED_DIR)/sram_ctrl_logic.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s sram_ctrl_logic -o $@ \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $<

# generated files, built again for the rebuilt check of signoff
generated:
	mkdir -p build/generated/benches
	$(PYTHON) scripts/gen_core.py -o build/generated/sram_core.spice --nodeset build/generated/benches/checkerboard.inc \
		--held build/generated/benches/checkerboard_held.inc --high build/generated/benches/checkerboard_high.inc \
		--hold build/generated/benches/checkerboard_hold.inc --hold-released build/generated/benches/checkerboard_hold_released.inc
	$(PYTHON) scripts/gen_benches.py -o build/generated/benches
	$(PYTHON) scripts/macro_pattern.py -o build/generated/macro_stimulus.spice
	$(PYTHON) scripts/power_pattern.py -o build/generated/power_stimulus.spice
	$(PYTHON) scripts/hold_pattern.py -o build/generated/hold_stimulus.spice
	$(PYTHON) scripts/split_supply.py spice/sram16x16.spice -o build/generated/sram16x16_split.spice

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

unit: ctrl mixed
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration; each prints its verdict last, and the open rows follow
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: ctrl mixed generated layout model
	status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit layout signoff

# Solver options of the macro bench against tight ones (bypass off, default trtol,
# 50 ps step) over its first 600 ns, on the bench's own mixed netlist; run again
# whenever the options change. The 50 ps reference is itself compared with a 25 ps
# run, with every offset printed and no tolerance.
REFINE_OUT = build/signoff/refine
REFINE_CORNERS = sf_cold fs_hot
FINE_CORNER = sf_cold
REFINE_VDD = 1.62

refine: ctrl mixed generated layout
	$(SIGNOFF) sim -j 4 --out $(REFINE_OUT) signoff/sram16x16.toml refine refine_tight \
		--corner $(subst $(space),$(comma),$(REFINE_CORNERS))
	$(SIGNOFF) sim -j 1 --out $(REFINE_OUT)_fine signoff/sram16x16.toml refine_fine --corner $(FINE_CORNER)
	@status=0; for corner in $(REFINE_CORNERS); do \
		echo "refinement at $$corner:"; \
		grep -h 'Total analysis time' $(REFINE_OUT)/spec/refine/$$corner/run.log \
			$(REFINE_OUT)/spec/refine_tight/$$corner/run.log || status=1; \
		$(PYTHON) scripts/compare_edges.py --vdd $(REFINE_VDD) \
			$(REFINE_OUT)/spec/refine_tight/$$corner/refine.txt \
			$(REFINE_OUT)/spec/refine/$$corner/refine.txt || status=1; \
	done; \
	echo "the 50 ps reference against a 25 ps run at $(FINE_CORNER):"; \
	$(PYTHON) scripts/compare_edges.py --vdd $(REFINE_VDD) --offsets \
		$(REFINE_OUT)_fine/spec/refine_fine/$(FINE_CORNER)/refine.txt \
		$(REFINE_OUT)/spec/refine_tight/$(FINE_CORNER)/refine.txt || status=1; \
	exit $$status

# All-transistor reference for the mixed-mode bench, outside CI: the macro's first 600 ns
# at the tight options, and the row-select settling before each word line rises
REFERENCE_OUT = build/flow/ref
REFERENCE_CORNERS = ss_cold,sf_cold,fs_hot
REFERENCE_VDD = 1.62

reference: ctrl generated layout
	$(SIGNOFF) sim -j 2 --out $(REFERENCE_OUT) signoff/sram16x16.toml reference \
		--corner $(REFERENCE_CORNERS)
	@status=0; for corner in $(subst $(comma), ,$(REFERENCE_CORNERS)); do \
		echo "row selects at $$corner:"; \
		$(PYTHON) scripts/row_select_timing.py --vdd $(REFERENCE_VDD) \
			$(REFERENCE_OUT)/spec/reference/$$corner/reference.txt || status=1; \
	done; exit $$status

# The mixed bench against those reference runs over the same 600 ns: every edge's
# offset, the Q words, and in both the time from the last row select settling to
# its word line's rise
COMPARE_OUT = build/signoff/compare

compare: reference mixed
	$(SIGNOFF) sim -j 3 --out $(COMPARE_OUT) signoff/sram16x16.toml refine --corner $(REFERENCE_CORNERS)
	@status=0; for corner in $(subst $(comma), ,$(REFERENCE_CORNERS)); do \
		echo "mixed against all transistors at $$corner:"; \
		$(PYTHON) scripts/compare_edges.py --vdd $(REFERENCE_VDD) --offsets \
			$(REFERENCE_OUT)/spec/reference/$$corner/reference.txt \
			$(COMPARE_OUT)/spec/refine/$$corner/refine.txt || status=1; \
	done; exit $$status

# Controller netlist: the flow's routed netlist, with its resizer buffers, clock
# tree and hold cells, is the logic that the macro simulates
FLOW_WORK = $(CTRL_DIR)/flow
FLOW_NETLIST = $(FLOW_WORK)/results/sky130hd/sram_ctrl/base/6_final.v
FLOW_SPEF = $(FLOW_WORK)/results/sky130hd/sram_ctrl/base/6_final.spef
FLOW_SOURCES = rtl/sram_ctrl.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl \
	flow/corner_report.tcl scripts/flow_bench.py

$(FLOW_NETLIST): $(FLOW_SOURCES)
	$(PYTHON) scripts/flow_bench.py --work $(FLOW_WORK)

$(CTRL_DIR)/sram_ctrl.json: $(FLOW_NETLIST) scripts/import_ctrl.tcl
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT_DIR=$(CTRL_DIR) FLOW_NETLIST=$(FLOW_NETLIST) \
		$(YOSYS) -q -l $(CTRL_DIR)/import.log -c scripts/import_ctrl.tcl

# the flow writes its extraction beside the routed netlist
$(FLOW_SPEF): $(FLOW_NETLIST)

$(CTRL_DIR)/sram_ctrl.spice: $(CTRL_DIR)/sram_ctrl.json $(FLOW_SPEF) scripts/netlist.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/netlist.py $< -o $@ \
		--ports-like $(CTRL_DIR)/sram_ctrl_rtl_ports.json --spef $(FLOW_SPEF) --stats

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

# The whole macro bench with the whole controller as transistors, outside CI. At the 50 ps
# reference it needs about 100 CPU-minutes a corner, so it runs here from a copy of the
# configuration with a longer time-out. Results go to doc/macro_long.rst.
MACRO_LONG_DIR = build/macro_long
MACRO_LONG_MINUTES = 240
MACRO_LONG_CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot
MACRO_LONG_JOBS ?= 5

macro-long: ctrl generated layout
	mkdir -p $(MACRO_LONG_DIR)
	$(PYTHON) scripts/bench_minutes.py signoff/sram16x16.toml --bench macro_full \
		--minutes $(MACRO_LONG_MINUTES) -o $(MACRO_LONG_DIR)/sram16x16.toml
	$(SIGNOFF) sim -j $(MACRO_LONG_JOBS) --out $(MACRO_LONG_DIR)/sim $(MACRO_LONG_DIR)/sram16x16.toml \
		macro_full --corner $(MACRO_LONG_CORNERS) > $(MACRO_LONG_DIR)/sim.log 2>&1; \
		status=$$?; cat $(MACRO_LONG_DIR)/sim.log; exit $$status

# The power bench at tt on its own: active and sleep power with the split by supply
# group, and the read errors of its own pairs
POWER_OUT ?= build/power/sim

power: ctrl generated layout
	$(SIGNOFF) sim -j 1 --out $(POWER_OUT) signoff/sram16x16.toml power --corner tt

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
