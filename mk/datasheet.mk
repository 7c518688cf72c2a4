# Datasheet

SIGNOFF_REPORT := $(BUILD)/signoff/rolling_ratio
RUN ?=

# The run's name reaches the writer through the environment, so that
# backticks or quotes in it are passed on as text and never run.
export DATASHEET_RUN := $(RUN)

.PHONY: datasheet

$(SIGNOFF_REPORT)/spec/values.csv:
	@echo "no sign-off run in $(SIGNOFF_REPORT): running make test first"
	@$(MAKE) --no-print-directory test

## datasheet [RUN=name]  writes doc/datasheet.md and its wake-up plot from the last sign-off run
datasheet: build $(SIGNOFF_REPORT)/spec/values.csv
	@python3 scripts/datasheet.py --report $(SIGNOFF_REPORT) $${DATASHEET_RUN:+--run "$$DATASHEET_RUN"}
