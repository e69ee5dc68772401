PY ?= python3
KIT := ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
OSDI := ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
PROBES := sg_probe_tt sg_probe_ff
export PDK_ROOT
# A failing ngspice fails its recipe, even where its output is piped into a filter.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

all: results.txt probe.txt

results.txt: run_study.py ../common/mirror_study.py cells.spice benches.spice benches_compact.spice \
             sg_tt.sp sg_ss.sp sg_ff.sp sg_compact_tt.sp sg_compact_ss.sp sg_compact_ff.sp | pdk
	$(PY) run_study.py

# device probes behind the choice of L
probe.txt: $(PROBES:=.sp) | pdk
	rm -rf run/probe && mkdir -p run/probe
	@for d in $(PROBES); do sed 's|{PDK_ROOT}|$(PDK_ROOT)|' $$d.sp > run/probe/$$d.sp || exit 1; done
	@echo "# SG13G2 device probes, $$(date +%Y-%m-%d), $$(ngspice --version | grep -oE 'ngspice-[0-9]+(\.[0-9]+)*' | head -1)" > probe.txt.tmp
	@for d in $(PROBES); do \
	  echo "cd run/probe && ngspice -b $$d.sp"; \
	  (cd run/probe && OMP_NUM_THREADS=1 ngspice -b $$d.sp) 2>&1 | grep -E '^[a-z0-9_]+ = ' >> probe.txt.tmp || exit 1; \
	done
	mv probe.txt.tmp probe.txt
	rm -rf run/probe
	-@rmdir run 2>/dev/null || true

# kit check
pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/$(KIT)" || { echo "error: no ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT) (missing $(KIT))" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/$(OSDI)" || { echo "error: no PSP OSDI library under PDK_ROOT=$(PDK_ROOT) (missing $(OSDI))" >&2; exit 1; }

clean:
	rm -rf run work probe.txt.tmp bsim4v5.out

.PHONY: all clean pdk
