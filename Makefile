IVERILOG ?= iverilog
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all rtl layout blocks test clean

all: rtl layout

# SEQUENCER UNDER D_COSIM
rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $^

# DRAWN CORE
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/core.py $@

# BLOCK BRING-UP BENCHES AT TT
blocks: all
	signoff sim bench/blocks.toml comparator --corner tt --samples 0 --out build/signoff/blocks_comparator
	signoff sim bench/blocks.toml phasegen --corner tt --samples 0 --out build/signoff/blocks_phasegen

# TESTS
test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/chacyra.toml

clean:
	rm -rf build
