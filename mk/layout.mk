# Drawn core power_core: layout, checks and picture

MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := $(BUILD)/layout/power_core.gds
CORE_CONFIG := signoff/power_core.toml
CORE_PNG := doc/power_core.png

.PHONY: layout drc lvs pex layout-png

# Draw the core in batch, print its size and extract its netlist
## layout  draws the power core with Magic, prints its size and extracts its netlist
layout:
	@mkdir -p $(dir $(CORE_GDS))
	@echo "magic power_core"
	@POWER_CORE_GDS=$(CORE_GDS) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/power_core.tcl \
	  >$(BUILD)/layout/magic.log 2>&1 </dev/null || { tail -20 $(BUILD)/layout/magic.log; rm -f $(CORE_GDS); exit 1; }
	@test -s $(CORE_GDS) || { tail -20 $(BUILD)/layout/magic.log; echo "magic wrote no GDS"; exit 1; }
	@grep '^power_core: ' $(BUILD)/layout/magic.log
	@echo "netlist of power_core from its GDS"
	@POWER_CORE_GDS=$(CORE_GDS) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl \
	  >$(BUILD)/layout/extract.log 2>&1 </dev/null || { tail -20 $(BUILD)/layout/extract.log; exit 1; }
	@grep '^power_core: ' $(BUILD)/layout/extract.log

$(CORE_GDS): layout/power_core.tcl layout/extract.tcl
	@$(MAKE) --no-print-directory layout

# Drawn checks through signoff on one core, KLayout's DRC included
## drc  runs the DRC of the drawn core through signoff
drc: layout netlist
	@echo "drc of power_core"
	@signoff run $(CORE_CONFIG) --only drc -j 1 -v --out $(BUILD)/signoff/power_core_drc

## lvs  runs the LVS of the drawn core through signoff
lvs: layout netlist
	@echo "lvs of power_core"
	@signoff run $(CORE_CONFIG) --only lvs -j 1 -v --out $(BUILD)/signoff/power_core_lvs

## pex  runs the extraction of the drawn core through signoff
pex: layout netlist
	@echo "extraction of power_core"
	@signoff run $(CORE_CONFIG) --only pex -j 1 -v --out $(BUILD)/signoff/power_core_pex

# Picture of the layout for the documents
## layout-png  draws doc/power_core.png from the GDS with KLayout
layout-png: $(CORE_GDS)
	@echo "picture of power_core"
	@KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r scripts/layout_png.py \
	  -rd gds=$(CORE_GDS) -rd png=$(CORE_PNG) -rd size=900
	@size=$$(stat -c %s $(CORE_PNG)); test $$size -lt 204800 || { echo "$(CORE_PNG) is $$size bytes, over 200 kB"; exit 1; }

EXTRA_BUILD += $(CORE_GDS)
