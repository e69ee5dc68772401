# Runs: what the sign-off costs

CI runs both sign-off configurations whole, one after the other, because that was faster on 2 cores
than running them side by side (118 s against 128 s). The architecture, section 5, allows 60 minutes
on 2 cores for the whole project. Each figure names the run that made it.

## Both configurations, SKY130 and SG13G2

Each run is `signoff run signoff/butterfly_KIT.toml` after `make build`, on 2026-12-19, on the working
tree of the SG13G2 unit mirrors (before its commit, on top of 4072e17), pinned to 2 cores with
`taskset -c 0,1`. Every run ends with the verdict SIGNOFF OPEN.

| what | wall time | CPU time (user) |
|---|---|---|
| SKY130 alone | 64.91 s | 122.85 s |
| SG13G2 alone | 45.85 s | 87.18 s |
| both, one after the other | 1 min 58 s | 3 min 42 s |
| both, side by side | 2 min 8 s | 4 min 10 s |

In the SG13G2 run, extraction with parasitics "rc" took 6 s for both cells. An earlier draw of the
NMOS unit mirror, one row of about 1 mm, took 125 s to extract (the SG13G2 unit-mirror study, section 7).
The kit's KLayout LVS (`make lvs-kit`) takes about 4 s a cell.

## Whole sign-off run, SKY130 (first slice)

The run is `signoff run signoff/butterfly_sky130.toml` after `make build`, on 2026-12-19 at commit 21151d2,
on a machine with 8 cores and 24 GiB. The benches and configuration are unchanged since that commit. A
later refactor of the mirror block gives byte-for-byte the same layouts, compared with klayout.db's
LayoutDiff. Both runs end with the verdict SIGNOFF OPEN, and every failure stands in signoff/pending.

| cores | wall time | CPU time (user) | ngspice runs |
|---|---|---|---|
| 8 | 63 s | 338 s | 20 |
| 2 (`taskset -c 0,1`) | 157 s | 303 s | 20 |

The 20 ngspice runs are the four benches (`nmirror_dc`, `pmirror_dc`, `nmirror_step`, `pmirror_step`) at
the five corners, each on the extracted netlists (parasitics "rc"). A DC bench makes 14 operating points
(13 currents and 1 uA again). The report of the 8-core run gives DRC 10 s, LVS 2 s, extraction 5 s
and the benches 62 s. These check times add up to more than the wall time, and we did not find out
why.

The whole CI script (`taskset -c 0,1 bash .ci/run`) was run on a clean clone with an empty HOME, on
2 cores, on 2026-12-19:

| commit | wall time |
|---|---|
| 16bf311 | 3 min 7 s |
| 22d86fa | 3 min 34 s |
| d19e575 | 1 min 23 s (pytest 62 tests in 5.8 s, spec check 61 s) |
| 8e894c3 | 2 min 26 s (both configurations and `make lvs-kit`; pytest 128 passed and 7 listed misses in 15.32 s) |
| 1e87aef | 2 min 36 s (both configurations and `make lvs-kit`; pytest 139 passed and 7 listed misses in 17.20 s) |
| 7e632c0 | 4 min 53 s on 2026-12-20 (both configurations and `make lvs-kit`; pytest 255 passed and 15 listed misses in 188.72 s; two fit runs of the sizing tables ran on four other cores meanwhile) |
| 15b35b1 | 9 min 4 s on 2026-12-20 (both configurations with the driven step benches and `make lvs-kit`; pytest 339 passed and 8 listed misses in 311.84 s; the machine was otherwise idle) |
| 40e4384 | 11 min 3 s on 2026-12-20 (both configurations and `make lvs-kit`; pytest 513 passed and 9 listed misses in 411.31 s, with the low-current study's harness, bound, attempt and mismatch tests; the machine was otherwise idle) |
| 2a86f19 | 8 min 6 s on 2026-12-20, not pinned (three cells with pair_nmos, the two planted faults of the layout check in both configurations, `make lvs-kit` on three cells and `make check`; pytest 757 passed and 9 listed misses in 364.82 s) |
| 73aa810 | 9 min 34 s on 2026-12-20, pinned to 2 cores (the same, with the array's tap lines and the two-row gradient study; pytest 826 passed and 9 listed misses in 373.75 s) |

Up to 1e87aef, pytest took 10 to 12 s and the virtual environment with its packages under 30 s, and
the remainder is more than the 157 s of the sign-off run timed alone; it was not split further. From
7e632c0 on, pytest runs the sizing model against ngspice and the range-end probe, which load the
kits' models in their own decks, and takes about 3 minutes of the total.

## Time step of the step benches

The step benches run `tran` with a largest step of 20 ns. With 5 ns instead, the settling time of
`nmirror_step` at ss_hot moves from 3.4551 us to 3.4587 us (0.1 %). That figure comes from
`signoff sim signoff/butterfly_sky130.toml nmirror_step --corner ss_hot` on 2026-12-19, with the deck's
step changed to 5 ns for that run only. The single ngspice run took 80 s with 5 ns, against 25 s with
20 ns in the whole run above (from each run folder's deck and log times). 20 ns is 0.4 % of the 5 us
limit.

## Model loading

signoff writes the kit's model cards into each run (the combined SKY130 library, `.include` of its section
files), and the benches load no models. Model loading was not timed separately.
