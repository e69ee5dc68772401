## The bound

Every unit is taken as a plain 1:1 diode mirror and measured where the architecture, section 2.4,
asks for it: the diode at 2.41 uA and ss_cold, the output knee there, the off current at ff_hot,
the error at 10 nA and ff_hot into the library's complementary input, and the ratio sigma at 100 nA.
The decks and the run script are in `study/low_current_125c/bound/` (`make` there), and every figure
below is from its `results.txt`, run of 2026-12-20 with ngspice-45 (the bound run). The 10 nA inputs
are ideal sources on the pin, and the forced drains are ideal sources of the bound's own decks.

Definitions:
- *Knee*: the lowest output voltage from the rail at which Iout stays within 1 % of its saturation
  line, fitted over 0.6..0.9 V on SG13G2 and 0.6..1.0 V on SKY130, as in the topology studies.
- *Equal-drain knee*: the same for an output whose drain a wide cascode (SG13G2 2/0.13 um x4 NMOS,
  x8 PMOS) holds on the input's drain voltage, with an ideal amplifier limited to the rails.
- *Plain error*: Iout/Iin - 1 at 10 nA, ff_hot, output into the input of the drawn complementary
  unit mirror (unit_pmirror for an NMOS unit, unit_nmirror for a PMOS unit, library netlists).
- *Equal-drain error*: the same with the output drain forced to the input's drain voltage. The
  *10 mV* column moves it 10 mV further from the rail, which gives the amplifier offset an attempt
  can afford. It holds for a plain diode input (attempt 1). A shifted or regulated input sits higher
  and is less sensitive.
- *Sigma*: sigma/mean of the 1:1 ratio at 100 nA, output drain on the input's, 40 pairs, one
  instance per finger, `.option seed=1`, mos_tt_mismatch and mos_ss_mismatch (SKY130: tt_mm only).
  The 12:17 figure is the pair's sigma times sqrt(1/12 + 1/17)/sqrt(2), against the 1.4 % budget,
  at the worse of tt and ss_cold.

### Probe reproduction

Our deck gives back the probe of the architecture, section 2.4, to every digit it gives (sg13_lv_nmos,
output drain at 0.6 V):

| unit | Ioff at 0.3 V, ff_hot (nA) | error at 10 nA, ff_hot | at tt | diode at 2.41 uA, ss_cold (V) | into the complementary input, ff_hot |
|---|---|---|---|---|---|
| 0.15/0.13 um, one finger | 1.217 (1.22) | +63.79 % (+64 %) | +31.30 % (+31 %) | 0.652 (0.652) | +125.36 % at 1.197 V |
| 0.15/10 um, one finger | 3.751 (3.75) | +34.81 % (+35 %) | +6.24 % | 1.191 (1.191) | +41.24 % at 1.217 V |
| 0.15/0.13 um, 8 in series | 0.129 (0.13) | +4.29 % (+4.3 %) | +1.75 % | 0.881 (0.881) | +7.17 % at 1.229 V |
| 0.15/0.13 um, 32 in series | 0.033 (0.033) | +0.88 % (+0.88 %) | +0.32 % | 1.158 (1.158) | +1.62 % at 1.231 V |

The architecture's figures are in brackets. The drawn PMOS input holds the NMOS output near 1.2 V
at 10 nA and ff_hot, twice the probe's 0.6 V, and the error roughly doubles. Even the 32-stack
misses 1 % into a real load (design review, row L4).

The same benches reproduce the drawn cells of the SG13G2 topology study: diode 0.648 V and knee
0.290 V (NMOS), 0.587 V and 0.190 V (PMOS) at 2.41 uA and ss_cold, hence m_np = +0.103 V and
m_pn = +0.142 V, and +2.28 % (NMOS) and +0.38 % (PMOS) at 10 nA and tt.

### Split per interface

The budget is the low supply less 0.1 V: 0.98 V on SG13G2 and 1.50 V on SKY130. We give each
driving output the knee of the drawn self-cascode output of its polarity, because no other output
we measured carries 2.41 uA at ss_cold with less compliance and without leaking:
- every plain unit output that leaks under 1 nA at ff_hot needs 0.27 V or more on SG13G2
  (the 0.5/0.13 PMOS needs 0.165 V and leaks 4.3 nA);
- an equal-drain cascode output cannot hold the drains equal at 2.41 uA and ss_cold for any unit
  whose diode plus the cascode's VGS exceeds the supply. On SG13G2 that is every unit with a diode
  above about 0.54 V (NMOS) or 0.53 V (PMOS), where the cascode's gate sits on the rail. The knee
  is then 0.305 V or more for NMOS (4/0.13 x32) and 0.32 V or more for PMOS (4/4).

| kit | interface | budget (V) | diode share (V) | compliance share (V) | least plain knee of a driving unit (V) | least equal-drain knee (V) |
|---|---|---|---|---|---|---|
| SG13G2 | PMOS output into NMOS diode | 0.98 | 0.79 | 0.19 | 0.280 (4/4) | 0.320 (4/4) |
| SG13G2 | NMOS output into PMOS diode | 0.98 | 0.69 | 0.29 | 0.270 (4/0.13 x32) | 0.305 (4/0.13 x32) |
| SKY130 | PMOS output into NMOS diode | 1.50 | 1.34 | 0.16 | 0.280 (4/2) | 0.400 (4/1) |
| SKY130 | NMOS output into PMOS diode | 1.50 | 1.26 | 0.24 | 0.220 (4/4) | 0.300 (4/15) |

No single split serves every attempt on SG13G2. An attempt whose outputs are equal-drain cascodes
of the new units pays 0.305 to 0.38 V of compliance, and the trade below shows what that leaves.
Units that meet the 12:17 sigma budget are given beside the best of all units:

| SG13G2 compliance (V) | NMOS diode share (V) | best NMOS unit, plain error / 12:17 sigma | with sigma within 1.4 % | PMOS diode share (V) | best PMOS unit | with sigma within 1.4 % |
|---|---|---|---|---|---|---|
| 0.15 | 0.83 | 2/0.13 x32, +3.07 % / 1.38 % | same | 0.83 | 0.5/2, +2.82 % / 1.65 % | 1/4, +2.86 % / 0.93 % |
| 0.20 | 0.78 | 2/0.13 x32, +3.07 % / 1.38 % | same | 0.78 | 1/2, +3.96 % / 1.39 % | same |
| 0.26 | 0.72 | 4/0.13 x32, +4.52 % / 1.14 % | same | 0.72 | 1/2, +3.96 % / 1.39 % | same |
| 0.30 | 0.68 | 4/0.13 x16, +9.38 % / 1.62 % | 1/10, +103 % / 1.13 % | 0.68 | 1/1, +6.66 % / 3.00 % | 2/2, +6.83 % / 1.27 % |
| 0.35 | 0.63 | 4/0.13 x8, +20.2 % / 2.80 % | 1/10, +103 % / 1.13 % | 0.63 | 1/1, +6.66 % / 3.00 % | 2/2, +6.83 % / 1.27 % |
| 0.40 | 0.58 | 4/0.13 x4, +46.7 % / 3.62 % | 2/20, +105 % / 0.47 % | 0.58 | 2/1, +11.9 % / 2.27 % | 4/2, +13.8 % / 0.79 % |
| 0.50 | 0.48 | 4/20, +214 % / 0.38 % | same | 0.48 | none | none |

### Units that fit

SG13G2 NMOS, diode share 0.79 V. At 0.3 V and ff_hot the single fingers of the grid leak 0.96
to 117 nA and the stacks of 0.13 um fingers 0.024 to 6.1 nA. Selected units (all in results.txt):

| unit (W/L um, fingers in series) | diode (V) | knee / equal-drain knee (V) | Ioff (nA) | plain error | equal drains | 10 mV | 12:17 sigma tt / ss_cold |
|---|---|---|---|---|---|---|---|
| 4/0.13 x32 | 0.682 | 0.270 / 0.305 | 0.339 | +4.52 % | -0.090 % | +0.291 % | 0.93 / 1.14 % |
| 2/0.13 x32 | 0.762 | 0.280 / 0.310 | 0.143 | +3.07 % | -0.067 % | +0.093 % | 1.15 / 1.38 % |
| 4/0.13 x16 | 0.632 | 0.355 / 0.380 | 0.667 | +9.38 % | -0.031 % | +0.817 % | 1.28 / 1.62 % |
| 2/0.13 x16 | 0.697 | 0.355 / 0.385 | 0.279 | +6.39 % | -0.024 % | +0.324 % | 1.67 / 2.07 % |
| 1/0.13 x16 | 0.779 | 0.325 / 0.380 | 0.128 | +5.09 % | -0.017 % | +0.181 % | 2.04 / 2.45 % |
| 2/0.13 x8 | 0.644 | 0.430 / 0.440 | 0.562 | +13.65 % | -0.009 % | +0.753 % | 2.27 / 2.95 % |
| 0.15/0.13 x2 | 0.719 | 0.500 / 0.500 | 0.545 | +38.1 % | -0.000 % | +0.920 % | 22.6 / 28.8 % |
| 1/20 | 0.705 | 0.375 / 0.415 | 3.43 | +61.5 % | -0.040 % | +6.03 % | 0.57 / 0.70 % |
| 2/20 | 0.568 | 0.330 / 0.420 | 6.73 | +105 % | -0.036 % | +12.5 % | 0.38 / 0.47 % |
| 1/10 | 0.593 | 0.350 / 0.435 | 5.82 | +103 % | -0.011 % | +10.6 % | 0.92 / 1.13 % |
| drawn self-cascode | 0.648 | 0.290 / 0.300 | 8.98 | +85.1 % | -0.038 % | +17.6 % | (2.3 % pair, topology run) |

The stacks that leave the diode share (0.15/0.13 x8 at 0.881 V, x32 at 1.158 V) do not fit, and the
narrow ones miss the sigma budget by far (0.15/0.13 x32: 2.35 % at tt), because the kit's 4 nm of
width and its A_VT on a 0.02 um2 finger add up over the stack.

SG13G2 PMOS, diode share 0.69 V:

| unit | diode (V) | knee / equal-drain knee (V) | Ioff (nA) | plain error | equal drains | 10 mV | 12:17 sigma tt / ss_cold |
|---|---|---|---|---|---|---|---|
| 4/4 | 0.631 | 0.280 / 0.320 | 0.880 | +8.89 % | -0.035 % | +0.840 % | 0.54 / 0.66 % |
| 2/2 | 0.628 | 0.330 / 0.370 | 0.831 | +6.83 % | -0.015 % | +0.878 % | 1.03 / 1.27 % |
| 4/2 | 0.567 | 0.325 / 0.380 | 1.55 | +13.85 % | -0.023 % | +2.10 % | 0.63 / 0.79 % |
| 1/1 | 0.629 | 0.380 / 0.415 | 0.822 | +6.66 % | -0.007 % | +0.918 % | 2.44 / 3.00 % |
| 2/1 | 0.570 | 0.380 / 0.425 | 1.46 | +11.9 % | -0.011 % | +2.01 % | 1.80 / 2.27 % |
| 0.5/0.5 | 0.644 | 0.415 / 0.445 | 0.851 | +8.96 % | -0.003 % | +0.983 % | 4.69 / 5.83 % |
| drawn self-cascode | 0.587 | 0.190 / 0.205 | 2.00 | +26.9 % | -0.039 % | +2.33 % | (3.0 % pair, topology run) |

Long PMOS singles hold the hot end best but do not fit: 2/8 gives +3.69 % with 0.38 % of 12:17
sigma at 0.840 V, and 0.15/8 gives +0.81 % at 1.836 V. The lv PMOS gains nothing from stacks.

With equal drains the error is within 0.15 % for every SG13G2 NMOS unit and PMOS single finger of
the grid. The PMOS stacks of 16 and 32 fingers keep more (1/0.13 x32: -0.65 %), which we take to be
the current their gates draw from the input node, and which we did not separate further. The floor
that the attempts can reach is therefore set by their own offsets. A stack keeps that floor robust
(2/0.13 x32: +0.093 % for 10 mV, 4/0.13 x32: +0.291 %), a long single with a plain diode input does
not (2/20: +12.5 %).

SKY130: unit leakage is not a problem. Every NMOS unit leaks 0.22 nA or less at ff_hot, and every
PMOS unit of 0.5 um or longer 0.003 nA or less. The plain mirrors still miss at 10 nA and ff_hot
(4/8 NMOS +8.55 %, 4/2 PMOS +2.05 %) because of output conductance, not leakage. The drawn
self-cascodes give +0.21 % (NMOS) and +0.35 % (PMOS) there, as the drawn 12:17 (+0.33 %) did.

### Units for the attempts

Our judgement, SG13G2, with each interface's sum against 0.98 V. The driving output is taken as an
equal-drain cascode of the unit on the other side, with its knee as measured:

| attempt | NMOS unit | PMOS unit | PMOS out into NMOS diode | NMOS out into PMOS diode |
|---|---|---|---|---|
| 1, drain-equalised output | 4/0.13 x32 | drawn self-cascode | 0.682 + 0.205 = 0.887 V | 0.587 + 0.305 = 0.892 V |
| 2, regulated input | 4/0.13 x32 | 2/8 | input at V_r, gate at 0.682 V | input at V_r, gate at 1.08 - 0.840 V |
| 3, shifted diode (0.1 V) | 4/0.13 x32 | drawn self-cascode | 0.682 + 0.1 + 0.205 = 0.987 V, over | 0.587 + 0.1 + 0.305 = 0.992 V, over |

- Attempt 1. The 4/0.13 x32 stack meets the 12:17 sigma budget at both corners (1.14 % at
  ss_cold) and leaks 0.34 nA. The lower-leakage 2/0.13 x32 (0.143 nA, +0.093 % for 10 mV) also
  fits, with 13 mV of margin on the NMOS interface and its sigma on the budget (1.38 %). No new PMOS
  unit that fits its own share fits beside either stack: the best, 4/4, needs 0.320 V as an
  equal-drain output and puts the NMOS interface at 1.002 V. The drawn PMOS fits, but its amplifier
  must hold the drains within a few mV (+2.33 % for 10 mV).
- Attempt 2 moves the input to a low fixed drain voltage V_r, so the diode share becomes V_r and the
  unit's diode voltage only sets how far the amplifier must swing the gate. Both units are chosen for
  leakage, sigma and a small 10 mV figure (2/8: 0.38 % of 12:17 sigma, +0.074 % for 10 mV). The bound
  did not measure the error at a fixed V_r.
- Attempt 3. No pair of grid units fits both interfaces with a 0.1 V shift and equal-drain outputs.
  The pair above misses by 7 and 12 mV. A PMOS with a lower diode (4/2, 0.567 V, 0.79 % of sigma)
  brings the PMOS interface to 0.972 V, but its equal-drain output (0.380 V) puts the NMOS interface
  at 1.162 V. The shift, or the output's compliance at full scale, must come down.

SKY130 needs no new unit: the drawn self-cascodes stay.

Not run: the SKY130 corners ss_hot and ff_cold, SKY130 Monte Carlo at ss_cold and of stacks longer
than 8, stacks of lengths other than the minimum, parallel copies of a unit, a PMOS stack wider than
1 um, the error of a regulated or shifted input, the drawn units' Monte Carlo (the topology run has
it), and extraction. The SG13G2 junctions are the model's defaults from w, as in the topology study,
so a stack's inner strips, drawn narrower, would leak somewhat less.
