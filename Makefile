# sram16x16 build targets

PDK_ROOT ?= /opt/pdk
LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
YOSYS ?= yosys

CTRL_DIR = build/ctrl

.PHONY: ctrl

ctrl: $(CTRL_DIR)/sram_ctrl.spice

# controller netlist
$(CTRL_DIR)/sram_ctrl.json: rtl/sram_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p $(CTRL_DIR)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT_DIR=$(CTRL_DIR) \
		$(YOSYS) -q -l $(CTRL_DIR)/synth.log -c scripts/synth_ctrl.tcl

$(CTRL_DIR)/sram_ctrl.spice: $(CTRL_DIR)/sram_ctrl.json scripts/netlist.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/netlist.py $< -o $@ --stats
