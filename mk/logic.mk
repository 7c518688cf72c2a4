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
