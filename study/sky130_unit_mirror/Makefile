# SKY130 unit-mirror study: `make` re-runs every deck and writes results.txt.
# Needs ngspice (one thread each; three decks run in parallel), python3 with numpy, and sky130A at /opt/pdk.
PY ?= python3

results.txt: run_study.py cells.spice benches.spice um_tt.sp um_ss.sp um_ff.sp
	$(PY) run_study.py

clean:
	rm -rf work

.PHONY: clean
