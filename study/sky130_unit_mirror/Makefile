PY ?= python3
KIT := sky130A/libs.tech/combined/sky130.lib.spice
export PDK_ROOT
# A failing ngspice fails its recipe, even where its output is piped into a filter.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

all: results.txt probe.txt

results.txt: run_study.py ../common/mirror_study.py cells.spice benches.spice um_tt.sp um_ss.sp um_ff.sp | pdk
	$(PY) run_study.py
	rm -f bsim4v5.out

# hand-calculation probe
probe.txt: um_probe.sp cells.spice | pdk
	rm -rf run/probe && mkdir -p run/probe
	sed 's|{PDK_ROOT}|$(PDK_ROOT)|' um_probe.sp > run/probe/um_probe.sp
	cp cells.spice run/probe/
	cd run/probe && OMP_NUM_THREADS=1 ngspice -b um_probe.sp 2>&1 | grep -E '^[a-z0-9_]+ = ' > ../../probe.txt.tmp
	mv probe.txt.tmp probe.txt
	rm -rf run/probe
	-@rmdir run 2>/dev/null || true
	rm -f bsim4v5.out

# kit check
pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; set it to the folder that holds sky130A" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/$(KIT)" || { echo "error: no sky130A under PDK_ROOT=$(PDK_ROOT) (missing $(KIT))" >&2; exit 1; }

clean:
	rm -rf run work probe.txt.tmp bsim4v5.out

.PHONY: all clean pdk
