CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := hbm leak wake step devices noise hotplug pad padcap padleak padmodel

CORNER ?= tt
SAMPLES ?= 0
TEMP ?=
VDD ?=
KV ?=
RAMP ?=
PADPATH ?=
EST ?=
PADS ?=
VPAD ?=
BIAS ?=
JOBS ?=

DRAWN := gomrail_clamp gomrail_detect gomrail_driver gomrail_bias
MACRO := gomrail
PAD := gomrail_pad
CELLS := $(DRAWN) $(MACRO) $(PAD)
# Magic's kit startup file falls back to a folder under HOME when PDK_ROOT is not in its environment.
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ARGUMENTS := --samples "$(SAMPLES)" --temp "$(TEMP)" --vdd "$(VDD)" --kv "$(KV)" --ramp "$(RAMP)" --jobs "$(JOBS)" \
	--path "$(PADPATH)" --est "$(EST)" --pads "$(PADS)" --vpad "$(VPAD)" --bias "$(BIAS)"

# PYTHON ENVIRONMENT
# Every recipe runs the environment that .ci/install makes in .venv, and signoff's post
# scripts, which call python3, find it first on PATH. A copy of the project without its own
# .venv, such as a planted fault's, runs the environment of the make that called it.
VENV := $(CURDIR)/.venv
ifneq ($(wildcard $(VENV)/bin/python3),)
export VIRTUAL_ENV := $(VENV)
export PATH := $(VENV)/bin:$(PATH)
endif
PYTHON := $(VIRTUAL_ENV)/bin/python3
ifeq ($(and $(VIRTUAL_ENV),$(wildcard $(PYTHON))),)
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),hbm)),)
$(error no Python environment in .venv, run bash .ci/install first)
endif
endif

ifneq ($(JOBS),)
ifeq ($(shell echo '$(JOBS)' | grep -Ex '[1-9][0-9]*'),)
$(error JOBS=$(JOBS) is not a whole number above 0)
endif
endif

.PHONY: $(BENCHES) model arguments test unit signoff ladder clean layout lvs pex capm pictures datasheet lef
.DELETE_ON_ERROR:

# BENCHES
# The benches simulate the drawn cells as their merged extractions.
$(BENCHES): pex
	@$(PYTHON) -m gomrail.simargs $@ --corner "$(CORNER)" $(ARGUMENTS)

# Every corner, unless CORNER is given
MODEL_CORNER := $(if $(filter file,$(origin CORNER)),,$(CORNER))
model: pex
	@$(PYTHON) -m gomrail.simargs model --corner "$(MODEL_CORNER)" --jobs "$(JOBS)"

# A bench goal checks its arguments before any layout or extraction step starts,
# because every layout waits for this check.
GOALS := $(filter $(BENCHES) model,$(MAKECMDGOALS))
ifneq ($(GOALS),)
CHECK := arguments
endif

arguments:
	@for bench in $(GOALS); do \
		corner="$(CORNER)"; test $$bench != model || corner="$(MODEL_CORNER)"; \
		$(PYTHON) -m gomrail.simargs $$bench --check --corner "$$corner" $(ARGUMENTS) || exit 1; \
	done

# LAYOUT
layout: $(CELLS:%=build/layout/%.gds)

build/layout/$(MACRO).gds: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl | $(CHECK)
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; exit 1; }

# EXTRACTION
# The match runs inside signoff extract, which writes build/extracted/CELL.spice.
lvs: $(CELLS:%=build/extracted/%.spice)
	@$(PYTHON) -m gomrail.lvs $(foreach cell,$(DRAWN) $(PAD),build/signoff/$(cell).extract.$(cell)) \
		build/signoff/$(MACRO)_macro.extract.$(MACRO)

build/extracted/%.spice: build/layout/%.gds cells/%.spice
	signoff extract -D pex= signoff/$*.toml $*

# The macro's schematic includes its four cells.
build/extracted/$(MACRO).spice: build/layout/$(MACRO).gds cells/$(MACRO).spice $(DRAWN:%=cells/%.spice)
	signoff extract -D pex= signoff/$(MACRO)_macro.toml $(MACRO)

pex: $(CELLS:%=build/pex/%.spice) build/pex/$(PAD).series.spice

# The pad benches take each diode's series resistance from its drawn stripes.
build/pex/$(PAD).series.spice: layout/$(PAD).tcl gomrail/padres.py
	@mkdir -p build/pex
	$(PYTHON) -m gomrail.padres --spice $@

build/pex/%.spice: build/extracted/%.spice cells/%.spice gomrail/extracted.py
	@mkdir -p build/pex
	$(PYTHON) -m gomrail.extracted $< --schematic cells/$*.spice -o $@

# ABSTRACTS
# Magic writes each LEF from the GDS, pins as drawn and every other shape as obstruction.
lef: build/lef/$(MACRO).lef build/lef/$(PAD).lef

build/lef/%.lef: build/layout/%.gds layout/lef.tcl
	CELL=$* $(MAGIC) layout/lef.tcl > build/layout/$*.lef.log 2>&1 || { tail -5 build/layout/$*.lef.log; exit 1; }
	@grep -q "^  PIN " $@ || { echo "lef: $@ has no pin"; exit 1; }

# The kit's capm.10 is coded in neither DRC deck that signoff runs.
capm: layout
	$(PYTHON) -m gomrail.capm $(DRAWN:%=build/layout/%.gds) build/layout/$(MACRO).gds build/layout/$(PAD).gds

pictures: layout
	$(PYTHON_EXE) doc/pictures.py $(DRAWN:%=build/layout/%.gds) build/layout/$(MACRO).gds build/layout/$(PAD).gds

# TESTS
test: unit capm signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: pex lef
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $(if $(JOBS),-j $(JOBS)) $$config || exit 1; \
	done

# DATASHEET
# Written from the last make signoff, which runs first when a configuration has no whole run.
# JOBS passes through to it.
datasheet:
	@$(PYTHON) -m gomrail.datasheet --ready || $(MAKE) signoff
	signoff sim signoff/gomrail.toml hotplug --corner tt,ss,ff,ff_rchigh,ss_rclow --at vdd=3.6 $(if $(JOBS),-j $(JOBS)) > build/hotplug.txt
	$(PYTHON) -m gomrail.model sweep --kv 1:8:0.5 --csv build/model/hbm_levels.csv > build/model/hbm_levels.txt
	$(PYTHON) -m gomrail.model ramp --ramps 0.5 0.7 1 1.5 2 2.5 3 4 5 7 10 15 20 --csv build/model/ramp.csv > build/model/ramp.txt
	$(PYTHON) -m gomrail.model leak --csv build/model/leak.csv > build/model/leak.txt
	$(PYTHON) -m gomrail.datasheet

# GENERATED NETLIST
ladder:
	$(PYTHON) cells/ladder.py

clean:
	rm -rf build
