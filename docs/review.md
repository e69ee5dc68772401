# Review table

Each finding of the design review of the architecture (first round, R1 to R12) and
each case of the second review of the plan (S1 to S4), with the test or run of this
project that covers it, or "open" and the step of the build order (architecture,
section 6) that will. A finding is marked covered only where the named test or run
exists in this repository and runs in CI.

## First round

| id | finding | covered by | status |
|---|---|---|---|
| R1 | SG13G2 NMOS cannot mirror 10 nA at 125 C | SG13G2 unit mirrors with their corner figures (issue of build order step 2); range-end probe (step 3) | open: steps 2, 3 |
| R2 | Monte Carlo and settling rows conflict for a passive twiddle | sizing model's t x sigma^2 per node and the twiddle topology choice (step 3); twiddle_mc and twiddle_step benches (step 5) | open: steps 3, 5 |
| R3 | settling budgeted as a time constant | benches `nmirror_step` and `pmirror_step` measure the 1 % time itself (band, step and window printed), at every corner in `signoff run`; the model's step against ngspice comes with step 3 | in part: benches now; model step 3 |
| R4 | error rows do not add up | error allocation in the sizing model (step 3); unit-mirror error against its 0.5 % share is printed by `nmirror_dc`/`pmirror_dc` at every corner | in part: unit stages now; allocation step 3 |
| R5 | headroom at full scale, cold, low supply | unit-mirror study (docs/unit-mirror-study.md): VSG of the PMOS input at 2.41 uA, ss, -40 C, 1.60 V and the NMOS output's lowest voltage; `nmirror_dc` loads the NMOS output with the PMOS unit mirror's diode and prints `vout_v` at every corner | covered for the unit mirrors |
| R6 | partner inputs zeroed in per-branch benches | twiddle and butterfly benches with every branch on its own pin (step 5) | open: step 5 |
| R7 | planted faults that cannot fail | each [[fault]] with its build, added with its part (steps 4, 5) | open: steps 4, 5 |
| R8 | layout check groups by drain net | layout check keyed by (gate net, drain net) (step 4) | open: step 4 |
| R9 | SG13G2 XOR cannot be empty | core-device XOR against the SG13_dev PCell (step 2) | open: step 2 |
| R10 | Verilog-A check tighter than the circuit's row | fitted path gains in the behavioural model (step 6) | open: step 6 |
| R11 | .gitignore lets built files in | `.gitignore` (architecture section 5 list); `tests/test_tracked.py` fails on any tracked GDS, waveform or extraction file | covered |
| R12 | butterfly settling on outputs with no step | butterfly_step bench stepping all eight inputs (step 5) | open: step 5 |
