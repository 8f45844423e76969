# sram16x16 build targets

PDK_ROOT ?= /opt/pdk
LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
YOSYS ?= yosys
SIGNOFF ?= signoff

CTRL_DIR = build/ctrl
comma := ,

.PHONY: all ctrl generated unit signoff test refine

# main job: the whole macro at typical, with its figures
all: ctrl generated
	signoff sim signoff/sram16x16.toml macro --corner tt

ctrl: $(CTRL_DIR)/sram_ctrl.spice

# generated files, built again for the rebuilt check of signoff
generated:
	mkdir -p build/generated
	$(PYTHON) scripts/gen_core.py -o build/generated/sram_core.spice --nodeset build/generated/checkerboard.inc
	$(PYTHON) scripts/macro_pattern.py -o build/generated/macro_stimulus.spice

unit: ctrl
	$(PYTHON) -m pytest -q tests

# sign-off prints its verdict last; the open rows follow
signoff: ctrl generated
	status=0; signoff run signoff/sram16x16.toml || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

# Solver options of the macro bench against tight ones (bypass off, default
# trtol, 50 ps step) over its first 600 ns; run again whenever the options change
REFINE_OUT = build/signoff/refine
REFINE_CORNERS = sf_cold,fs_hot
REFINE_VDD = 1.62

refine: ctrl generated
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

# controller netlist
$(CTRL_DIR)/sram_ctrl.json: rtl/sram_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p $(CTRL_DIR)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT_DIR=$(CTRL_DIR) \
		$(YOSYS) -q -l $(CTRL_DIR)/synth.log -c scripts/synth_ctrl.tcl

$(CTRL_DIR)/sram_ctrl.spice: $(CTRL_DIR)/sram_ctrl.json scripts/netlist.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/netlist.py $< -o $@ --stats
