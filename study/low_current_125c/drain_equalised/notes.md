# Drain-equalised output

Each unit mirror keeps a plain diode at its input and holds the output device's drain (xo) at the
input's drain voltage with a cascode between xo and the output pin. A two-stage amplifier compares
xo with the input and drives the cascode's gate. Because the input and output devices then see the
same gate, source and drain voltages, the output copies the input current in any region, so the
leakage and DIBL of the short-finger units cancel instead of adding to the output.

The cells are written by `make_cells.py` into `cells.spice`, and `attempt.toml` declares the two
loops for `../harness/lc.py`. The figures of record are in `results.txt`, written by `record.py`
(see Results for why not by `lc.py` itself).

## Circuit

| port | lc_nmirror | lc_pmirror |
|---|---|---|
| in | signal input, current into the cell | signal input, current out of the cell |
| out | signal output, current into the cell | signal output, current out of the cell |
| ibias | bias input, 0.2 uA into the cell | bias input, 0.2 uA into the cell |
| VDD, VSS | supply | supply |

| device | lc_nmirror | lc_pmirror | role |
|---|---|---|---|
| MI, MO | one stack of 8 sg13_lv_nmos fingers in series, 20/0.13 um each | 6 sg13_lv_pmos fingers in parallel, 4/2 um each | input diode and output device |
| MC | sg13_lv_nmos 0.3/0.13 um, bulk VSS | sg13_lv_pmos 1/1 um, bulk on its source (xo) | cascode from out to xo |
| PA, PB | sg13_lv_pmos 1/4 um, one finger each | stacks of 16 sg13_lv_nmos fingers, 1/0.13 um | first-stage pair, PA on xo, PB on in |
| LA, LB | stacks of 10 sg13_lv_nmos fingers, 6/0.13 um | sg13_lv_pmos 4/2 um | first-stage mirror load |
| SA, SB | two stacks as LA in parallel | two devices as LA in parallel | second stage, common source |
| SL | sg13_lv_pmos 1/2 um, m=2 | sg13_lv_nmos 1/2 um, m=2 | second-stage current source |
| T | sg13_lv_pmos 1/2 um, m=2 | sg13_lv_nmos 1/2 um, m=2 | tail |
| BD, BN, BP | bias diode and copies, 1/2 um, m=2 | BD only | bias from the ibias pin |
| CM | cap_cmim 20 x 20 um (0.60 pF) | cap_cmim 20 x 20 um (0.60 pF) | Miller capacitor, first-stage output to the cascode gate |

Every finger of MI, MO, PA and PB is its own instance (m=1), so the kit draws its width and length
sigma once per finger. The second stage is two copies of the first-stage load, so that at balance it
runs at the load's current density and the first-stage output sits at the load diode's voltage.

The bias current of 0.2 uA is copied 1:1 into the tail and the second stage. A cell therefore draws
0.8 uA (lc_nmirror: ibias, the copy into the PMOS bias diode, tail and second stage) or 0.6 uA
(lc_pmirror: ibias, tail and second stage) from the supply.

## Design choices

- **Unit.** A stack of short fingers has about the cold voltage of a single short device of the
  same W/L, but far less DIBL and a larger area. At 2.41 uA, ss_cold, the 8-finger NMOS stack sits
  at 0.487 V and moves 0.010 %/mV of drain voltage, against 0.476 V and 0.165 %/mV for four
  parallel 2/0.13 um fingers (scratch runs of 2026-12-20). The weak DIBL lets the output tolerate
  an offset of tens of mV at the cold corners, so only the hot low end asks for precision: at
  10 nA, ff_hot, the NMOS unit sits at 26 mV and moves 2.8 %/mV, the PMOS unit at 30 mV and 2.1 %/mV.
- **Cascode.** The NMOS cascode's gate spans from about 0.1 V (10 nA, ff_hot, where the cascode must
  carry 10 nA with its gate near its source) to above VDD (1 uA, ss_cold, with its source at 0.46 V
  and the body effect). No width covers both ends. At 0.3/0.13 um the hot end holds and the gate
  clips at VDD from about 600 nA at ss_cold, where the stack's weak DIBL keeps the error at -0.46 %.
  The PMOS cascode has its body on its source, so it has no body effect and its gate range fits.
- **Two stages.** With one stage (a five-transistor or a current-mirror amplifier), the output sits
  within 4 U_T of a rail at 10 nA, ff_hot, the output device runs in triode and the offset grows to
  several mV (iterations 1 and 2). The second stage takes that swing and the first stage stays
  balanced.
- **Pair type.** The NMOS mirror's amplifier has a PMOS pair, whose input range runs from 26 mV to
  0.49 V. The PMOS mirror's amplifier has an NMOS pair whose inputs sit 30 mV below VDD at ff_hot,
  so the pair's VGS must exceed the load's VSG by about 4 U_T. Stacked minimum-length fingers give
  the pair a high VGS (short-channel threshold and body effect) with a low leakage, and the wide
  PMOS load a low VSG.
- **No nulling resistor.** A 0.15/8 um NMOS in series with the Miller capacitor, gate at VDD, leaked
  3.6 nA of gate current into the first-stage output at ff_hot and made a 1.8 mV offset, so the
  capacitor is connected directly. Its right-half-plane zero sits at gm2/Cc.

## Loop compensation

The loop runs from the cascode's gate through the cascode (a source follower for the NMOS cell,
gain about 1/n), xo, the amplifier's inverting input, and back to the gate. The Miller capacitor
sets the amplifier's unity-gain frequency at gm1/(2 pi Cc). With 0.1 uA in each pair device at tt,
gm1 = 0.1 uA/(1.3 x 25.7 mV) = 3.0 uS and the amplifier crosses at 0.79 MHz, the loop at about
0.6 MHz. The second pole is xo, at (gm of the cascode)/C(xo), which is lowest at 10 nA.

The loop variants (lc_nmirror_cascode, lc_pmirror_cascode) open the loop between the amplifier's
output (lb) and the cascode's gate (lf). Note that lc.py's loop bench writes lf and lb right after in
and out on the instance line, while the variants' ports end with them (in out ibias VDD VSS lf lb,
as the folder contract asks), so its loop figures would tie the cell's ibias, VDD and VSS to the
wrong nodes. `record.py` writes the instance in the port order.

The loop-gain runs (results.txt, 2026-12-20) cross at 0.15 to 0.74 MHz with phase margins of 46 to
72 degrees, close to the estimate. The lowest margins are the PMOS cell's at 10 nA (46.0 degrees at
ss_hot, 48.2 at tt), where the xo pole is lowest. At ss_cold the NMOS cell's amplifier sits at VDD
from about 600 nA on, and the PMOS cell's at VSS at 2.41 uA, so those loops have no gain and print a
DC loop gain near zero. The output then runs as a plain cascode, which the stacked and long units
tolerate (-0.46 % at 1 uA). At 10 nA, ff_hot, the NMOS loop's DC gain is only 129, because its
second stage runs in triode with the cascode's gate about 0.1 V above VSS.

## Results

`results.txt` (2026-12-20, ngspice-45) was written by `record.py`, which builds the benches with the
harness's own `Deck` class and reads them with the harness's own measures, but splits them into one
deck per kind of figure. The harness's single deck per corner did not finish on these cells in the
time we had. Its first DC point fell through gmin and source stepping onto ngspice's transient
operating point, which had not settled (tt: N +74.7 %, P -41.1 % at 10 nA, against -0.012 % and
-0.036 % from a settled solve), and the ss_hot Monte Carlo deck stalled in gmin stepping for more
than 15 minutes in two runs. `record.py` solves every current twice, and where the solves differ
the head of `results.txt` lists the point.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| error at 1 uA, N / P (%) | -0.001 / -0.002 | -0.464 / -0.001 | -0.001 / -0.001 | -0.002 / -0.003 | -0.004 / -0.005 | -1 .. +1 |
| range error, N (%) | -0.012 | -0.464 (1 uA) | -0.001 | -0.035 | +0.411 (10 nA) | -1 .. +1 |
| range error, P (%) | -0.036 | -0.011 | -0.003 | -0.095 | +0.243 (10 nA) | -1 .. +1 |
| input at 10 nA, N / P (V) | 0.188 / 1.011 | 0.337 / 0.771 | 0.135 / 0.974 | 0.208 / 1.106 | 0.026 / 1.290 | |
| input at 2.41 uA, N / P (V) | 0.389 / 0.817 | 0.487 / 0.619 | 0.373 / 0.717 | 0.380 / 0.953 | 0.255 / 1.056 | |
| knee at 2.41 uA, N / P (V) | 0.343 / 0.309 | 0.356 / 0.393 | 0.348 / 0.302 | not run | not run | |
| m_np / m_pn (V) | +0.375 / +0.402 | **+0.162 / +0.100** | +0.269 / +0.305 | not run | not run | >= 0 at ss_cold |
| 10 -> 100 nA, N / P (us) | 1.47 / 1.38 | 1.23 / 1.23 | 1.94 / 2.08 | 1.23 / 1.17 | 2.40 / 2.03 | <= 5 |
| band exits, steps to and from 1 uA | 1 | 1 to 2 | 1 | 1 | 1 | 0 |
| loop phase margin, worst (deg) | 48.2 (P, 10 nA) | 53.0 (P, 10 nA), no loop N 1 uA and 2.41 uA, P 2.41 uA | 46.0 (P, 10 nA) | 51.4 (P, 10 nA) | 55.3 (P, 100 nA) | >= 45 |
| start-up, 10 nA N / P (us) | 15.1 / 14.1 | 25.1 / 23.5 | 11.8 / 9.9 | 15.5 / 15.2 | 4.5 / 4.7 | < 40 |
| start-up, 1 uA N / P (us) | 1.75 / 1.35 | 2.47 / 1.97 | 1.79 / 1.62 | 1.38 / 0.91 | 0.45 / 0.61 | < 40 |
| Monte Carlo sigma/mean, N / P (%) | 4.50 / 1.42 | 6.12 / 1.83 | no convergence | 4.94 / 1.83 | 3.71 / 1.23 | 12:17 within 1.4 % |

The steps to and from 1 uA settle in 0.4 to 2.3 us, but each of them overshoots by 1 to 8 % of the
step and leaves the 1 % band once or twice after first entering it, which fails the second review's
"never ringing out of the band" row at every corner. The 10 -> 100 nA step overshoots by 10 to 33 %.
At tt the output first dips (8.2 nA at 1.3 us, against 10 nA before the step) and then overshoots
to 121 nA at 2 us, so the amplifiers of the driver and the DUT lag behind their diodes and slew
(0.2 uA of tail into 0.6 pF). A scratch run at tt with the Miller capacitors doubled (1.18 pF)
lowered the overshoot of the 1 uA steps to 1.3 to 1.9 % but left one band exit each, and left the
10 -> 100 nA overshoot at 25 %, so more damping alone does not cure it.

Start-up takes up to 25.1 us at 10 nA, ss_cold, where the output stays near zero for about 20 us
while the 0.6 pF capacitors charge from the bias. At ss_hot and ff_hot the start decks' own
operating points landed on ngspice's unsettled transient operating point, so the start-up target
there is the DC record's output at the same input (listed in the head of results.txt).

## Cost

| cell | gate area (um2) | MOS count | MIM area (um2) | bias |
|---|---|---|---|---|
| lc_nmirror | 100.84 | 69 | 400 (0.60 pF) | 0.2 uA into ibias, 0.8 uA from the supply |
| lc_pmirror | 145.16 | 55 | 400 (0.60 pF) | 0.2 uA into ibias, 0.6 uA from the supply |

For comparison, the drawn self-cascode units are 68.2 and 27.6 um2 of gate, 121 and 41 MOS, no
capacitor (drawn/results.txt).

## Iterations

Scratch runs under `scratch/` (not kept), all five corners, DC with the harness's drive and load
unless noted. Errors are the worst of the 13 currents.

| # | change | effect | worst point |
|---|---|---|---|
| 1 | NMOS cascodes 4/0.5 um on both cells, five-transistor amplifiers (PMOS pair for N, NMOS pair for P), 2/0.13 x 4 and 5/1 x 4 units | offsets of 1 to 100 mV; the NMOS cascode leaks more than 10 nA at ff_hot with its gate at 0 V; the amplifier's output cannot reach the P cascode's gate | N +66.5 %, P +41.3 % at 10 nA, ff_hot; N -1.8 % at 1 uA, ss_cold |
| 2 | current-mirror amplifiers (rail-to-rail output), PMOS cascode with its body on xo for P, N cascode 1/0.13 | P within 0.1 % at tt and cold; at ff_hot the NMOS pair of P runs at VDS = 13 mV, and the N amplifier clips at ss_cold | N +38.6 %, P +49.9 % at 10 nA, ff_hot; N -2.2 % at 1 uA, ss_cold |
| 3 | two-stage Miller amplifiers, second stage matched to the load, nulling resistor (NMOS 0.15/8 um) | tt and cold within 0.3 %; hot offsets of 2 to 7 mV | N +7.8 %, P +21.5 % at 10 nA, ff_hot |
| 4 | loads as stacks of short fingers (6 x 1.5/0.13 um), P pair 0.3/0.13 x 3 in series | first-stage gain up; a 1.8 mV offset stays at every current at ff_hot | N -2.4 % at 15 nA, ff_hot |
| 5 | nulling resistor removed (its gate current, 3.6 nA, was the offset), N cascode 0.5/0.13, P cascode 2/1 | DC within 0.1 % except the hot low end; first harness run (stopped after the Monte Carlo decks): ratio sigma N 15.6 % (tt) to 21.4 % (ss_cold), P 2.9 % to 5.0 % | N +2.7 %, P +1.35 % at 10 nA, ff_hot |
| 6 | N unit one stack of 8 x 20/0.13 um (20.8 um2), P unit 6 x 4/2 um (48 um2), N pair 1/4, N load 10 x 6/0.13, P pair 16 x 1/0.13, P load 4/2, cascodes 0.3/0.13 and 1/1 | DC within 0.5 % at every corner; ratio sigma N 4.5 % (tt) to 6.1 % (ss_cold), P 1.2 % to 1.8 % (harness Monte Carlo decks of the second run) | N +0.41 %, P +0.24 % at 10 nA, ff_hot; N -0.46 % at 1 uA, ss_cold |
| 7 | N unit with 12 and with 16 fingers in the stack (31 and 42 um2) | higher input voltage at the hot end, but the DC sweep lands on unconverged points (N +3.8 % and P -3.7 % together at 147 nA, ff_hot; N +58 % at 10 nA with 16 fingers) where a single operating point at the same current gives +0.1 %; not taken | |

## Verdict

The attempt holds on the schematic, at every corner run, the gain and range rows (worst -0.46 % at
1 uA, ss_cold, and +0.41 % at 10 nA, ff_hot, against +65.4 % for today's NMOS cell), the headroom
margins at ss_cold (+0.162 V and +0.100 V), the 10 -> 100 nA settling, the loop margins where the loop
is active, and start-up. It misses two rows:

- **Band exits.** Every step to and from 1 uA leaves the 1 % band once or twice after first entering
  it (overshoot 1 to 8 % of the step), so the row "never ringing out of the band" fails at every
  corner. The 10 -> 100 nA step settles within 2.4 us but overshoots by 10 to 33 %.
- **Monte Carlo.** The NMOS unit's ratio sigma is 4.5 % (tt) to 6.1 % (ss_cold). Scaled to a 12:17
  of the same unit, sigma x sqrt((1/12 + 1/17)/2), that is 1.20 % at tt and 1.63 % at ss_cold, over
  the 1.4 % budget. A larger NMOS unit lowers its voltage at 10 nA, ff_hot, where the equalised drains
  must already agree within 0.35 mV (2.8 %/mV); the deeper stacks we tried for it (iteration 7) did not
  converge reliably in ngspice. The ss_hot Monte Carlo deck did not converge at all.

Two weaknesses remain where the rows hold. The NMOS loop runs with its second stage in triode at
10 nA, ff_hot (DC loop gain 129), and at ss_cold above about 600 nA the NMOS cascode's gate is at
VDD, so the drains are not equalised there and only the low DIBL of the stacked unit keeps the error
at -0.46 %. None of this has been extracted.

Record for signoff's out_of_reach: "drain-equalised output (study/low_current_125c/drain_equalised,
2026-12-20): NMOS +0.41 % ff_hot, PMOS +0.24 % ff_hot, range and headroom held (m_np +0.162 V, m_pn
+0.100 V at ss_cold), misses the band-exit row (1 to 2 exits on every step to and from 1 uA) and the
Monte Carlo budget (NMOS ratio sigma 6.1 % at ss_cold, 1.63 % scaled to 12:17)".
