# Cessa build, benches and tests

PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_PORTS := clk rst_n cmp done sel cal ratio start trim_4 trim_3 trim_2 trim_1 trim_0 cal_done
PYTHON ?= python3
CORNER ?= tt
VRECT ?= 3.3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_DIR := build/layout
LAYOUT_PLOT ?= doc/layout.png

.PHONY: all logic layout harvest flow model logic-bench noload restart test pytest signoff clean

all: logic

logic: build/rtl/cessa_ctrl.vvp build/logic/cessa_ctrl.spice

build/rtl/cessa_ctrl.vvp: rtl/cessa_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/logic/cessa_ctrl.v: rtl/cessa_ctrl.sv logic/synth.tcl
	mkdir -p $(@D)
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/synth.tcl > /dev/null

build/logic/cessa_ctrl.spice: build/logic/cessa_ctrl.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@ --ports "$(CTRL_PORTS)" --clock clk

# Real-number model with its benches, and the logic bench around it
MODEL_SOURCES := rtl/cessa_ctrl.sv model/cessa_model.sv

model: build/model/tb_run.vvp build/model/tb_logic.vvp build/model/tb_climb.vvp

build/model/%.vvp: model/%.sv $(MODEL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(MODEL_SOURCES) $<

# The logic bench extracts the model's parameters at its corner first
logic-bench: logic layout
	signoff sim signoff/cessa.toml logic --corner $(CORNER) --out build/logic_bench

# vrect climbing from 5 V with no load on the model at typical, outside CI (about 3 CPU-minutes)
noload: logic layout
	signoff sim signoff/cessa.toml noload --corner tt --out build/noload

# The drawn switch network and driver (kit generators in Magic, wires in klayout.db), and their plot
layout:
	mkdir -p $(LAYOUT_DIR)
	$(LAYOUT_PYTHON) layout/draw.py $(LAYOUT_DIR) --plot $(LAYOUT_PLOT)

harvest: logic layout
	signoff sim signoff/cessa.toml harvest --corner $(CORNER) --at vrect=$(VRECT)
	$(PYTHON) -m cessa.plot_flip build/signoff/cessa.sim.harvest doc/flip.png

# The logic through the kit's stock OpenROAD flow, and its routed slack at both corners
flow:
	$(PYTHON) -m cessa.flow_bench --work build/flow

# Restart on transistors at typical, outside CI: a reset released while nothing conducts at
# vrect 3.3 V, and one unarmed half cycle at vrect 5 V (about 30 CPU-minutes each)
restart: logic layout
	signoff sim signoff/cessa.toml restart_reset --corner tt --at vrect=3.3 --out build/restart_reset
	signoff sim signoff/cessa.toml restart_unarmed --corner tt --at vrect=5.0 --out build/restart_unarmed

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration under signoff/, the drawn core first
signoff: logic layout
	signoff run signoff/cessa_core.toml
	signoff run signoff/cessa.toml

test: logic pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Shortest bench of each block at the crossings of the ranges, outside CI
.PHONY: crossings
crossings: logic layout
	$(PYTHON) -m cessa.crossings

clean:
	rm -rf build
