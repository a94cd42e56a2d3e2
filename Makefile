# flashstart-ldo build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
LEAVES := ldo_bias ldo_ea ldo_pass ldo_pgood ldo_test
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))
SEQUENCER := $(BUILD)/rtl/ldo_selftest.vvp
CONFIGS := $(wildcard signoff/*.toml)
MAIN_CONFIG := signoff/flashstart.toml

.PHONY: all netlist rtl layout main test signoff pytest plots crossings limits sequencer flow flow-png noise clean

all: netlist rtl $(BUILD)/core/ldo_core.spice layout

# netlist the leaf schematics
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o $(BUILD)/xschem $<
	@test -s $@ || { echo "netlist $@ missing"; exit 1; }

# regulation core: schematic of the drawn cell, without wire load estimates
$(BUILD)/core/ldo_core.spice: spice/ldo_core.spice $(BUILD)/xschem/ldo_ea.spice $(BUILD)/xschem/ldo_pass.spice
	@mkdir -p $(dir $@)
	{ echo '* ldo_core schematic, assembled by make'; grep -v '^cw_' spice/ldo_core.spice; \
	  grep -v '^C[0-9]' $(BUILD)/xschem/ldo_ea.spice; grep -v '^C[0-9]' $(BUILD)/xschem/ldo_pass.spice; } > $@

# drawn leaves: schematics without wire load estimates
$(BUILD)/core/ldo_%.spice: $(BUILD)/xschem/ldo_%.spice
	@mkdir -p $(dir $@)
	grep -v '^C[0-9]' $< > $@

# draw the regulation core and extract it with parallel fingers merged
layout: $(BUILD)/layout/ldo_core.gds $(BUILD)/layout/ldo_core.extracted.spice

$(BUILD)/layout/ldo_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/layout/ldo_core.tcl < /dev/null
	@test -s $@ || { echo "layout $@ missing"; exit 1; }

$(BUILD)/layout/ldo_core.extracted.spice: $(BUILD)/layout/ldo_core.gds layout/extract.tcl scripts/core_netlist.py $(BUILD)/core/ldo_core.spice
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/layout/extract.tcl < /dev/null
	$(PYTHON) scripts/core_netlist.py $(BUILD)/layout/ldo_core_flat.spice $(BUILD)/core/ldo_core.spice $@

# compile the sequencer for d_cosim
rtl: $(SEQUENCER)

RTL := rtl/ldo_selftest_limits.sv rtl/ldo_selftest.sv

$(SEQUENCER): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# sequencer testbench and reset test in Icarus, into build/sequencer
sequencer:
	$(PYTHON) scripts/sequencer_bench.py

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
# A missed row makes signoff sim exit 1 after its runs are written, so the
# plots go on; plot_figures.py fails if a run is missing.
plots: all
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	-signoff sim $(MAIN_CONFIG) startup --corner tt --samples 0 -j 2
	-signoff sim $(MAIN_CONFIG) load_step --corner tt --samples 0 -j 2
	-signoff sim $(MAIN_CONFIG) psrr --corner tt --samples 0 -j 2
	-signoff sim $(MAIN_CONFIG) loop --corner tt --samples 0 -j 2
	-signoff sim noise/noise.toml noise --corner tt --samples 0 -j 2
	$(PYTHON) scripts/plot_figures.py
	$${PYTHON_EXE:-python3} scripts/layout_png.py $(BUILD)/layout/ldo_core.gds doc/img/ldo_core_layout.png \
	  --layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# sequencer through the stock OpenROAD flow, the run of bench sequencer_flow
FLOW_WORK := $(BUILD)/flow
FLOW_GDS := $(FLOW_WORK)/results/sky130hd/ldo_selftest/base/6_final.gds

flow:
	$(PYTHON) scripts/sequencer_flow.py --work $(FLOW_WORK)

$(FLOW_GDS): $(RTL) $(wildcard flow/ldo_selftest/*) scripts/sequencer_flow.py flashstart/flow_reports.py
	$(PYTHON) scripts/sequencer_flow.py --work $(FLOW_WORK)

# picture of the routed sequencer
flow-png: $(FLOW_GDS)
	$${PYTHON_EXE:-python3} scripts/layout_png.py $(FLOW_GDS) doc/img/ldo_selftest_layout.png \
	  --layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp --size 600

# block benches at the crossings, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py --output doc/crossings.rst

# output noise estimate at three corners, outside CI
noise: all
	$(PYTHON) scripts/noise_report.py --output doc/noise.rst

clean:
	rm -rf $(BUILD)

# tester limits and the sequencer's LIMIT from the model and the start-up bench, outside CI
limits: all
	$(PYTHON) -m flashstart.limits --doc doc/tester_limits.rst --rtl rtl/ldo_selftest_limits.sv --datasheet doc/datasheet.rst
