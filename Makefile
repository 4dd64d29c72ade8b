CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := hbm leak wake step devices

CORNER ?= tt
SAMPLES ?= 0
TEMP ?=
VDD ?=
KV ?=
RAMP ?=

.PHONY: $(BENCHES) test unit signoff ladder clean

# BENCHES
$(BENCHES):
	@python3 -m gomrail.simargs $@ --corner "$(CORNER)" --samples "$(SAMPLES)" \
		--temp "$(TEMP)" --vdd "$(VDD)" --kv "$(KV)" --ramp "$(RAMP)"

# TESTS
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# GENERATED NETLIST
ladder:
	python3 cells/ladder.py

clean:
	rm -rf build
