# rolling-ratio daily commands

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD := build
CONFIG := signoff/rolling_ratio.toml
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/spice/,$(addsuffix .spice,$(CELLS)))
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)

CORNER ?= typ
VIN ?= 1.8
ILOAD ?= 200u
TEMP ?=

# Block fragments add their build products to EXTRA_BUILD
EXTRA_BUILD :=
-include mk/*.mk

.PHONY: all build netlist sim wake start-full test check-args crossings help clean
all: build

## help  lists the daily commands
help:
	@grep -h '^## ' Makefile mk/*.mk | sed 's/^## //' | sort | awk -F '  ' '{ printf "  make %-36s %s\n", $$1, $$2 }'

## clean  removes build/, every generated netlist, layout and run
clean:
	@echo "removing $(BUILD)/"
	@rm -rf $(BUILD)

## build  netlists the leaf cells, compiles the logic and draws the power core
build: netlist $(EXTRA_BUILD)

## netlist  netlists every xschem leaf cell into build/spice
netlist: $(NETLISTS)

$(BUILD)/spice/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@echo "netlist $*"
	@HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc -o $(@D) $< >$(BUILD)/spice/$*.xschem.out 2>&1 \
	  || { cat $(BUILD)/spice/$*.xschem.out; rm -f $@; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Check the arguments before anything is written
check-args:
	@scripts/check_args.sh "$(CORNER)" "$(VIN)" "$(ILOAD)" "$(TEMP)"

# The daily commands pass when every run printed its figures.
# signoff sim also lists the bench's rows at other operating points as not
# measured and exits non-zero for them, so its status is not used here;
# report_line.sh fails when a figure is missing, for whatever cause.

## sim CORNER= VIN= ILOAD= [TEMP=]  runs the whole converter and prints output, ratio and efficiency
sim: check-args
	@$(MAKE) --no-print-directory build
	@echo "converter at $(CORNER), VIN $(VIN) V, ILOAD $(ILOAD)A"
	@{ signoff sim $(CONFIG) converter -j 1 --out $(BUILD)/sim \
	  $$(scripts/check_args.sh --signoff "$(CORNER)" "$(VIN)" "$(ILOAD)" "$(TEMP)") || true; } \
	  | scripts/report_line.sh converter vout ratio efficiency_pct

## wake CORNER= [TEMP=]  steps EN before and after a rising clock edge and after a falling one, and prints the worst wake-up
wake: check-args
	@$(MAKE) --no-print-directory build
	@echo "wake-up at $(CORNER)$(if $(TEMP), $(TEMP) C)"
	@{ signoff sim $(CONFIG) wake -j 2 --out $(BUILD)/wake \
	  $$(scripts/check_args.sh --signoff "$(CORNER)" "" "" "$(TEMP)") || true; } \
	  | scripts/report_line.sh wake wake_us ref_settle_us

## start-full [CORNER=typ VIN=1.8]  runs a start from empty until the source's own ratio and prints its CPU time
# The run is far longer than a sign-off run, so it gets a copy of the
# configuration in which the start bench may take 150 minutes.
start-full: check-args
	@$(MAKE) --no-print-directory build
	@mkdir -p $(BUILD)/start_full
	@awk '/^name = "start"$$/ { start = 1 } start && /^minutes = / { print "minutes = 150"; start = 0; next } { print }' \
	  $(CONFIG) >$(BUILD)/start_full/rolling_ratio.toml
	@grep -q '^minutes = 150$$' $(BUILD)/start_full/rolling_ratio.toml \
	  || { echo "error: $(CONFIG) has no minutes key in its start bench"; exit 1; }
	@echo "start from empty at $(CORNER), VIN $(VIN) V, until the source's own ratio"
	@{ /usr/bin/time -f "%U %S" -o $(BUILD)/start_full/cpu.txt \
	  signoff sim $(BUILD)/start_full/rolling_ratio.toml start -j 1 --out $(BUILD)/start_full/sim \
	  $$(scripts/check_args.sh --signoff "$(CORNER)" "$(VIN)" "" "$(TEMP)") --at full=1 || true; } \
	  | scripts/report_line.sh start own_ratio_us vout_max vin_min vin_peak vhi_margin_mv stress_v; status=$$?; \
	  grep -h '^start:' $(BUILD)/start_full/sim/spec/start/*/post.log 2>/dev/null; \
	  awk '/^[0-9.]+ [0-9.]+$$/ { printf "CPU time of the run %.1f min\n", ($$1 + $$2) / 60 }' $(BUILD)/start_full/cpu.txt; \
	  exit $$status

## crossings  runs each block's shortest bench at the corner crossings
crossings: build
	@echo "block benches at the corner crossings"
	@scripts/crossings.sh 3

## test  runs the unit tests, signoff run on every configuration, then signoff/pending and what did not pass
test: build
	@echo "== unit tests of the project's measurements"
	@python3 tests/run_unit.py
	@echo "== signoff run on every configuration"
	@status=0; mkdir -p $(BUILD)/test; rm -f $(BUILD)/test/*.txt; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "-- $$config"; \
	  signoff run $$config 2>&1 | tee $(BUILD)/test/$$(basename $$config .toml).txt; \
	  [ "$${PIPESTATUS[0]}" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== what signoff printed of each check that did not pass, and its verdicts"; \
	grep -h -E '^(FAIL|ERROR|OPEN) |^ +[a-z]+ |^SIGNOFF ' $(BUILD)/test/*.txt | cut -c1-300; \
	exit $$status
