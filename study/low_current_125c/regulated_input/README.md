## Regulated input

Each unit mirror holds the drain of its input device at a low reference with a differential amplifier
that drives the mirror's gate. The output drain is held at the same voltage by a replica cascode:
the input current flows through a diode-connected cascode (MCI) into the regulated node xi, and the
output cascode (MCO) has its gate on the input pin and carries the output current. When the two
currents match, the two cascodes have the same VGS, so xo = xi and the two signal devices (MI, MO)
copy each other at equal gate and drain voltages in any region. The amplifier's tail, the reference
and every bias current come from the ibias pin through the cell's own mirrors, and no bias flows
through MI or MO.

The reference is the source of a follower (R3, 64 units) whose gate sits on a diode of one unit
(R2), both at the same current, so it is close to PTAT: 0.17 V at tt, 0.13 V at ss_cold, 0.22 V at
ff_hot. A reference that scales with U_T keeps MI at the same number of U_T of drain voltage at
every temperature. The NMOS cell senses xi with a PMOS pair, the PMOS cell with an NMOS pair.

### Ports

| port | NMOS cell (lc_nmirror) | PMOS cell (lc_pmirror) |
|---|---|---|
| in | input, current into the cell | input, current out of the cell |
| out | output, sinks the copy | output, sources the copy |
| ibias | sinks 0.1 uA (attempt.toml) | sinks 0.1 uA |
| VDD, VSS | supply | supply |

The loop variants (lc_nmirror_input, lc_pmirror_input) open the loop between xi (lb) and the sense
gate of the pair (lf), so only the pair's gate capacitance is lost from xi.

### Devices

| device | NMOS cell | PMOS cell | role |
|---|---|---|---|
| MI, MO | sg13_lv_nmos 8/0.13 um, 16 fingers in series | sg13_lv_pmos 1.5/4 um, 4 fingers in parallel | signal pair, one instance per finger |
| MCI, MCO | sg13_lv_nmos 2/0.13 um, 4 in series | sg13_lv_pmos 1/0.5 um, 1 | replica cascodes, gates on in |
| A1, A2 | sg13_lv_pmos 0.5/2 um | sg13_lv_nmos 0.5/2 um | pair, A1 senses xi, A2 the reference |
| A3, A4 | sg13_lv_nmos 0.5/2 um | sg13_lv_pmos 0.5/2 um | pair load, A4 drives g |
| B1 to B4 | 1/2 um, tail B4 m=4 (0.4 uA) | 1/2 um, tail B4 m=4 | bias mirrors from ibias |
| R1 to R4 | R2 0.5/4 um, R3 0.5/4 um m=64, R1, R4 1/2 um | same, complementary | reference |
| CC | cap_cmim 32 x 32 um, in to g | same | compensation |
| CN | cap_cmim 34 x 34 um, in to VSS | cap_cmim 7 x 7 um, in to VDD | compensation |

cells.spice is written by write_cells.py, which also takes the sizes of the iterations below as
arguments (for example `python3 write_cells.py cells.spice sense "cin_n=(10,10)"`).

### Loop and compensation

The loop runs from xi through the pair to g, through MI back to xi. The pair has a fixed
transconductance, while MI's transconductance follows the signal current over a range of 240, and
the 16-finger NMOS stack has its own transconductance lag (-45 degrees at 0.5 MHz at 10 nA, tt).
A capacitor at g alone gives two integrators at high current (at most 48 degrees at tt), and a
Miller capacitor from g to xi puts a right-half-plane zero at gm(MI)/C, which is below the
crossover at 10 nA. The capacitor CC therefore goes from g to the input pin. At high current MCI
ties the input pin to xi and CC acts as a Miller capacitor around MI; at low current MCI is a large
resistance (about 3 MOhm at 10 nA) in series with it, which keeps the zero away. The price is a
non-inverting path g, CC, in, MCI, xi, which at 10 nA is a fraction CC/(CC + C_in) of the
inverting path through MI. CN on the input keeps that fraction small; without it the NMOS loop at
10 nA has a negative phase margin and a small kick at 10 nA drops the cell into a state with xi
below ground and g at the rail, from which it recovers only as the input current recharges CC.

CC was sized for the 1 uA steps: a Miller capacitor of 0.2 to 0.6 pF leaves 10 to 30 % overshoot,
because the input node stores charge while the amplifier slews and MI must remove it again after
the loop catches up, and MO copies MI. With 1.5 pF the overshoot falls to a few percent.

### Results

From results.txt (study/low_current_125c/harness/lc.py, run of 2026-12-20, ngspice-45), N for
lc_nmirror and P for lc_pmirror, each driven by and loaded with the complementary cell. Settling is
given as 1 % time in us / overshoot in % / band exits, loop gain as unity-gain frequency in MHz /
phase margin in degrees.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| error at 1 uA, % N | -0.033 | -0.109 | -0.128 | +0.033 | +0.039 |
| error at 1 uA, % P | -0.039 | -0.261 | -0.177 | +0.040 | +0.025 |
| range error, % N | +0.075 | -0.109 | -0.128 | +0.093 | +0.345 |
| range error, % P | -0.039 | -0.261 | +0.188 | +0.040 | +0.917 |
| range error at, nA N | 10.0 | 1000.0 | 1000.0 | 10.0 | 10.0 |
| range error at, nA P | 1000.0 | 1000.0 | 10.0 | 1000.0 | 10.0 |
| bias current, uA N | 1.071 | 0.929 | 1.044 | 1.141 | 1.292 |
| bias current, uA P | 1.064 | 0.927 | 1.024 | 1.141 | 1.279 |
| input at 10 nA, V N | 0.4740 | 0.5679 | 0.4874 | 0.4501 | 0.3367 |
| input at 10 nA, V P | 0.7701 | 0.5875 | 0.6801 | 0.8953 | 1.0467 |
| input at 2.41 uA, V N | 0.7076 | 0.7537 | 0.7575 | 0.6559 | 0.6560 |
| input at 2.41 uA, V P | 0.4484 | 0.2918 | 0.2628 | 0.6470 | 0.6229 |
| knee at 2.41 uA, V N | 0.2120 | 0.1787 | 0.2164 | 0.2025 | 0.2582 |
| knee at 2.41 uA, V P | 0.2961 | 0.2503 | 0.2956 | 0.2778 | 0.3445 |
| m_np = Vin_p - knee_n - 0.1, V | +0.136 | +0.013 | -0.054 | +0.344 | +0.265 |
| m_pn = VDD - Vin_n - knee_p - 0.1, V | +0.096 | -0.024 | -0.073 | +0.286 | +0.220 |
| 10nA -> 100nA N | 4.48/0.12/0 | 3.19/0.44/0 | 5.31/0.18/0 | 3.85/0.09/0 | 8.24/0.01/0 |
| 10nA -> 100nA P | 4.25/0.22/0 | 3.02/0.79/0 | 5.01/0.30/0 | 3.67/0.13/0 | 7.55/0.01/0 |
| 100nA -> 1uA N | 1.79/6.02/1 | 1.54/4.66/1 | 2.16/5.47/1 | 1.47/6.67/1 | 1.98/6.49/1 |
| 100nA -> 1uA P | 1.82/6.34/1 | 1.55/4.54/1 | 2.19/5.60/1 | 1.49/7.49/1 | 2.01/7.29/1 |
| 900nA -> 1uA N | 1.34/2.98/1 | 0.42/0.57/0 | 1.42/2.21/1 | 1.22/4.62/1 | 1.64/4.66/1 |
| 900nA -> 1uA P | 1.34/2.97/1 | 0.42/0.55/0 | 1.42/2.20/1 | 1.22/4.62/1 | 1.64/4.67/1 |
| 1uA -> 100nA N | 2.31/1.07/1 | 0.97/0.99/0 | 1.36/0.97/0 | 1.88/1.11/1 | 1.37/0.76/0 |
| 1uA -> 100nA P | 1.10/0.78/0 | 0.97/0.98/0 | 1.37/0.80/0 | 0.89/0.59/0 | 1.45/0.33/0 |
| input 10nA N | no start | no start | no start | no start | no start |
| input 10nA P | no start | no start | no start | no start | no start |
| input 1uA N | 3.10 | 3.23 | 4.02 | 2.19 | 2.72 |
| input 1uA P | 4.07 | 4.52 | 5.37 | 2.60 | 3.29 |
| input amplifier N 10nA | 0.2189/50.3 | 0.2388/58.4 | 0.1677/55.2 | 0.2717/47.6 | 0.01326/116.7 |
| input amplifier N 100nA | 0.237/79.6 | 0.2648/80.0 | 0.1897/79.7 | 0.2859/79.4 | 0.2049/80.1 |
| input amplifier N 1uA | 0.291/86.1 | 0.3122/86.4 | 0.2343/86.4 | 0.3503/85.7 | 0.2704/85.5 |
| input amplifier N 2.41uA | 0.295/87.8 | 0.3127/88.0 | 0.2374/88.1 | 0.3536/87.6 | 0.2771/87.5 |
| input amplifier P 10nA | 0.1372/83.6 | 0.1106/83.4 | 0.05818/84.6 | 0.2922/83.4 | 0.01163/91.1 |
| input amplifier P 100nA | 0.2059/82.1 | 0.156/84.1 | 0.1378/83.2 | 0.3626/78.5 | 0.2083/81.6 |
| input amplifier P 1uA | 0.2354/86.7 | 0.1984/88.5 | 0.1653/87.4 | 0.3892/84.9 | 0.2671/85.3 |
| input amplifier P 2.41uA | 0.3181/88.7 | 0.3688/89.1 | 0.2291/89.6 | 0.4297/87.9 | 0.2846/87.5 |
| mean N | 0.41226 | 1.00383 | 1.00113 | 1.00366 | 1.00210 |
| mean P | 0.02896 | 0.99675 | 0.99829 | 0.99767 | 0.99895 |
| sigma/mean, % N | 1.580 | 5.236 | 3.782 | 4.472 | 3.196 |
| sigma/mean, % P | 0.936 | 2.021 | 1.262 | 2.008 | 1.273 |

Notes on the table:
- The Monte Carlo deck at tt did not converge by gmin or source stepping (a singular matrix at an
  internal node of a signal stack) and ngspice's transient fallback settled in a false state, so the
  tt means of 0.41 (N) and 0.03 (P) are not a mismatch figure. The other corners give the unit ratio
  sigma: N 3.2 to 5.2 %, P 1.3 to 2.0 %. A 12:17 of the NMOS unit at ss_cold gives
  5.24 % / sqrt(2) x sqrt(1/12 + 1/17) = 1.39 %, on the 1.4 % budget with no margin; the PMOS unit
  gives 0.54 %.
- Every loop has at least 47.6 degrees (N, 10 nA, ff_cold). The harness's 1 GH inductor is open
  enough here (loop gain 28 to 5400 at 1 Hz). The tt loops rerun with 1e15 H in a scratch deck give
  the same crossovers and margins to the printed digits.
- The drain difference xo - xi, from a scratch DC deck over the same 13 currents (its range errors
  repeat the table's), is at most +8.6 mV for N (10 nA, ff_hot, the DIBL of MCO with its drain at the
  load's input) and -5.9 mV at 1 uA, ss_hot; for P it is at most 5.0 mV (1 uA, ss_hot) and 2.2 mV at
  10 nA, ff_hot. At 10 nA, ff_hot the PMOS amplifier no longer holds xi at the reference (0.150 V
  against 0.221 V) because MI leaks; the +0.92 % there comes from the drain leakage of MCO
  (iteration 7) and the 2.2 mV difference at that low drain voltage.

### Cost

| | NMOS cell | PMOS cell |
|---|---|---|
| gate area | 187.4 um2 | 201.0 um2 |
| MOS count (sum of m) | 118 | 88 |
| capacitor area (cap_cmim) | 2180 um2 (3.2 pF) | 1073 um2 (1.6 pF) |
| bias | 0.1 uA into ibias, 0.93 to 1.29 uA in all (results.txt) | 0.93 to 1.28 uA |

### Iterations

All figures from scratch decks of 2026-12-20 (study/low_current_125c/regulated_input/scratch/, not
kept) unless a results.txt is named.

| # | change | what moved | where it failed |
|---|---|---|---|
| 1 | first cut: NMOS MI, MO 16 x 8/0.13 um in series, PMOS 4 x 2/1.5 um in parallel, cascodes 4 x 2/0.13 um and 4/2 um, pair 1/2 um on a 0.2 uA tail, no capacitor | range error NMOS +0.28 %, PMOS +3.3 % (10 nA, ff_hot); phase margin 8 to 34 degrees at tt and ff_hot | PMOS at ff_hot, 10 nA: MI leaks, amplifier at its rail; every loop |
| 2 | 2 pF from g to the rail | phase margin -36 to 48 degrees (tt) | two integrators at 1 and 2.41 uA |
| 3 | 0.2 pF from g to xi | 70 and 78 degrees at 1 and 2.41 uA (tt) | right-half-plane zero, phase past -180 degrees at 10 nA |
| 4 | 0.3 to 0.6 pF from g to the input, 0.3 to 0.6 pF from the input to the rail | PMOS 55 to 89 degrees; NMOS 22 degrees at 10 nA (tt) | NMOS at 10 nA: non-inverting path through the input, stack lag |
| 5 | pair 0.3/4 um (strong inversion), NMOS stack 10 x 12/0.13 um, 0.86 pF input capacitor | 53 to 82 degrees at every current at tt, ss_cold and ff_hot | 100 nA to 1 uA: 30 % overshoot, one band exit (tt) |
| 6 | CC swept from 6 to 36 um a side, CN from 12 to 34 um, tail 0.2 and 0.4 uA | CC 36 um: no overshoot and settling within 3.6 us at tt, ss_cold, ff_cold | ff_hot: the 10 x 12/0.13 um stack leaks past 10 nA, amplifier at its rail, +6 % at 10 nA, 10 to 100 nA in 9.9 us |
| 7 | NMOS back to 16 x 8/0.13 um; PMOS 4 x 1.5/4 um; PMOS cascode 1/0.5 um (the 4/2 um drain leaked 0.46 nA/V at ff_hot, +2.2 % at 10 nA); pair 0.5/2 um for gain at ff_hot; CC 32 um, CN 10 um | harness run of 2026-12-20 (results.txt of commit df860e9): range error +0.92 % worst, 10 to 100 nA within 4.6 us | NMOS loop at 10 nA -41 to -60 degrees at four corners, a 1 nA kick at 10 nA drops the cell; start-up at 10 nA; 2 to 12 % overshoot on the 1 uA steps; m_pn -0.024 V; Monte Carlo at tt converged into a false state |
| 8 | CN 34 um on the NMOS cell | NMOS loop 50 degrees at 10 nA (tt), the kick at 10 nA recovers | see the results |

### Verdict

The regulated input holds the DC rows at every corner (range error +0.92 % worst, PMOS at 10 nA,
ff_hot), the loop margins and the ss_cold margin m_np, but it does not hold every unit row:
- start-up at 10 nA fails at every corner. Power-up leaves g at the rail, CC kicks xi below ground
  (-0.15 V at tt in iteration 7) and the 10 nA input must recharge CC and CN, 3.2 pF by about
  0.5 V, which takes well over the 40 us window;
- 10 to 100 nA settles in 8.2 us (N) and 7.6 us (P) at ff_hot and 5.3 us at ss_hot. The 1.7 pF of CN
  that the NMOS loop needs at 10 nA is charged by the input current;
- the 1 uA steps overshoot by up to 7.5 % and leave the band once in 20 of the 30 cases. A larger
  CC with a strong-inversion pair removed the overshoot in iteration 6, but with less gain at
  ff_hot and slower settling from 10 nA there;
- m_pn at ss_cold is -0.024 V: the NMOS input sits at 0.754 V (reference 0.13 V plus the cascode
  diode of 4 x 2/0.13 um at 2.41 uA) and the PMOS knee is 0.250 V;
- the cell draws about 1 uA of bias, above the few hundred nA intended.

The conflict is the one of the passive mirror moved into the loop. The signal device must be large
for the Monte Carlo row and leak little at ff_hot, so its transconductance at 10 nA is slow and
small, and the capacitance that damps the loop at 1 uA must be charged by the 10 nA input at
start-up and during the low step.

Record for signoff's out_of_reach:

regulated input (study/low_current_125c/regulated_input, 2026-12-20): NMOS +0.35 % ff_hot, PMOS
+0.92 % ff_hot, misses start-up at 10 nA (no start in 40 us, every corner), settling 10 -> 100 nA at
ff_hot (8.2 us), band exits on the 1 uA steps (overshoot up to 7.5 %), m_pn at ss_cold (-0.024 V)
