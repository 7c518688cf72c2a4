# Real-number model

.PHONY: model

## model  fits the model from the block runs at typical and prints its agreement with the transistors
model: build
	@echo "model: converter in each ratio, trip and wake benches at typical, then the fit and the model in Icarus"
	@mkdir -p $(BUILD)
	@signoff sim $(CONFIG) model --corner typical -j 1 --out $(BUILD)/model >$(BUILD)/model.out 2>&1; \
	  status=$$?; \
	  log=$$(ls $(BUILD)/model/spec/model/typical*/command.log 2>/dev/null | head -n 1); \
	  if [ -n "$$log" ]; then grep -v '^model: .* running\|^model: .* done' $$log; fi; \
	  grep '^row ' $(BUILD)/model.out; \
	  if [ -z "$$log" ] || grep -q '^row .*\(missed\|not measured\)' $(BUILD)/model.out; then status=1; fi; \
	  exit $$status
