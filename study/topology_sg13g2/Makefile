PY ?= python3
KIT := ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
CAP := ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib
OSDI := ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DECKS := $(foreach c,$(CORNERS),topo_$(c).sp mc_$(c).sp)
export PDK_ROOT
# A failing ngspice fails its recipe, even where its output is piped into a filter.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

all: results.txt

results.txt: run_topology.py ../common/mirror_study.py cells.spice benches.spice mc.spice $(DECKS) | pdk
	$(PY) run_topology.py

# The benches, the Monte Carlo copies and the corner decks are written by write_decks.py.
benches.spice mc.spice $(DECKS) &: write_decks.py
	$(PY) write_decks.py

# kit check
pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2" >&2; exit 1; }
	@for f in $(KIT) $(CAP) $(OSDI); do \
	  test -f "$(PDK_ROOT)/$$f" || { echo "error: no ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT) (missing $$f)" >&2; exit 1; }; \
	done

clean:
	rm -rf run

.PHONY: all clean pdk
