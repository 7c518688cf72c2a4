# Real-number model

.PHONY: model

## model  takes the model from block runs at typical and compares it with the converter at 1.3, 1.8, 2.6 and 3.2 V
model: build
	@echo "model: block runs of the drawn core and the sensing path, the trip bench and the converter at 1.3, 1.8, 2.6 and 3.2 V, typical, then the model in Icarus"
	@mkdir -p $(BUILD)
	@signoff sim $(CONFIG) model --corner typical -j 1 --out $(BUILD)/model >$(BUILD)/model.out 2>&1; \
	  status=$$?; \
	  logs=$$(ls $(BUILD)/model/spec/model/typical*/command.log 2>/dev/null); \
	  for log in $$logs; do \
	    echo "== $$(basename $$(dirname $$log))"; \
	    grep -v '^model: .* running\|^model: .* done' $$log; \
	  done; \
	  grep '^row ' $(BUILD)/model.out; \
	  if [ -z "$$logs" ] || grep -q '^row .*\(missed\|not measured\)' $(BUILD)/model.out; then status=1; fi; \
	  exit $$status
