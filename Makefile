# flashstart-ldo build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
LEAVES := ldo_bias ldo_ea ldo_pass ldo_pgood ldo_test
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))
SEQUENCER := $(BUILD)/rtl/ldo_selftest.vvp
CONFIGS := $(wildcard signoff/*.toml)
MAIN_CONFIG := signoff/flashstart.toml

.PHONY: all netlist rtl main test signoff pytest plots crossings clean

all: netlist rtl

# netlist the leaf schematics
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o $(BUILD)/xschem $<
	@test -s $@ || { echo "netlist $@ missing"; exit 1; }

# compile the sequencer for d_cosim
rtl: $(SEQUENCER)

$(SEQUENCER): rtl/ldo_selftest.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# start-up and self-test at the typical corner
main: all
	signoff sim $(MAIN_CONFIG) startup --corner tt
	signoff sim $(MAIN_CONFIG) selftest --corner tt

# every configuration, then the measurement tests
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# datasheet plots from fresh typical runs
plots: all
	signoff sim $(MAIN_CONFIG) startup --corner tt
	signoff sim $(MAIN_CONFIG) load_step --corner tt
	$(PYTHON) scripts/plot_figures.py

# block benches at the crossings, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py --output doc/crossings.rst

clean:
	rm -rf $(BUILD)
