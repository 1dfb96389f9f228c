IVERILOG ?= iverilog
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
# options of both sign-off runs, for example SIGNOFF_FLAGS="-j 2" on a two-core machine
SIGNOFF_FLAGS ?=

.PHONY: all rtl cells layout flow convert blocks crossings test clean

all: rtl cells layout

# SEQUENCER UNDER D_COSIM
rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $^

# SEQUENCER ON KIT CELLS, FOR ITS POWER-DOWN CURRENT
cells: build/sequencer/sequencer_cells.spice

build/sequencer/sequencer_cells.spice: rtl/sequencer.sv flow/sequencer_spice.py flow/synth_cells.tcl \
	flow/clock_gate.tcl flow/clock_gate_map.v
	$(PYTHON) flow/sequencer_spice.py $@

# SEQUENCER THROUGH THE STOCK FLOW
FLOW_SOURCES = rtl/sequencer.sv flow/run.sh flow/config.mk flow/constraint.sdc \
	flow/clock_gate.tcl flow/clock_gate_map.v flow/corner_slack.tcl

flow: build/flow/reports/sky130hd/sequencer/base/6_corner_slack.rpt

build/flow/reports/sky130hd/sequencer/base/6_corner_slack.rpt: $(FLOW_SOURCES)
	sh flow/run.sh

# DRAWN CORE
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/core.py $@

# ONE CONVERSION RUN AT TT
# Eleven DC inputs through the whole converter, each printed with its code.
convert: rtl layout
	signoff sim signoff/chacyra.toml adc_dc --corner tt --samples 0 --out build/signoff/convert

# BLOCK BRING-UP BENCHES AT TT
blocks: all
	signoff sim bench/blocks.toml comparator --corner tt --samples 0 --out build/signoff/blocks_comparator
	signoff sim bench/blocks.toml phasegen --corner tt --samples 0 --out build/signoff/blocks_phasegen
	signoff sim bench/blocks.toml opamp_slew --corner tt --samples 0 --out build/signoff/blocks_opamp_slew
	signoff sim bench/blocks.toml powerdown_blocks --corner ff_hot --samples 0 --out build/signoff/blocks_powerdown

# CROSSINGS
# Each block's shortest bench at the crossings of the supply, temperature and passive ranges.
CROSSINGS = ss_cold_high_supply ff_hot_low_supply ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES = bias opamp_ac comparator phasegen settle

crossings: all
	for corner in $(CROSSINGS); do \
	  signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    --out build/signoff/crossings_$$corner > build/crossings_$$corner.txt 2>&1 || exit 1; \
	done

# TESTS
test: all flow
	$(PYTHON) -m pytest -q tests
	signoff run $(SIGNOFF_FLAGS) signoff/core.toml
	signoff run $(SIGNOFF_FLAGS) signoff/chacyra.toml

clean:
	rm -rf build
