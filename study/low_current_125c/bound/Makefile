PY ?= $(firstword $(wildcard ../../../.venv/bin/python) python3)
KITS := sg13g2 sky130
KIT_FILES := ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi \
	sky130A/libs.tech/combined/sky130.lib.spice
GENERATED := $(foreach k,$(KITS),$(k)/units.spice $(k)/loads.spice $(k)/benches.spice $(k)/benches_sweep.spice $(k)/benches_off.spice $(k)/benches_cascode.spice)
export PDK_ROOT

all: results.txt

results.txt: run_bound.py write_decks.py ../../common/mirror_study.py $(GENERATED) | pdk
	$(PY) run_bound.py

# The decks, the units and the benches of both kits are written by write_decks.py.
$(GENERATED) &: write_decks.py
	$(PY) write_decks.py

# kit check
pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2 and sky130A" >&2; exit 1; }
	@for f in $(KIT_FILES); do \
	  test -f "$(PDK_ROOT)/$$f" || { echo "error: a kit is missing under PDK_ROOT=$(PDK_ROOT) ($$f)" >&2; exit 1; }; \
	done

clean:
	rm -rf run

.PHONY: all clean pdk
