PY ?= python3
CELLS ?= ../regulated_input/cells.spice
KIT := ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
CAP := ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib
OSDI := ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
SKY := sky130A/libs.tech/combined/sky130.lib.spice
export PDK_ROOT

all: results.txt results_sky130.txt

results.txt: twiddle.py ../harness/lc.py ../../common/mirror_study.py $(CELLS) | pdk
	$(PY) twiddle.py $(CELLS)

results_sky130.txt: sky130.py twiddle.py ../harness/lc.py | pdk
	$(PY) sky130.py

# kit check
pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2 and sky130A" >&2; exit 1; }
	@for f in $(KIT) $(CAP) $(OSDI) $(SKY); do \
	  test -f "$(PDK_ROOT)/$$f" || { echo "error: missing $$f under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }; \
	done

clean:
	rm -rf run

.PHONY: all pdk clean
