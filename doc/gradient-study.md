# Gradient study of the unit NMOS mirror

We put a linear threshold gradient on the unit NMOS mirror (unit_nmirror) of both kits and read its
gain error. Every drawn finger gets its own threshold shift, the gradient times the distance of the
finger's gate centre from the centre of the array. The cell is simulated in one row as drawn today,
common centroid (ABBA), and with its segments side by side (AABB), and in two rows as the generator's
own common centroid (AB below BA, written AB/BA) and with one group in each row (AA/BB). The
gradient's share of the gain error is the error with the gradient minus the error without it.

At 0.1 mV/um along the row, AABB loses 11 to 17 % of its output current at 100 nA on SKY130 and 16 to
26 % on SG13G2. ABBA loses 0.3 to 1.4 %, which is the second-order remainder of the finger spread and
drops a hundredfold when the gradient drops tenfold. A centroid offset of half a segment pitch costs
about a quarter of the AABB figure: 3.8 % (SKY130) and 5.7 % (SG13G2) at 100 nA and tt. These
figures are the reason why the layout check holds a centroid offset to 1 % of a unit pitch, not
half a pitch (section 6).

In two rows, AA/BB loses 0.80 to 1.18 % at 100 nA along y on SKY130 and 0.52 to 0.86 % on SG13G2,
its groups being one row pitch apart (5.08 um and 4.09 um). A um of offset costs the same along y
as along x. AB/BA shows no share along y above 0.0001 %, and along x its share stays below 0.023 %.

All figures come from the gradient run of section 7.

## 1. Design

- **Arrangements.** Each group has two segments. Rows are written from the bottom, separated by a
  slash.

| arrangement | rows | placement |
|---|---|---|
| ABBA | 1 | common centroid, the generator's arrangement for the library's cell |
| AABB | 1 | groups side by side along x |
| AB/BA | 2 | common centroid, the generator's own two-row arrangement |
| AA/BB | 2 | one group in each row, side by side along y |

- **Gradient.** The threshold of a finger at (x, y) rises by gx (x - xc) + gy (y - yc), with gx and gy
  in mV/um and (xc, yc) the centre of the array, the midpoint between the outermost finger centres.
  The study applies 0.1 mV/um along x, then along y, at every corner, and 0.01 mV/um at tt to show
  how the share scales.
- **Positions.** A finger sits at the centre of its drawn gate. The positions come from the placement
  record of the library's array primitive (sutmirrorlib/primitives/array.py), which draws the cell,
  so the study moves with the drawing. Dummies are left out. With two rows the array adds a dummy
  row below and above and spaces the active rows evenly. Every segment keeps its finger counts.
- **Flattened cell.** The mirror is written as one instance per finger (m = 1) at the drawn w and l.
  On SKY130 each finger carries the junction areas and perimeters that the library's netlist gives per
  finger. SG13G2 leaves them to the model, as the library's netlist does.
- **Threshold shift.** Each finger's gate is fed through its own DC source from the cell's gate net,
  the finger's gate lying the shift below that net. A threshold rise of dV on an NMOS is the same as
  its gate lowered by dV. The model's delvto cannot be used on either kit (section 2). The deck is a
  study deck and no signed-off block, so the ideal source is allowed there.
- **Bench.** The bench is that of the NMOS gain testbench (benches/nmirror_dc.sp). The input is driven
  by the library's unit PMOS mirror from an ideal reference, the output feeds the next cell's PMOS diode
  (a second unit_pmirror, its output parked at VDD/2), and zero-volt sources measure the input and
  output currents. The gain error is Iout/Iin - 1. The operating points are at 95 nA, 100 nA, 105 nA
  and 1 uA, the two either side of 100 nA giving the input's slope for section 4.
- **Decks.** One deck per kit and corner holds every variant, each on its own bench, with the
  library's own netlist of the cell as a further bench. The run fails unless the flattened cell
  without gradient matches the library's netlist to 0.001 % in every arrangement, at both currents.

In one row every finger lies at the same y, so a gradient along y shifts no finger from the centre
and its share in ABBA and AABB is zero. In two rows the fingers of a row share the row's centre y.

| kit | segment | segment pitch (um) | row pitch, AB/BA (um) | row pitch, AA/BB (um) | AABB offset along x (um) | AA/BB offset along y (um) |
|---|---|---|---|---|---|---|
| SKY130 | 2 bottom fingers (1/15), 8 top (1/0.75) | 38.8 | 5.68 | 5.08 | 77.6 | 5.08 |
| SG13G2 | 2 bottom fingers (0.3/15), 28 top (0.3/0.9) | 66.6 | 4.70 | 4.09 | 133.2 | 4.09 |

The segment pitch is the distance between the first fingers of neighbouring segments in a row, the
same in both row counts. The bottom and top fingers of a segment are placed symmetrically about its
centre, so each group's centroid is the mean of its segment centres. ABBA and AB/BA have no offset
on either axis.

The row pitch is the centre distance of the two active rows. Above each row's diffusion and gate bars
runs one second-metal bus for each net of the row. An AB/BA row carries four (xi, in, xo, out) and
an AA/BB row three at most, so the AA/BB rows sit about 0.6 um closer. The layout check reads the
AB/BA pitch back from the drawn GDS and agrees with the placement record.

## 2. delvto on the kits' device subcircuits

Neither device subcircuit passes delvto on to its model. Both set it themselves on the model line,
and an instance parameter of that name is dropped without a warning.

| kit | device | what the subcircuit does | probe, 10 mV on one bottom finger at tt |
|---|---|---|---|
| SKY130 | sky130_fd_pr__nfet_01v8 | delvto = swx_vth x geometry factors, swx_vth from the kit's own threshold switches | 5.40091 nA with and without delvto; 4.30847 nA behind a 10 mV gate source |
| SG13G2 | sg13_lv_nmos | delvto=0 on the PSP instance (its mismatch section draws it from agauss); no delvto among the subcircuit's parameters | 54.4921 nA with and without delvto; 47.662 nA behind a 10 mV gate source |

The probe decks are part of the run, and a test fails when a kit release starts to pass delvto on.

## 3. Results

Gain error (%) without gradient, and the share (%) of a gradient of 0.1 mV/um along x.

| kit | corner | no gradient, 100 nA | no gradient, 1 uA | ABBA share, 100 nA | ABBA share, 1 uA | AABB share, 100 nA | AABB share, 1 uA |
|---|---|---|---|---|---|---|---|
| SKY130 | tt | +0.135 | +0.023 | -0.494 | -0.075 | -14.36 | -7.42 |
| SKY130 | ss_cold | -0.081 | -0.488 | -0.636 | -0.101 | -16.41 | -8.33 |
| SKY130 | ss_hot | +0.093 | -0.009 | -0.326 | -0.047 | -11.61 | -6.14 |
| SKY130 | ff_cold | +0.185 | +0.074 | -0.674 | -0.112 | -16.77 | -8.78 |
| SKY130 | ff_hot | +0.166 | +0.265 | -0.340 | -0.054 | -11.76 | -6.50 |
| SG13G2 | tt | +1.223 | +0.349 | -0.886 | -0.136 | -21.05 | -9.17 |
| SG13G2 | ss_cold | +1.900 | +0.092 | -1.360 | -0.246 | -24.86 | -10.91 |
| SG13G2 | ss_hot | +1.407 | +0.156 | -0.494 | -0.075 | -16.10 | -6.86 |
| SG13G2 | ff_cold | +1.223 | +0.458 | -1.342 | -0.213 | -25.56 | -11.34 |
| SG13G2 | ff_hot | +5.812 | +0.442 | -0.400 | -0.072 | -16.10 | -7.10 |

In one row the share along y is below 0.0001 % on every line. The errors without gradient are the
same for all four arrangements, because the netlists differ only in the order of the fingers.

At tt the smaller gradient shows the two orders apart:

| kit | arrangement | share at 0.01 mV/um, 100 nA / 1 uA | share at 0.1 mV/um, 100 nA / 1 uA | ratio at 100 nA |
|---|---|---|---|---|
| SKY130 | ABBA | -0.0050 / -0.0007 | -0.494 / -0.075 | 99 |
| SKY130 | AABB | -1.523 / -0.756 | -14.36 / -7.42 | 9.4 |
| SG13G2 | ABBA | -0.0089 / -0.0014 | -0.886 / -0.136 | 100 |
| SG13G2 | AABB | -2.262 / -0.939 | -21.05 / -9.17 | 9.3 |

The AABB share follows the gradient, and falls a little short of tenfold at 0.1 mV/um because the
current is exponential in the shift. The ABBA share follows the square of the gradient. Its input
group sits at the ends of the row and its output group in the middle, so the input fingers are
spread further. With the current convex in the threshold, the spread input conducts more at the same
gate voltage, and the output gives a little less. The share is negative for that reason in every
corner.

The share is larger at 100 nA than at 1 uA because gm/Id is larger, and it is larger on SG13G2 because
its segment is 1.7 times as long, which its lower gm/Id only partly offsets.

### Two rows

Share (%) of a gradient of 0.1 mV/um in the two-row arrangements. AB/BA and AA/BB give the same
figures along x, because each group holds the same columns in both.

| kit | corner | AA/BB along y, 100 nA | AA/BB along y, 1 uA | AB/BA along y, 100 nA | AB/BA along y, 1 uA | both along x, 100 nA | both along x, 1 uA |
|---|---|---|---|---|---|---|---|
| SKY130 | tt | -0.999 | -0.495 | +0.0000 | +0.0000 | +0.0002 | +0.0000 |
| SKY130 | ss_cold | -1.151 | -0.558 | +0.0000 | +0.0000 | -0.0001 | +0.0001 |
| SKY130 | ss_hot | -0.799 | -0.408 | +0.0000 | +0.0000 | +0.0001 | +0.0000 |
| SKY130 | ff_cold | -1.178 | -0.589 | +0.0000 | +0.0000 | +0.0003 | +0.0000 |
| SKY130 | ff_hot | -0.811 | -0.432 | +0.0000 | +0.0000 | +0.0001 | +0.0000 |
| SG13G2 | tt | -0.698 | -0.289 | +0.0000 | +0.0000 | +0.0023 | +0.0001 |
| SG13G2 | ss_cold | -0.836 | -0.346 | +0.0000 | +0.0000 | -0.0010 | -0.0001 |
| SG13G2 | ss_hot | -0.524 | -0.215 | +0.0000 | +0.0000 | +0.0024 | +0.0000 |
| SG13G2 | ff_cold | -0.863 | -0.360 | +0.0000 | +0.0000 | +0.0038 | +0.0004 |
| SG13G2 | ff_hot | -0.525 | -0.222 | +0.0001 | +0.0000 | +0.0224 | +0.0009 |

The AA/BB share along y follows the gradient. At tt and 0.01 mV/um it is -0.1003 % (SKY130) and
-0.0700 % (SG13G2) at 100 nA, a tenth of the 0.1 mV/um figure to within 0.5 %. Per um of offset it
is 0.197 %/um and 0.171 %/um at tt and 100 nA, the same as AABB along x at the smaller gradient
(0.196 %/um and 0.170 %/um).

Along x each group of a two-row arrangement has one segment in each column, so both groups see the
same spread of thresholds. What remains is second order (nothing at 0.01 mV/um and tt) and at most a tenth
of ABBA's. We take it to come from the groups' different drain voltages, which weight the same spread
differently, and did not trace it further. AB/BA along y is the same case turned, both groups having
one segment in each row.

## 4. Hand calculation

In weak inversion a threshold difference dVT between the output and input groups moves the gain by
about -dVT/(n U_T). For AABB at 0.1 mV/um, dVT = 0.1 mV/um x 2 x pitch. At 100 nA the devices are in
moderate inversion, so n is taken from the device itself, as the slope n U_T = dV(in)/d ln(Iin) of the
input between 95 nA and 105 nA without gradient. That gives n = 1.96 (SKY130) and 2.28 (SG13G2),
above the weak-inversion range of 1.3 to 1.5.

For AA/BB along y, dVT = 0.1 mV/um x the centre distance of the two active rows, read from the
placement record. The same n U_T is used for both, taken from ABBA.

| kit | arrangement, axis | offset (um) | dVT (mV) | n U_T (mV) | by hand, first order | by hand, exp(-dVT/(n U_T)) - 1 | simulated share |
|---|---|---|---|---|---|---|---|
| SKY130 | AABB, x | 77.6 | 7.76 | 50.67 | -15.3 % | -14.2 % | -14.36 % |
| SG13G2 | AABB, x | 133.2 | 13.32 | 58.85 | -22.6 % | -20.3 % | -21.05 % |
| SKY130 | AA/BB, y | 5.08 | 0.508 | 50.67 | -1.003 % | -0.998 % | -0.999 % |
| SG13G2 | AA/BB, y | 4.09 | 0.409 | 58.85 | -0.695 % | -0.693 % | -0.698 % |

The row offset is small, so the first-order and exponential figures agree, and the simulation lies
within 1 % of both. The test holds each simulated share to the first-order figure within 35 %,
which catches a factor of 2 and a swapped sign, and holds the AB/BA share along y under a tenth of
the AA/BB share. With n = 1.4 taken from the weak-inversion range, the hand figure would be -21.4 %
on SKY130, 49 % above the simulation.

## 5. Cost of an offset

### Along x

Half a segment pitch is 19.4 um on SKY130 and 33.3 um on SG13G2. At 0.1 mV/um that is a threshold
difference of 1.94 mV and 3.33 mV between the groups. Because the share is first order in the offset,
the cost is 2.5 times the AABB share at 0.01 mV/um, taken from the tt run.

| kit | half pitch (um) | dVT (mV) | by hand, 100 nA | simulated, 100 nA | simulated, 1 uA |
|---|---|---|---|---|---|
| SKY130 | 19.4 | 1.94 | -3.83 % | -3.81 % | -1.89 % |
| SG13G2 | 33.3 | 3.33 | -5.66 % | -5.66 % | -2.35 % |

### Along y

The cost per um of the AA/BB share at tt, applied to the AB/BA row pitch that the generator draws,
gives the cost of 1 % and of half a row pitch at 0.1 mV/um.

| kit | row pitch (um) | 1 % of it (um) | 1 %, 100 nA | 1 %, 1 uA | half of it, 100 nA | half of it, 1 uA |
|---|---|---|---|---|---|---|
| SKY130 | 5.68 | 0.057 | -0.011 % | -0.006 % | -0.56 % | -0.28 % |
| SG13G2 | 4.70 | 0.047 | -0.008 % | -0.003 % | -0.40 % | -0.17 % |

By hand, 1 % of the SKY130 row pitch is a threshold difference of 0.0057 mV at 0.1 mV/um, and
0.0057 mV / 50.67 mV gives the same 0.011 %.

## 6. Conclusion for the layout check

The gradient share is the gradient times the centroid offset times gm/Id, to first order. Half a
unit pitch holds the share to a quarter of what AABB shows, which is still 3.8 to 5.7 % at 0.1 mV/um
and 100 nA, and more than the 0.5 % allocation for the unit mirror's gain error at 1 uA (SKY130
topology study: unit mirror and 12:17 twiddle, section 1) on both kits. Half a pitch stays within
that allocation at 1 uA only below about 0.026 mV/um (SKY130) and 0.021 mV/um (SG13G2).

The layout check therefore holds every group to 1 % of a unit pitch, the architecture's figure
(section 4.2), added to the generator's least offset where the counts forbid an exact common
centroid. At 0.1 mV/um, 1 % of a pitch is 0.39 um on SKY130 and 0.67 um on SG13G2, which costs about
0.08 % and 0.11 % at 100 nA (a fiftieth of the half-pitch figures of section 5), below the second-order
remainder of ABBA itself.

- Where the counts allow a common centroid, the cell has one, and ABBA leaves 0.3 to 1.4 % at
  0.1 mV/um and 100 nA, which falls a hundredfold when the gradient falls tenfold. AB/BA leaves at
  most 0.023 % along x and 0.0001 % along y.
- A limit in pitches grows with the segment. The segments here are long (38.8 um and 66.6 um) because
  of the 15 um bottom devices. At 1 % the limit is under 1 um on both kits.

The y axis agrees. A um of offset costs the same along y as along x (section 3), and the row pitch
is 7 (SKY130) and 14 (SG13G2) times shorter than the segment pitch. A limit of 1 % of a row pitch
(0.057 um and 0.047 um) therefore costs about 0.01 % at 100 nA, and even half a row pitch would
stay within the 0.5 % allocation at 1 uA (0.28 % and 0.17 %). Along y the limit is tighter than the gradient needs.

We have no measured gradient for either process, so the study cannot say what the offset costs in
silicon. It gives the cost of each um of offset at 0.1 mV/um and 100 nA, along either axis, 0.20 %
on SKY130 and 0.17 % on SG13G2, and 0.10 % and 0.07 % at 1 uA.

## 7. What was run and what was not

- **Gradient run**, 2026-12-20 09:52 UTC, commit ade9d4d, ngspice-45, command
  `make -C study/gradient -B PY=$PWD/.venv/bin/python`. It builds both kits' cells with
  `python -m sutmirrorlib build`, writes and runs ten decks (two kits, five corners, each deck holding
  the four arrangements) and the two delvto probes, two ngspice processes at a time, and writes
  study/gradient/results.txt. Every figure in sections 1 to 6 is copied from that file or computed
  from it. The one-row figures match the earlier results files to the fourth decimal. The SKY130
  two-row figures moved from an earlier run of the same study (09:44 UTC, c3b6e5c) because the
  array now draws a tap line under its upper row, taller than the rail line it replaced (row pitch
  5.57 um before, 5.68 um now); the SG13G2 ones did not move.
- **Tests**, tests/test_gradient_study.py: finger counts and positions in all four arrangements, the
  segment pitch by hand, the two-row finger counts per group and row, the row centres, the AB/BA row
  pitch against the layout check's reading of the drawn GDS, the centroid offsets on both axes, the
  shift's sign and centre along x and y, the flattened cell against the library's netlist, the
  runner's failure on each ngspice error line, a failed exit, a missing or garbled figure, unequal or
  unevenly spaced rows and an unknown axis, and the tt decks of both kits with the hand calculations
  of section 4, the ABBA share under a tenth of AABB's, the AB/BA share along y under a tenth of
  AA/BB's, the two-row shares along x under a tenth of ABBA's, the scaling with the gradient and the
  delvto probe. The other corners' decks differ only in model section, temperature and supply, and
  are checked for error lines and missing figures by the run itself. 110 tests passed at ade9d4d.

Not run: gradients on the driver and load cells, the 13-point range of 10 nA to 1 uA, three or more
rows, a gradient at an angle to the axes (under which the two groups of AB/BA no longer see the same
spread), the extracted layout, Monte Carlo mismatch together with the gradient, and the PMOS mirror.
