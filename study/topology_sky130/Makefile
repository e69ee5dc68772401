PY ?= python3
KIT := sky130A/libs.tech/combined/sky130.lib.spice
DECKS := topo_tt.sp topo_ss.sp topo_ff.sp mc_tt.sp mc_ss.sp mc_ff.sp
export PDK_ROOT

all: results.txt

results.txt: run_topology.py ../common/mirror_study.py cells.spice benches.spice benches_mc.spice $(DECKS) | pdk
	$(PY) run_topology.py
	rm -f bsim4v5.out

# kit check
pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; set it to the folder that holds sky130A" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/$(KIT)" || { echo "error: no sky130A under PDK_ROOT=$(PDK_ROOT) (missing $(KIT))" >&2; exit 1; }

clean:
	rm -rf run bsim4v5.out

.PHONY: all clean pdk
