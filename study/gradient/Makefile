PY ?= python3
ROOT := ../..
KITS := sky130 sg13g2
SKY130 := sky130A/libs.tech/combined/sky130.lib.spice
SG13G2 := ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib \
          ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
LIBRARY := $(wildcard $(ROOT)/sutmirrorlib/*.py $(ROOT)/sutmirrorlib/*/*.py $(ROOT)/sutmirrorlib/cells/*.toml)
export PDK_ROOT

all: results.txt

# The cells are built again so that the decks never read an older netlist.
results.txt: gradient.py run_gradient.py ../common/mirror_study.py $(LIBRARY) | pdk
	@for k in $(KITS); do (cd $(ROOT) && $(PY) -m sutmirrorlib build --kit $$k --out build/$$k) || exit 1; done
	$(PY) run_gradient.py --build $(ROOT)/build
	rm -f run/bsim4v5.out

# kit check
pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; set it to the folder that holds sky130A and ihp-sg13g2" >&2; exit 1; }
	@for f in $(SKY130) $(SG13G2); do \
	  test -f "$(PDK_ROOT)/$$f" || { echo "error: missing $$f under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }; \
	done

clean:
	rm -rf run

.PHONY: all clean pdk
