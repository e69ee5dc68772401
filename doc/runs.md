# Runs: what the sign-off costs

The first measurement of the CI budget (architecture, section 5: 60 minutes on 2 cores for
the whole project). Each line names the run that made it.

## Whole sign-off run, SKY130 (first slice)

Command: `signoff run signoff/butterfly_sky130.toml`, after `make build`, on 2026-12-19,
at commit 21151d2 (the benches and configuration are unchanged since, and a later
refactor of the mirror block gives byte-for-byte the same layouts, compared with
klayout.db's LayoutDiff). Machine: 8 cores, 24 GiB. Verdict of both runs: SIGNOFF OPEN (every failure
stands in signoff/pending).

| cores | wall time | CPU time (user) | ngspice runs |
|---|---|---|---|
| 8 | 63 s | 338 s | 20 |
| 2 (`taskset -c 0,1`) | 157 s | 303 s | 20 |

The 20 ngspice runs are the four benches (`nmirror_dc`, `pmirror_dc`, `nmirror_step`,
`pmirror_step`) at the five corners, each on the extracted netlists (parasitics "rc"); a DC
bench makes 14 operating points (13 currents and 1 uA again). Within that run, DRC took
10 s, LVS 2 s and extraction 5 s on 8 cores; the benches took 62 s.

The whole CI script on a clean clone, empty HOME, on 2 cores (`taskset -c 0,1 bash .ci/run`,
2026-12-19): 3 min 7 s at commit 16bf311, and 3 min 34 s at commit 22d86fa, which adds the
bench tests; pytest took 10 to 12 s of it, the virtual environment and its packages under
30 s, and the sign-off run the rest.

## Time step of the step benches

The step benches run `tran` with a largest step of 20 ns. Against 5 ns, the settling time
of `nmirror_step` at ss_hot moves from 3.4551 us to 3.4587 us (0.1 %; `signoff sim
signoff/butterfly_sky130.toml nmirror_step --corner ss_hot`, 2026-12-19, the deck's step
changed to 5 ns for that run only). That one ngspice run took 80 s with 5 ns, against 25 s
with 20 ns in the whole run above (from each run folder's deck and log times). 20 ns is
0.4 % of the 5 us limit.

## Model loading

signoff writes the kit's model cards into each run (the combined SKY130 library,
`.include` of its section files); the benches load no models. Not timed apart here.
