CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := hbm leak wake step devices

CORNER ?= tt
SAMPLES ?= 0
TEMP ?=
VDD ?=
KV ?=
RAMP ?=

DRAWN := gomrail_clamp gomrail_detect gomrail_driver gomrail_bias
MACRO := gomrail
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: $(BENCHES) test unit signoff ladder clean layout lvs pex capm pictures datasheet

# BENCHES
# The benches simulate the drawn cells as their merged extractions.
$(BENCHES): pex
	@python3 -m gomrail.simargs $@ --corner "$(CORNER)" --samples "$(SAMPLES)" \
		--temp "$(TEMP)" --vdd "$(VDD)" --kv "$(KV)" --ramp "$(RAMP)"

# LAYOUT
layout: $(DRAWN:%=build/layout/%.gds) build/layout/$(MACRO).gds

build/layout/$(MACRO).gds: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; exit 1; }

# The match runs inside signoff extract, which writes build/extracted/CELL.spice.
lvs: layout
	@for cell in $(DRAWN); do signoff extract -D pex= signoff/$$cell.toml $$cell || exit 1; done
	@signoff extract -D pex= signoff/$(MACRO)_macro.toml $(MACRO)

pex: lvs
	@for cell in $(DRAWN) $(MACRO); do \
		python3 -m gomrail.extracted build/extracted/$$cell.spice -o build/pex/$$cell.spice || exit 1; \
	done

# The kit's capm.10 is coded in neither DRC deck that signoff runs.
capm: layout
	python3 -m gomrail.capm $(DRAWN:%=build/layout/%.gds) build/layout/$(MACRO).gds

pictures: layout
	$(PYTHON_EXE) doc/pictures.py $(DRAWN:%=build/layout/%.gds) build/layout/$(MACRO).gds

# TESTS
test: unit capm signoff

unit:
	python3 -m pytest -q tests

signoff: pex
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# DATASHEET
# Written from the last make signoff, which runs first when a configuration has no whole run.
datasheet:
	@python3 -m gomrail.datasheet --ready || $(MAKE) signoff
	python3 -m gomrail.model sweep --kv 1:8:0.5 --csv build/model/hbm_levels.csv > build/model/hbm_levels.txt
	python3 -m gomrail.model ramp --ramps 0.5 0.7 1 1.5 2 2.5 3 4 5 7 10 15 20 --csv build/model/ramp.csv > build/model/ramp.txt
	python3 -m gomrail.model leak --csv build/model/leak.csv > build/model/leak.txt
	python3 -m gomrail.datasheet

# GENERATED NETLIST
ladder:
	python3 cells/ladder.py

clean:
	rm -rf build
