# SKY130 unit-mirror study: `make` re-runs every deck and writes results.txt and probe.txt.
# Needs ngspice (one thread each; three decks run in parallel), python3 with numpy, and the
# environment variable PDK_ROOT naming the folder that holds sky130A. The decks name the kit as
# {PDK_ROOT}; the substituted decks and their includes are written to the scratch folder run/
# (ignored by git), ngspice runs there, and run/ is removed after a good run.
PY ?= python3
KIT := sky130A/libs.tech/combined/sky130.lib.spice
export PDK_ROOT
# A failing ngspice fails its recipe, even where its output is piped into a filter.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

all: results.txt probe.txt

results.txt: run_study.py cells.spice benches.spice um_tt.sp um_ss.sp um_ff.sp | pdk
	$(PY) run_study.py
	rm -f bsim4v5.out

# hand-calc probe of candidate (c), NMOS, tt 27 C 1 uA (report section 5): keep the "name = value" lines
probe.txt: um_probe.sp cells.spice | pdk
	rm -rf run/probe && mkdir -p run/probe
	sed 's|{PDK_ROOT}|$(PDK_ROOT)|' um_probe.sp > run/probe/um_probe.sp
	cp cells.spice run/probe/
	cd run/probe && OMP_NUM_THREADS=1 ngspice -b um_probe.sp 2>&1 | grep -E '^[a-z0-9_]+ = ' > ../../probe.txt.tmp
	mv probe.txt.tmp probe.txt
	rm -rf run/probe
	-@rmdir run 2>/dev/null || true
	rm -f bsim4v5.out

# stop with a clear message when PDK_ROOT is unset or holds no sky130A
pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; set it to the folder that holds sky130A" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/$(KIT)" || { echo "error: no sky130A under PDK_ROOT=$(PDK_ROOT) (missing $(KIT))" >&2; exit 1; }

clean:
	rm -rf run work probe.txt.tmp bsim4v5.out

.PHONY: all clean pdk
