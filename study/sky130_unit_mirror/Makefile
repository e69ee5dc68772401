# SKY130 unit-mirror study: `make` re-runs every deck and writes results.txt and probe.txt.
# Needs ngspice (one thread each; three decks run in parallel), python3 with numpy, and sky130A at /opt/pdk.
PY ?= python3

all: results.txt probe.txt

results.txt: run_study.py cells.spice benches.spice um_tt.sp um_ss.sp um_ff.sp
	$(PY) run_study.py
	rm -f bsim4v5.out

# hand-calc probe of candidate (c), NMOS, tt 27 C 1 uA (report section 5): keep the "name = value" lines
probe.txt: um_probe.sp cells.spice
	OMP_NUM_THREADS=1 ngspice -b um_probe.sp 2>&1 | grep -E '^[a-z0-9_]+ = ' > probe.txt.tmp
	mv probe.txt.tmp probe.txt
	rm -f bsim4v5.out

clean:
	rm -rf work probe.txt.tmp bsim4v5.out

.PHONY: all clean
