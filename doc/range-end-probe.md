# Range-end probe of the 12:17 mirror

The twiddle of the butterfly is a 12:17 mirror built from the unit of the library's unit mirrors. Before
the sizing model picks new sizes, we probed that mirror as drawn now at the two ends of its range: 10 nA
at 125 C on every process corner, and the full-scale current of 2.41 uA at ss, -40 C on the low supply.
This is the first gate of the sizing work (the architecture, section 2.3).

On SKY130 the PMOS 12:17 holds its weight at 10 nA hot within 0.11 % of 0.70711, but only when ngspice's
default gmin is lowered. At the default, which the project's signoff benches used at the time of the
probe, the same mirror reads +2.7 to +4.2 %. Both signoff configurations now set gmin to 1e-15 S.
With the resized units and the drawn junctions in the netlist, it reads +0.33 % at ff, 125 C. On
SG13G2 both polarities fail at 10 nA hot by a factor of 2 or more, the PMOS as
well as the NMOS, because one unit leaks more than the 0.59 nA it carries. Full scale leaves headroom on
both kits.

## Circuit

The unit is that of unit_nmirror and unit_pmirror as described in the library at the time of the
run: a self-cascode of one bottom device with 4 fingers and one top device with 4 nf fingers. The
SKY130 units have been resized since (the note "Sizing model and topology decision", section 5), and
the test now runs the decks on the new sizes, so its SKY130 figures differ from the tables below. The 12:17 mirror has 17 units on the
input side and 12 on the output side.

| kit | polarity | bottom (w / l, um) | top (w / l, um) | input side, bottom / top fingers | output side, bottom / top fingers |
|---|---|---|---|---|---|
| SKY130 | PMOS | 6 / 3 | 6 / 0.75 | 68 / 340 | 48 / 240 |
| SKY130 | NMOS | 2 / 8 | 2 / 1 | 68 / 340 | 48 / 240 |
| SG13G2 | PMOS | 0.8 / 2 | 0.8 / 0.5 | 68 / 272 | 48 / 192 |
| SG13G2 | NMOS | 0.3 / 15 | 0.3 / 0.9 | 68 / 952 | 48 / 672 |

The PMOS mirror is the twiddle polarity (the architecture, section 2.1). Each mirror is driven by the
library's complementary unit mirror, whose reference is set to 10 nA or 2.41 uA, and its output goes into
the complementary unit mirror's diode with that mirror's output parked at VDD/2. The weight is Iout/Iin
with Iin measured at the mirror's input pin, so an error of the driver does not enter it. The driver
error is listed as its own figure.

The off current is that of one unit with its gate on its source rail and its drain on the other rail
(the full supply across the stack). The mid node is the self-cascode node of the input side.

The decks are `tests/cases/range_end/sky130.sp` and `tests/cases/range_end/sg13g2.sp`, one run per
process corner. `tests/test_range_end.py` writes the unit sizes from the cell descriptions into the
deck's parameters and prints every figure. It judges none of them.

### gmin

ngspice adds gmin (1e-12 S by default) across the junctions of every device, and the instance's
multiplier m scales it with the finger count. One SKY130 PMOS unit at ss, 125 C reads 0.0333 nA at
VGS = 0 with the default and 0.0010 nA at 1e-15, so the default figure is almost all gmin. A 12-unit
output branch on SKY130 has 288 fingers, and at 10 nA their gmin current is a few percent of the
signal. Every point is therefore solved twice, at 1e-12 (the default, which signoff used at the time
of the probe because the project's signoff configurations set no spice options) and at 1e-15 (as the
unit-mirror studies). Since this probe, both signoff configurations set `gmin=1e-15` in their
`[spice]` table. The
PSP model of SG13G2 adds no gmin current, and its two rows differ only in the last printed digits.

## Run

All figures below are from one run: `.venv/bin/python -m pytest -q -s tests/test_range_end.py
tests/test_refdecks.py` on 2026-12-19 at 22:30 UTC (system date), ngspice-45 in batch mode on one thread,
on the working tree on top of b5137ed. The range-end decks took 14.7 s for the three SKY130 corners and
0.7 s for the three SG13G2 corners. The SKY130 netlists of this run gave the fingers no junction
geometry, so the SKY130 models gave them no drain or source junctions.

Voltages are node voltages to ground. The hot points are at 10 nA and 125 C on 1.60, 1.80 and 1.95 V
(SKY130) or 1.08, 1.20 and 1.32 V (SG13G2). The cold point is at 2.41 uA, ss, -40 C on 1.60 V or 1.08 V.

### SKY130

| figure | polarity | gmin (S) | ss, 125 C, 10 nA | tt, 125 C, 10 nA | ff, 125 C, 10 nA | ss, -40 C, 2.41 uA |
|---|---|---|---|---|---|---|
| weight Iout/Iin | PMOS | 1e-12 | 0.726526 | 0.732091 | 0.736594 | 0.705802 |
| weight Iout/Iin | PMOS | 1e-15 | 0.706381 | 0.706519 | 0.706793 | 0.705821 |
| error against 12/17 (%) | PMOS | 1e-12 | 2.92457 | 3.71294 | 4.35086 | -0.01134 |
| error against 12/17 (%) | PMOS | 1e-15 | 0.0705917 | 0.0902087 | 0.129063 | -0.00870656 |
| error against 0.70711 (%) | PMOS | 1e-12 | 2.74588 | 3.53288 | 4.16969 | -0.184935 |
| error against 0.70711 (%) | PMOS | 1e-15 | -0.103146 | -0.0835627 | -0.0447756 | -0.182306 |
| driver error (%) | PMOS | 1e-12 | 0.536327 | 0.645227 | 0.725469 | -0.313985 |
| driver error (%) | PMOS | 1e-15 | 0.369947 | 0.432941 | 0.4773 | -0.313827 |
| input node (V) | PMOS | 1e-12 | 1.14337 | 1.35414 | 1.51493 | 0.52353 |
| input node (V) | PMOS | 1e-15 | 1.14251 | 1.35333 | 1.51414 | 0.523521 |
| output node (V) | PMOS | 1e-12 | 0.300743 | 0.283339 | 0.265892 | 0.70936 |
| output node (V) | PMOS | 1e-15 | 0.29923 | 0.281408 | 0.263638 | 0.709363 |
| input mid node (V) | PMOS | 1e-12 | 1.47526 | 1.67277 | 1.82025 | 1.46272 |
| input mid node (V) | PMOS | 1e-15 | 1.47507 | 1.67258 | 1.82005 | 1.46272 |
| off current of one unit (nA) | PMOS | 1e-12 | 0.0332736 | 0.0401166 | 0.0497189 | 0.0328032 |
| off current of one unit (nA) | PMOS | 1e-15 | 0.00100459 | 0.00375761 | 0.0102533 | 0.000835161 |
| weight Iout/Iin | NMOS | 1e-12 | 0.732363 | 0.739506 | 0.746331 | 0.704646 |
| weight Iout/Iin | NMOS | 1e-15 | 0.711758 | 0.713397 | 0.715905 | 0.704665 |
| error against 12/17 (%) | NMOS | 1e-12 | 3.75143 | 4.76333 | 5.73018 | -0.175083 |
| error against 12/17 (%) | NMOS | 1e-15 | 0.832336 | 1.06451 | 1.41983 | -0.172442 |
| error against 0.70711 (%) | NMOS | 1e-12 | 3.5713 | 4.58145 | 5.54662 | -0.348394 |
| error against 0.70711 (%) | NMOS | 1e-15 | 0.657276 | 0.889046 | 1.24375 | -0.345757 |
| driver error (%) | NMOS | 1e-12 | 0.222975 | 0.299648 | 0.40473 | -0.0230345 |
| driver error (%) | NMOS | 1e-15 | 0.0551714 | 0.0860252 | 0.155316 | -0.0228636 |
| input node (V) | NMOS | 1e-12 | 0.170937 | 0.153299 | 0.135802 | 0.594536 |
| input node (V) | NMOS | 1e-15 | 0.171309 | 0.153615 | 0.136066 | 0.59454 |
| output node (V) | NMOS | 1e-12 | 1.02428 | 1.23469 | 1.39511 | 0.407035 |
| output node (V) | NMOS | 1e-15 | 1.02569 | 1.23649 | 1.39722 | 0.407032 |
| input mid node (V) | NMOS | 1e-12 | 0.0830081 | 0.0827729 | 0.0813651 | 0.0753454 |
| input mid node (V) | NMOS | 1e-15 | 0.0831623 | 0.0829277 | 0.0815203 | 0.0753463 |
| off current of one unit (nA) | NMOS | 1e-12 | 0.053239 | 0.065588 | 0.0804397 | 0.0322024 |
| off current of one unit (nA) | NMOS | 1e-15 | 0.0194532 | 0.0277036 | 0.0394678 | 0.000234146 |

### SG13G2

| figure | polarity | gmin (S) | ss, 125 C, 10 nA | tt, 125 C, 10 nA | ff, 125 C, 10 nA | ss, -40 C, 2.41 uA |
|---|---|---|---|---|---|---|
| weight Iout/Iin | PMOS | 1e-12 | 1.96595 | 2.36042 | 2.73061 | 0.70619 |
| weight Iout/Iin | PMOS | 1e-15 | 1.96595 | 2.36043 | 2.73061 | 0.70619 |
| error against 12/17 (%) | PMOS | 1e-12 | 178.51 | 234.393 | 286.836 | 0.0435936 |
| error against 12/17 (%) | PMOS | 1e-15 | 178.51 | 234.395 | 286.836 | 0.0435907 |
| error against 0.70711 (%) | PMOS | 1e-12 | 178.026 | 233.812 | 286.165 | -0.130097 |
| error against 0.70711 (%) | PMOS | 1e-15 | 178.026 | 233.814 | 286.165 | -0.1301 |
| driver error (%) | PMOS | 1e-12 | 8.61982 | 26.409 | 86.1821 | -0.0044906 |
| driver error (%) | PMOS | 1e-15 | 8.61982 | 26.4081 | 86.1821 | -0.00448935 |
| input node (V) | PMOS | 1e-12 | 1.01453 | 1.16167 | 1.29799 | 0.64721 |
| input node (V) | PMOS | 1e-15 | 1.01453 | 1.16167 | 1.29799 | 0.64721 |
| output node (V) | PMOS | 1e-12 | 0.144905 | 0.114808 | 0.100157 | 0.591466 |
| output node (V) | PMOS | 1e-15 | 0.144905 | 0.114808 | 0.100157 | 0.591466 |
| input mid node (V) | PMOS | 1e-12 | 1.02917 | 1.16708 | 1.30032 | 1.02689 |
| input mid node (V) | PMOS | 1e-15 | 1.02917 | 1.16708 | 1.30032 | 1.02689 |
| off current of one unit (nA) | PMOS | 1e-12 | 1.51364 | 2.09259 | 3.54726 | 0.00144048 |
| off current of one unit (nA) | PMOS | 1e-15 | 1.51364 | 2.09259 | 3.54726 | 0.00144054 |
| weight Iout/Iin | NMOS | 1e-12 | 1.66981 | 3.78712 | 9.32069 | 0.712745 |
| weight Iout/Iin | NMOS | 1e-15 | 1.66981 | 3.78712 | 9.32069 | 0.712745 |
| error against 12/17 (%) | NMOS | 1e-12 | 136.557 | 436.508 | 1220.43 | 0.972148 |
| error against 12/17 (%) | NMOS | 1e-15 | 136.557 | 436.509 | 1220.43 | 0.972148 |
| error against 0.70711 (%) | NMOS | 1e-12 | 136.146 | 435.577 | 1218.14 | 0.796846 |
| error against 0.70711 (%) | NMOS | 1e-15 | 136.146 | 435.577 | 1218.14 | 0.796846 |
| driver error (%) | NMOS | 1e-12 | 10.6589 | 15.4302 | 27.6153 | 0.145244 |
| driver error (%) | NMOS | 1e-15 | 10.6589 | 15.4302 | 27.6153 | 0.145244 |
| input node (V) | NMOS | 1e-12 | 0.0211862 | 0.00823432 | 0.00370236 | 0.3626 |
| input node (V) | NMOS | 1e-15 | 0.0211862 | 0.00823431 | 0.00370236 | 0.3626 |
| output node (V) | NMOS | 1e-12 | 0.862339 | 0.993993 | 1.11984 | 0.520531 |
| output node (V) | NMOS | 1e-15 | 0.862339 | 0.993993 | 1.11984 | 0.520531 |
| input mid node (V) | NMOS | 1e-12 | 0.0201721 | 0.00803137 | 0.0036478 | 0.085404 |
| input mid node (V) | NMOS | 1e-15 | 0.0201721 | 0.00803137 | 0.0036478 | 0.085404 |
| off current of one unit (nA) | NMOS | 1e-12 | 0.949879 | 3.05214 | 9.29739 | 0.0018618 |
| off current of one unit (nA) | NMOS | 1e-15 | 0.949879 | 3.05214 | 9.29739 | 0.0018618 |

## SKY130 with the drawn junctions

The library's netlist now gives every SKY130 finger the ad, as, pd and ps of its drawn strips. A
strip between two gates is split evenly between them, as Magic's extraction splits it, so a finger
of the unit cells carries half an inner strip on each side: 0.84 um2 and 6.28 um for the 6 um PMOS,
0.14 um2 and 1.28 um for the 1 um NMOS. The perimeters include the gate edge, as the kit's models
count them. The half of a rail strip beside a dummy and the row's end strips go to the dummies,
which sit at the bulk potential and leak nothing.

The run is `.venv/bin/python -m pytest -q -s tests/test_range_end.py` on 2026-12-20, ngspice-45 on
one thread, on the working tree of the junction change on top of 0fdaba2, with the resized units
(the note "Sizing model and topology decision", section 5). The three SKY130 corners took 28.2 s.
The rows are at gmin 1e-15 S, as the signoff configurations set it, and the weights also at the
default.

| figure | polarity | gmin (S) | ss, 125 C, 10 nA | tt, 125 C, 10 nA | ff, 125 C, 10 nA | ss, -40 C, 2.41 uA |
|---|---|---|---|---|---|---|
| weight Iout/Iin | PMOS | 1e-12 | 0.712232 | 0.713795 | 0.715039 | 0.705297 |
| weight Iout/Iin | PMOS | 1e-15 | 0.708579 | 0.709035 | 0.709413 | 0.705304 |
| error against 12/17 (%) | PMOS | 1e-15 | 0.382011 | 0.446632 | 0.500168 | -0.0819734 |
| error against 0.70711 (%) | PMOS | 1e-15 | 0.207733 | 0.272242 | 0.325685 | -0.255446 |
| driver error (%) | PMOS | 1e-15 | 0.163969 | 0.200287 | 0.226681 | -0.414877 |
| input node (V) | PMOS | 1e-15 | 1.14206 | 1.3531 | 1.51412 | 0.522381 |
| output node (V) | PMOS | 1e-15 | 0.379357 | 0.358827 | 0.33838 | 0.834057 |
| input mid node (V) | PMOS | 1e-15 | 1.52822 | 1.72587 | 1.87348 | 1.52132 |
| off current of one unit (nA) | PMOS | 1e-15 | 0.00906439 | 0.00967162 | 0.0110504 | 0.000127032 |
| weight Iout/Iin | NMOS | 1e-12 | 0.724597 | 0.729986 | 0.73459 | 0.704192 |
| weight Iout/Iin | NMOS | 1e-15 | 0.709314 | 0.710253 | 0.711367 | 0.704212 |
| error against 12/17 (%) | NMOS | 1e-15 | 0.486104 | 0.619122 | 0.777056 | -0.236615 |
| error against 0.70711 (%) | NMOS | 1e-15 | 0.311646 | 0.444432 | 0.602092 | -0.409819 |
| driver error (%) | NMOS | 1e-15 | 0.294605 | 0.361652 | 0.449129 | -0.18111 |
| input node (V) | NMOS | 1e-15 | 0.23215 | 0.211752 | 0.191487 | 0.655574 |
| output node (V) | NMOS | 1e-15 | 1.02373 | 1.23475 | 1.39573 | 0.403583 |
| input mid node (V) | NMOS | 1e-15 | 0.107505 | 0.108348 | 0.108862 | 0.0961299 |
| off current of one unit (nA) | NMOS | 1e-15 | 0.109639 | 0.120707 | 0.13212 | 2.59792e-05 |

The same test runs the ff deck again with the junction parameters at 0:

| figure at ff, 125 C, 10 nA, gmin 1e-15 S | without junctions | with junctions |
|---|---|---|
| PMOS 12:17 weight | 0.709215 | 0.709413 |
| off current of one PMOS unit (nA) | 0.00208088 | 0.0110504 |
| off current of one NMOS unit (nA) | 0.0109806 | 0.13212 |

- The junctions raise the off current of a PMOS unit fivefold but move the PMOS weight by only
  +0.028 %. Both sides leak in proportion to their unit counts, and at 125 C the junction current
  changes little with the reverse voltage, so the shares of input and output nearly cancel.
- The PMOS 12:17 stays inside the twiddle's 0.8 % allocation at every hot corner, at +0.33 %
  against 0.70711 at ff.
- The NMOS 12:17 moves more, from 0.708681 to 0.711367 at ff (the note "Sizing model and topology
  decision", section 3, for the figure without junctions), and reads +0.60 % against 0.70711.
- The sizing model's table gives one 6 / 0.75 um PMOS finger 48.3 pA of junction leakage at ff,
  125 C and 1.95 V, because its fit drew a row-end strip whose long edge meets the field. The PMOS
  unit above, with four drain fingers on shared strips, leaks 9.0 pA more with its junctions than
  without.

## What the figures say for the sizing

At 10 nA into 17 units each unit carries 0.588 nA, so the off-current budget of the architecture,
section 2.3 (1.5 % of the smallest current a unit carries) is 8.8 pA a unit. The shares below are derived
from the tables.

**PMOS twiddle at 10 nA hot.** The twiddle row is +-1.5 % against 0.70711, of which the twiddle's
allocation is 0.8 %.
- SKY130 holds the allocation with a wide margin when gmin is 1e-15: -0.103, -0.084 and -0.045 % at ss,
  tt and ff. The unit leaks 1.0, 3.8 and 10.3 pA, which is 1.74 % of 0.588 nA at ff and over the
  budget. The weight stays close all the same, as both sides leak in proportion to their unit counts.
- At the default gmin the same mirror reads +2.75, +3.53 and +4.17 %, outside the row. Signoff would
  have seen figures of this size on a 12:17 bench, so its configurations now lower gmin.
- SG13G2 misses the row by far: +178.0, +233.8 and +286.2 %. One unit leaks 1.51, 2.09 and 3.55 nA,
  2.6 to 6.0 times the current it carries, and the 17-unit diode sits 65, 38 and 22 mV below VDD. The
  NMOS driver adds its own error of +8.6 to +86.2 % to the input current (finding R1 on the driving side),
  which the weight does not contain. The PMOS unit as drawn for the unit mirror cannot serve the twiddle
  on SG13G2. Its leakage, about 170 to 400 times the budget, must come down before any 12:17 PMOS on this
  kit can hold 10 nA hot. The SG13G2 unit-mirror study, section 3, puts most of the PMOS leakage at
  125 C in the drain junction of the top device.

**NMOS and finding R1.** The design review of the architecture, finding R1, says that a 17:12 NMOS
mirror on SG13G2 cannot mirror 10 nA at 125 C. The probe confirms it with the drawn NMOS unit: +136.1 %
against 0.70711 at ss, +435.6 % at tt and a weight of 9.32 (13.2 times 12/17) at ff, with the diode at
21.2, 8.2 and 3.7 mV. The finding's own figures (+624 % at ss, about 16x at ff) come from the review
runs, not from the drawn unit. One unit leaks 0.95 to 9.30 nA, and 9.297 nA at ff agrees with the
SG13G2 unit-mirror study, section 6. On SKY130 the NMOS 12:17 stays within the row at 1e-15 (+0.66,
+0.89 and +1.24 %) but misses the 0.8 % allocation at tt and ff, and its unit leaks 3.3 to 6.7 % of
0.588 nA over the three corners.

**Full scale at ss, -40 C.** Both polarities hold their weight on both kits, within -0.35 to +0.80 %
against 0.70711. The SG13G2 NMOS is the largest at +0.797 % against 0.70711 (+0.972 % against
12/17), at the edge of the 0.8 % allocation.

For the PMOS twiddle the headroom budget of the architecture, section 2.3, leaves the input node minus
0.1 V for the lowest output voltage of the NMOS stage that pulls it.
- SKY130: the 17-unit PMOS diode at 2.41 uA has VSG = 1.076 V of 1.60 V. The input node at 0.524 V
  leaves 0.424 V, and the NMOS driver still delivers within -0.314 % of its reference there.
- SG13G2: VSG = 0.433 V of 1.08 V. The input node at 0.647 V leaves 0.547 V, and the driver is within
  -0.0045 %.

The next cell's unit PMOS diode is the tighter case, since it takes the full current in one unit. The
probe does not load it with 2.41 uA. At 1.70 uA (the output of the NMOS 12:17) it already sits at
VSG = 1.193 V on SKY130 and 0.559 V on SG13G2.
