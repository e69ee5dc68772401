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
| R3 | settling budgeted as a time constant | benches `nmirror_step` and `pmirror_step` measure the 1 % time itself (band, step and window printed), at every corner in `signoff run`; `tests/test_benches.py` holds that measurement to tau ln(100) on a first-order stand-in, with time constants either side of the 5 us limit; the model's step against ngspice comes with step 3 | in part: benches now; model step 3 |
| R4 | error rows do not add up | error allocation in the sizing model (step 3); unit-mirror error against its 0.5 % share is printed by `nmirror_dc`/`pmirror_dc` at every corner | in part: unit stages now; allocation step 3 |
| R5 | headroom at full scale, cold, low supply | unit-mirror study (docs/unit-mirror-study.md): VSG of the PMOS input at 2.41 uA, ss, -40 C, 1.60 V and the NMOS output's lowest voltage; `nmirror_dc` loads the NMOS output with the PMOS unit mirror's diode and prints `vout_v` at every corner | covered for the unit mirrors |
| R6 | partner inputs zeroed in per-branch benches | twiddle and butterfly benches with every branch on its own pin (step 5) | open: step 5 |
| R7 | planted faults that cannot fail | each [[fault]] with its build, added with its part (steps 4, 5) | open: steps 4, 5 |
| R8 | layout check groups by drain net | layout check keyed by (gate net, drain net) (step 4) | open: step 4 |
| R9 | SG13G2 XOR cannot be empty | core-device XOR against the SG13_dev PCell (step 2) | open: step 2 |
| R10 | Verilog-A check tighter than the circuit's row | fitted path gains in the behavioural model (step 6) | open: step 6 |
| R11 | .gitignore lets built files in | `.gitignore` (architecture section 5 list); `tests/test_tracked.py` fails on any tracked GDS, waveform or extraction file | covered |
| R12 | butterfly settling on outputs with no step | butterfly_step bench stepping all eight inputs (step 5) | open: step 5 |

## Second review of the plan

Four cases found by reading the plan; none had been simulated. Each was run with the
shortest simulation that shows it, where one serves (docs/second-review-probes.md,
runs of 2026-12-19), and entered here in this project's words.

| id | case | run and finding | what the project does | status |
|---|---|---|---|---|
| S1 | A buffered PMOS twiddle with a PMOS follower needs its input node below ground at ss, -40 C, 1.60 V; an ideal sink in a bench hides it | holds: `study/second_review/case1_headroom.sp` puts the input node at -0.99 / -1.25 / -1.31 V for 10 nA / 1 uA / 2.41 uA, and a real NMOS sink carries none of its current there; an NMOS follower of 20/1 um keeps the node at 1.13 to 1.45 V | rule for the twiddle and butterfly: no bench drives a PMOS input from an ideal sink; the library's NMOS mirror drives it, as `pmirror_dc` already does for the unit PMOS mirror; the headroom budget counts the gate driver's VGS; the case stands in `signoff/pending` as `sutmirrorlib:sizing:buffered_headroom` | open: steps 3, 5 |
| S2 | Full-scale and 1 uA rows pass a butterfly that is grossly wrong at the low end | holds for the plan's rows: they judge 1 uA or full scale only. On the unit mirrors the worst error over 10 nA to 1 uA is 0.70 % (NMOS, ff_hot), against 0.38 % at 1 uA (signoff run of the resized cells, docs/unit-mirror-study.md) | project rows `nmirror_gain_err_range`, `pmirror_gain_err_range` (met, all corners, extracted), `negative_wire_err_range`, `butterfly_wire_err_range` (pending until their cells exist) in `signoff/butterfly_sky130.toml`; benches `nmirror_dc`, `pmirror_dc` print `gain_err_range_pct` | covered for the unit mirrors; open for negative and butterfly (step 5) |
| S3 | No row tests the buffered loop's damping at 1 uA | holds as poorly damped, not unstable: `study/second_review/case3_*.sp` (the plan's 17:(4 x 12) nfet probe, 0.5 pF MIM, 10 uA follower) gives 15 to 20 degrees of phase margin at 1 uA and 65 to 77 % overshoot on a 900 nA to 1 uA step, settling within 1.15 us | project rows `twiddle_settle_1u`, `butterfly_settle_1u` (steps to and from 1 uA, all corners, extracted), pending until the cells exist; loop damping is a budget of the sizing model | open: steps 3, 5 |
| S4 | Butterfly DC vectors are undefined, and a common sweep cannot see wrong wiring | not simulated (no butterfly yet); by reasoning it holds: with all eight inputs equal, every output wire is ideally 2.414 I whatever the wiring | rule for the butterfly bench: vectors that raise one input at a time with the others at a live lower current, ideals from the complex equations; planted fault `swapped_t_wires` (two t wires swapped into X1) with the butterfly; both stand in `signoff/pending` | open: step 5 |
