## The 12:17 at 0.59 nA a unit

We built the twiddle's PMOS 12:17 mirror from the PMOS cell of the regulated input (lc_pmirror,
study/low_current_125c/regulated_input/cells.spice) and ran it on SG13G2 and, redrawn in SKY130
devices, on the SKY130 schematic with drawn junctions. At 10 nA into 17 units a unit carries 0.59
nA, four times less per finger than the unit mirror carries at 10 nA.

The cell keeps the topology of the unit mirror. The input side has 17 units, each one signal
finger (MI) with its own replica cascode (MCI, gate and drain on the input pin). Each of the four
branches has 12 units of one MO finger and one MCO cascode, and its own pin (o1 to o4). One
amplifier holds the shared input drain xi at the cell's reference and drives the gate node g of
all 65 signal fingers. The amplifier, its bias from ibias, the reference and the two MIM
capacitors are copied from lc_pmirror unchanged on SG13G2.

A unit is one finger of the unit mirror, not its whole input side (four fingers). With four
fingers a unit, 17 units conduct more than 10 nA at ff_hot even with g at the amplifier's highest
output, so the loop loses xi (+161 % at 10 nA, ff_hot; scouting run of 2026-12-20).

### Devices

| kit | MI, MO (one finger a unit) | MCI, MCO | amplifier pair / load / tail | MIM in to g, in to VDD |
|---|---|---|---|---|
| SG13G2 | sg13_lv_pmos 1.5/4 um | sg13_lv_pmos 1/0.5 um | as lc_pmirror (0.5/2, 0.5/2, 4 x ibias) | cap_cmim 32x32, 7x7 um |
| SKY130 | pfet_01v8 6/3 um | pfet_01v8 1.5/0.5 um | nfet 0.42/8, pfet 8/0.5, 4 x ibias | cap_mim_m3_1 30x30, 7x7 um |

Every signal device is its own instance (m=1), so the kits draw mismatch per finger. On SKY130
every finger carries the ad, as, pd and ps of an inner finger of a drawn row (0.84 um2 and 6.28 um
for the 6 um units), as sutmirrorlib.netlist gives them.

SKY130 needed two changes against a plain copy of the SG13G2 cell:
- The pair is narrow and long (0.42/8 um) and the load wide and short (8/0.5 um). With a 0.5/4
  pair and a 2/1 load the pair fell into triode at -40 C, because the pfet_01v8 load's VSG takes
  most of the supply, and the loop latched with xi at VDD (+1.49 % at 10 nA, ss_cold, and +4.26 %
  at ff_cold; scouting run of 2026-12-20).
- The cascodes are 1.5/0.5 um instead of the unit mirror's 6/0.75 um top device, because 65
  cascode gates sit on the input node. This shortened the 10 -> 100 nA settling at tt from 23.7 to
  16.8 us, though the phase margin at 10 nA fell from 27 to 20 deg.

### Benches

The benches follow study/low_current_125c/harness. On SG13G2 the driver is the attempt's
lc_nmirror fed by an ideal 10 nA to 1 uA reference, each branch goes into its own lc_nmirror input
whose output is parked at VDD/2, and every ibias pin is fed by a copy of the drawn unit_pmirror_c
from an ideal 0.1 uA reference. On SKY130 no lc_nmirror exists, so the driver and the four loads are
the library's drawn unit_nmirror, and ibias comes from a drawn unit_pmirror copy.

- Weight: w(I)/0.70711 - 1 at 13 currents 10 nA x 10^(k/6), every branch.
- Settling: the harness's steps (10 -> 100 nA, 100 nA -> 1 uA, 900 nA -> 1 uA, 1 uA -> 100 nA)
  into the driver's reference, 1 % of each branch's own step, the slowest branch.
- Monte Carlo: 40 benches at 100 nA, mos_*_mismatch (SG13G2) or tt_mm / ss_mm / ff_mm (SKY130),
  ratio of branch 1. The harness puts all 40 benches in one deck with `.option seed=1`. For the
  twiddle that deck took 8 min at tt, and at ss_cold it was still in gmin stepping after 15 min, so
  each bench runs in its own deck with `.option seed=N`, N = 1 to 40 (mcsplit).
- Loop gain of the input amplifier, opened between xi and the sense gate as in the attempt.

### Results

The figures below are from results.txt (SG13G2) and results_sky130.txt (SKY130), runs of
2026-12-20 with ngspice-45, cells of regulated_input at commit dc89bc0. Weight errors are in %,
settling in us, and the 1 uA column is the slowest of the three steps to and from 1 uA. The four
branches agree to the printed digit at every corner, so one value stands for all four. A single
deck of 40 benches with `.option seed=1` gave 0.980 % at tt for SG13G2, in a run stopped before
the other corners.

SG13G2:

| corner | weight at 10 nA | worst weight (at) | 10 -> 100 nA | 1 uA steps | MC sigma/mean |
|---|---|---|---|---|---|
| tt | -0.117 | -0.172 (147 nA) | 5.37 | 3.73 | 1.096 |
| ss_cold | -0.176 | -0.195 (1 uA) | 5.46 | 4.06 | 1.398 |
| ss_hot | +5.544 | +5.544 (10 nA) | 7.81 | 5.17 | 0.799 |
| ff_cold | -0.018 | -0.168 (215 nA) | 3.47 | 2.51 | 1.411 |
| ff_hot | +64.139 | +64.139 (10 nA) | 12.01 | 4.28 | 0.791 |

SKY130, schematic with drawn junctions:

| corner | weight at 10 nA | worst weight (at) | 10 -> 100 nA | 1 uA steps | MC sigma/mean |
|---|---|---|---|---|---|
| tt | -0.160 | -0.174 (1 uA) | 16.84 | 11.46 | 0.828 |
| ss_cold | -0.155 | -0.183 (1 uA) | 13.50 | 7.38 | 0.923 |
| ss_hot | -0.161 | -0.175 (1 uA) | 18.78 | 12.84 | not run |
| ff_cold | -0.144 | -0.174 (1 uA) | 13.54 | 7.48 | not run |
| ff_hot | -0.148 | -0.161 (1 uA) | 17.94 | 12.19 | not run |

On SKY130 the regulated 12:17 holds the weight row at every corner with only the ratio's own
-0.17 % left, against +0.326 % for the passive 12:17 at 10 nA, ff_hot. On SG13G2 it holds the
weight at tt and the cold corners and misses at both hot corners, by more than the passive twiddle
of the topology run (+5.607 % ss_hot, +8.549 % ff_hot).

### SG13G2 at the hot corners

At 10 nA a finger must carry 0.59 nA, and the amplifier cannot lift g far enough toward VDD for
that. At ss_hot g stops at 0.956 V (VSG 124 mV) with the load device MA4 at the edge of triode,
and at ff_hot g stops at 1.267 V (VSG 53 mV). Here 17 fingers conduct more than 10 nA, xi rises to
1.293 V against a reference of 1.099 V, the input goes into triode and the loop gain at 10 nA
falls to 0.109 (operating points of the scouting decks, 2026-12-20). The unit mirror carries 2.5
nA a finger at 10 nA and does not reach this limit.

A weaker finger helps but is not enough: 0.5/12 um fingers of the same area give +4.878 % at
ss_hot and +16.763 % at ff_hot (scouting run, not committed). The cure must come from the
amplifier's output range near VDD or from a finger that leaks far less at 125 C.

### Compensation with 65 gates on g

The loop keeps 52 to 86 deg of phase margin from 10 nA to 2.41 uA at every corner except ff_hot at
10 nA, where the loop has no gain left (results.txt). The capacitor and the bias were therefore left
as in lc_pmirror. We tried the alternatives at tt (scouting runs, 2026-12-20):

| change | 10 -> 100 nA (us) | overshoot at 100 nA -> 1 uA (%) |
|---|---|---|
| none | 5.37 | 20.8 |
| in-g MIM x 2 | 7.63 | 14.1 |
| in-g MIM x 0.5 | 5.11 | 28.7 |
| ibias x 4 into every cell of the bench | 5.07 | 22.2 |
| twiddle's tail x 4 | 8.01 | 1.3, weight +2.96 % at 10 nA |
| cascodes 0.25/0.5 um | 5.38 | 18.6 |

The 10 -> 100 nA step is paced by the input side. In the run with 0.25/0.5 um cascodes the
driver's current into the twiddle was still 1.8 % short of its final value 4 us after the step,
which is why none of the changes inside the twiddle brought that step under 5 us. Note also that every step
leaves the 1 % band once more after entering it (one band exit), so the loop rings slightly.

On SKY130 the phase margin at 10 nA is only 20 to 29 deg at tt, the hot corners and ff_cold, and
the 10 -> 100 nA step rings for 13.5 to 18.8 us. A 45x45 um MIM from in to VDD raised the margin to
57 to 84 deg at every corner but slowed the step to 26 us at tt, because the signal current must
charge it. The SKY130 settling rows are not met by this cell.

### Pending rows

| row | SG13G2 | SKY130 |
|---|---|---|
| twiddle_weight_err (+-1.5 %) | missed at ss_hot (+5.544 %) and ff_hot (+64.139 %) | met, worst -0.183 % (ss_cold) |
| twiddle_mc_sigma (<= 2 %) | met, worst 1.411 % (ff_cold), just over the 1.4 % budget | met at tt (0.828 %) and ss_cold (0.923 %), not run at the other three corners |
| twiddle_settle (<= 5 us) | missed at 4 corners, 5.37 to 12.01 us, met at ff_cold (3.47 us) | missed, 13.50 to 18.78 us |
| twiddle_settle_1u (<= 5 us) | missed at ss_hot (5.17 us), met elsewhere | missed, 7.38 to 12.84 us |

### Running

`make` (PDK_ROOT set) writes results.txt from the regulated input's cells and results_sky130.txt,
each run taking about 20 min with two ngspice processes. A scouting run with --corners or --only
writes run/KIT/partial.txt instead. The runs of 2026-12-20 were split (weight, steps and loop gain
in one folder, Monte Carlo in another), and results.txt was then written with --collect from the
decks' outputs and logs. A log that shows an ngspice error, or a transient operating point outside
a Monte Carlo deck, fails the collect step.
