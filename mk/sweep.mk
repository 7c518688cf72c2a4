# Input sweep of the whole converter

JOBS ?= $(shell nproc)
SWEEP_DIR = $(BUILD)/sweep/$(CORNER)$(if $(TEMP),_$(TEMP))
SWEEP_TAG = $(CORNER)$(if $(TEMP),_$(TEMP))

.PHONY: sweep sweep-doc

## sweep CORNER=typ|slow|fast TEMP=C JOBS=N  sweep VIN from 1.2 to 3.3 V both ways at 200 uA, CSV and plots in build/sweep
sweep: check-args
	@[[ "$(JOBS)" =~ ^[1-9][0-9]*$$ ]] || { echo "error: JOBS '$(JOBS)' is not a whole number of cores" >&2; exit 2; }
	@$(MAKE) --no-print-directory build
	@echo "input sweep at $(CORNER)$(if $(TEMP), $(TEMP) C) on $(JOBS) cores into $(SWEEP_DIR)"
	@python3 scripts/sweep.py --out $(SWEEP_DIR) --jobs $(JOBS) \
	  --title "$(CORNER)$(if $(TEMP), $(TEMP) C), 200 uA, extracted core, ngspice, $$(git describe --always --dirty)" \
	  -- $$(scripts/check_args.sh --signoff "$(CORNER)" "" "" "$(TEMP)")

## sweep-doc CORNER= [TEMP=]  copy the plots of that sweep to doc/
sweep-doc:
	@test -s $(SWEEP_DIR)/sweep.csv || { echo "error: run make sweep CORNER=$(CORNER)$(if $(TEMP), TEMP=$(TEMP)) first" >&2; exit 1; }
	@for name in output efficiency; do \
	  png=$(SWEEP_DIR)/sweep_$$name.png; \
	  size=$$(stat -c %s $$png) || exit 1; \
	  test $$size -lt 102400 || { echo "error: $$png is $$size bytes, over 100 kB" >&2; exit 1; }; \
	  cp $$png doc/sweep_$${name}_$(SWEEP_TAG).png; echo "wrote doc/sweep_$${name}_$(SWEEP_TAG).png"; \
	done
