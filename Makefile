IVERILOG ?= iverilog
PYTHON ?= python3

.PHONY: all rtl phasegen blocks test clean

all: rtl build/phasegen/phasegen.spice

# SEQUENCER UNDER D_COSIM
rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $^

# PHASEGEN NETLIST
# The committed netlist is rewritten by 'make phasegen'; sign-off compares it with a fresh build.
phasegen:
	$(PYTHON) scripts/phasegen_netlist.py scripts/phasegen.json spice/phasegen.spice

build/phasegen/phasegen.spice: scripts/phasegen_netlist.py scripts/phasegen.json
	mkdir -p $(@D)
	$(PYTHON) scripts/phasegen_netlist.py scripts/phasegen.json $@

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
