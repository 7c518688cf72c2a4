# Stock flow of ratio_fsm and its gates in the wake bench

FLOW_WORK := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/ratio_fsm/base
FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v
GATES_DIR := $(BUILD)/wake_gates
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: flow wake-gates

## flow  runs the stock OpenROAD flow on ratio_fsm and prints slack and violations
flow:
	@echo "stock flow of ratio_fsm through signoff sim"
	@signoff sim $(CONFIG) flow --corner typical --out $(BUILD)/flow_sim \
	  | scripts/report_line.sh flow setup_slack_ns hold_slack_ns route_violations

# Route the logic once for its netlist
$(FLOW_NETLIST): rtl/ratio_fsm.sv $(wildcard flow/*) scripts/flow.sh
	@scripts/flow.sh

# Shorten the steps into the edges, and stop after the second wake-up
# At the configuration's tolerances the gate-level deck stopped on a too
# small timestep at the first phase edges. With reltol 1e-3 and trtol 1 the
# routed logic without the registered CMP got to 16.52 us, and with it to
# 4.02 us only; gmin 1e-10 reached 5.52 us. A charge tolerance of 1e-16 with
# trtol 1, as in the trip bench, runs through. The copy ends at 16.45 us,
# after the second wake-up at about 16.03 us, and reads the reference's
# final value at 16.4 us in place of 17.9 us. The run takes 20 to 40
# minutes, beyond the 30 that signoff allows a run by default.
## wake-gates [VIN=1.8]  runs the wake bench at typical with the routed ratio_fsm as transistor-level cells
wake-gates: build $(FLOW_NETLIST)
	@echo "logic bank from $(FLOW_NETLIST) and its extracted wires"
	@python3 scripts/gates_spice.py $(FLOW_NETLIST) $(STDCELL_SPICE) $(GATES_DIR)/logic_bank_gates.spice \
	  --spef $(FLOW_RESULTS)/6_final.spef
	@echo "wake deck and configuration with the gate-level bank"
	@sed -e 's#\$$ROOT/spice/logic_bank.spice#$$ROOT/$(GATES_DIR)/logic_bank_gates.spice#' \
	  -e '1a .options chgtol=1e-16 trtol=1' -e 's/^tran 20n 18u$$/tran 20n 16.45u/' \
	  -e 's/at=17.9u$$/at=16.4u/' benches/wake.sp >$(GATES_DIR)/wake.sp
	@grep -q '^tran 20n 16.45u$$' $(GATES_DIR)/wake.sp && grep -q 'at=16.4u$$' $(GATES_DIR)/wake.sp \
	  || { echo "error: the wake deck's stop time or final reference read moved"; exit 1; }
	@grep -q 'logic_bank_gates.spice' $(GATES_DIR)/wake.sp || { echo "error: benches/wake.sp no longer includes the logic bank"; exit 1; }
	@sed 's#^deck = "benches/wake.sp"#deck = "$(GATES_DIR)/wake.sp"\nminutes = 90#' $(CONFIG) >$(GATES_DIR)/rolling_ratio.toml
	@grep -q '^deck = "$(GATES_DIR)/wake.sp"' $(GATES_DIR)/rolling_ratio.toml || { echo "error: $(CONFIG) has no wake bench deck"; exit 1; }
	@echo "wake-up at typical with the gates"
	@signoff sim $(GATES_DIR)/rolling_ratio.toml wake --corner typical --at vin=$(VIN) -j 1 --out $(GATES_DIR)/sim \
	  | scripts/report_line.sh wake wake_us ref_settle_us
