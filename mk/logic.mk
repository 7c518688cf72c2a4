# Ratio logic for co-simulation

IVERILOG ?= iverilog
RATIO_FSM_VVP := $(BUILD)/rtl/ratio_fsm.vvp
NGSPICE_LIBVVP ?= $(abspath $(dir $(shell command -v ngspice))../lib/ngspice/libvvp.so)

# Compile for d_cosim
# d_cosim runs the file in ngspice's own libvvp, which refuses a file from
# another Icarus release, so the file's version is checked against it.
$(RATIO_FSM_VVP): rtl/ratio_fsm.sv
	@command -v $(IVERILOG) >/dev/null 2>&1 || { \
	  echo "error: $(IVERILOG) not found. Install Icarus Verilog to build $@ for d_cosim."; exit 1; }
	@test -f $(NGSPICE_LIBVVP) || { \
	  echo "error: $(NGSPICE_LIBVVP) not found. d_cosim needs ngspice built with Icarus support."; exit 1; }
	@mkdir -p $(@D)
	@echo "iverilog ratio_fsm"
	@$(IVERILOG) -g2012 -Wall -DCOSIM -o $@ $<
	@version=$$(sed -n 's/^:ivl_version "\([^"]*\)".*/\1/p' $@); \
	  grep -aqF -- "$$version" $(NGSPICE_LIBVVP) || { rm -f $@; \
	  echo "error: $(IVERILOG) is Icarus $$version, which the libvvp of ngspice cannot run. Set IVERILOG to the matching iverilog."; exit 1; }

EXTRA_BUILD += $(RATIO_FSM_VVP)

# Logic bench and stock flow
.PHONY: logic logic-bench

## logic-bench  runs the self-checking logic bench and the reset test in Icarus
logic-bench:
	@echo "logic bench: ratio_fsm against the cases in tests/cases/logic"
	@mkdir -p $(BUILD)
	@signoff sim $(CONFIG) logic --corner typical --out $(BUILD)/logic >$(BUILD)/logic.out 2>&1; \
	  status=$$?; scripts/report_line.sh logic failures reset_unknowns <$(BUILD)/logic.out || status=1; \
	  grep -h '^FAIL' $(BUILD)/logic/spec/logic/typical/command.log 2>/dev/null | head -n 20; \
	  if grep -q '^row .*missed' $(BUILD)/logic.out; then grep '^row ' $(BUILD)/logic.out; status=1; fi; \
	  exit $$status

## logic  runs the logic bench and the stock flow
logic: logic-bench
	$(MAKE) --no-print-directory flow
