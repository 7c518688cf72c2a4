# rolling-ratio daily commands

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/spice/,$(addsuffix .spice,$(CELLS)))
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)

.PHONY: netlist
netlist: $(NETLISTS)

$(BUILD)/spice/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@echo "netlist $*"
	@HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc -o $(@D) $< >$(BUILD)/spice/$*.xschem.out 2>&1 \
	  || { cat $(BUILD)/spice/$*.xschem.out; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Block fragments add their build products to EXTRA_BUILD
EXTRA_BUILD :=
-include mk/*.mk

.PHONY: build
build: netlist $(EXTRA_BUILD)
