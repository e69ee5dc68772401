# Low-current end at 125 C

No attempt holds every unit row of the SG13G2 unit mirrors at every corner on the schematic, so the
drawn self-cascode cells stay, the SG13G2 range rows stay printed unmet with their signoff figures,
and the three attempts below are their out_of_reach records. Nothing in the specification moved.
Each attempt brings the hot low end from +65.8 % (NMOS) and +13.5 % (PMOS) down to a few tenths of
a percent or a few percent, and each misses on something else:

| attempt | worst range error, N / P (at 10 nA, ff_hot) | what it misses |
|---|---|---|
| 1, drain-equalised output | +0.411 % / +0.243 % | band exits on every 1 uA step, Monte Carlo (NMOS unit 6.1 %, 1.63 % as a 12:17) |
| 2, regulated input | +0.345 % / +0.917 % | start-up at 10 nA at every corner, 10 -> 100 nA at ff_hot (8.24 us), band exits on the 1 uA steps, m_pn at ss_cold (-0.024 V) |
| 3, shifted diode | +2.546 % / +2.819 % | range at ff_hot and ss_hot, m_np at ss_cold (-0.067 V), band exits on the 1 uA steps, start-up at 10 nA, ff_hot |

Attempt 1 meets the range row itself at every corner on the schematic, so the analysis does not show
that row out of reach. What it cannot yet combine with it is a loop that stays in the band at 1 uA
and a 12:17 sigma within budget. The common cause of every miss is the one the architecture names
in section 2.4, moved into a loop: the signal device must be large for the Monte Carlo row and leak
little at ff_hot, so at 10 nA its gm is small and slow, and the capacitance that damps the loop at
1 uA is charged by the 10 nA signal (attempts 2 and 3) or leaves the loop ringing (attempt 1).

The twiddle's PMOS 12:17 does not gain from the best SG13G2 attempt either. Built from the
regulated input's PMOS cell with 0.59 nA a finger at 10 nA, it misses the weight row at ss_hot
(+5.544 %, about the passive twiddle's +5.607 %) and ff_hot (+64.139 %, against +8.549 %), because
the amplifier cannot lift the gate close enough to VDD to hold 17 leaking fingers at 0.59 nA each.
On SKY130 the same topology holds the weight (worst -0.183 %) but settles in 13.5 to 18.8 us
(section 8), so the passive SKY130 twiddle, already at +0.326 %, stays the better choice there.

On SKY130 the low end is no problem: every unit of the bound leaks 0.22 nA or less at ff_hot, and
the drawn SKY130 units stay (section 1). The model's "+6.5 % at 10 nA, ff_hot" for the SKY130 12:17
quoted in the architecture, section 2.4, does not hold on the schematic with the drawn junctions,
which gives +0.326 % (the note "Range-end probe of the 12:17 mirror").

Every figure below names its run. The runs are listed in section 9, and every deck runs from
`study/low_current_125c/Makefile`.

## 1. The bound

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

## 2. Mismatch terms

The SG13G2 mismatch models draw the width and length of every instance once, with a sigma of 4 nm
and 2 nm that does not shrink with area, beside the threshold and mobility terms that scale with
1/sqrt(m W L). The sizing model now gives every finger its own draw, as the drawn layout has. For a
device of k fingers of W/L, in parallel or in series:

    sigma(I)/I = sqrt( ((gm/I A_VT)^2 + A_beta^2) / (W L k) + ((S_W sigma_W / W)^2 + (S_L sigma_L / L)^2) / k )

Here S_W and S_L are PSP's d ln I / d ln W and d ln L of one finger at its own current. They are
measured at tt by the fit's sensitivity deck and are not 1. For l of 2 um and up, S_W is 0.86 to
1.10 for the lv PMOS and 0.52 to 1.30 for the lv NMOS, and the 0.15 um PMOS reaches 1.41 at 5.9 nA.
The sigmas are read from the kit files, whose names are given in the kit tables. The SG13G2 A_beta
was fitted again with these terms taken out. It is now 0.566 % um (nmos) and 0.299 % um (pmos),
against the kit's own 0.5 and 0.33.

| kit | polarity | sigma_W (nm) | sigma_L (nm) | source file |
|---|---|---|---|---|
| SG13G2 | sg13_lv_nmos | 4 | 2 | sg13g2_moslv_mismatch.lib (sg13g2_lv_nmos_dw_mm, _dl_mm), drawn in sg13g2_moslv_mod_mismatch.lib |
| SG13G2 | sg13_lv_pmos | 4 | 2 | sg13g2_moslv_mismatch.lib (sg13g2_lv_pmos_dw_mm, _dl_mm), drawn in sg13g2_moslv_mod_mismatch.lib |
| SKY130 | nfet_01v8 | 0 | 0 | combined/continuous/models_fet.spice (threshold draw only) |
| SKY130 | pfet_01v8 | 0 | 0 | combined/continuous/models_fet.spice (threshold draw only) |

We checked the model against a Monte Carlo of one-finger 1:1 mirrors. The deck is
tests/cases/sizing/mc_narrow_sg13g2.sp, run at tt with seed 1 and 200 pairs a set. The figures
come from `pytest -s tests/test_sizing_mc.py` on 2026-12-20 with ngspice-45. The sample sigma of
200 pairs scatters by 5 % of itself, so we allow 15 %.

| device | current | Monte Carlo (%) | model (%) | without the terms (%) | unit gains (%) |
|---|---|---|---|---|---|
| lv PMOS 0.3/15 um | 100 nA | 1.940 | 1.919 | 0.902 | 2.090 |
| lv PMOS 0.3/15 um | 1 uA | 1.687 | 1.681 | 0.359 | 1.920 |
| lv NMOS 0.3/15 um | 100 nA | 3.200 | 3.247 | 2.825 | 3.397 |
| lv NMOS 0.3/15 um | 1 uA | 2.214 | 2.094 | 1.002 | 2.135 |
| lv PMOS 0.15/8 um | 5.9 nA | 7.864 | 7.473 | 5.266 | 6.478 |
| lv PMOS 0.15/8 um | 1 uA | 3.649 | 3.659 | 0.625 | 3.823 |

At 1 uA the model without the terms is 55 to 83 % low. At 5.9 nA on the 0.15 um PMOS, unit gains
read 17.6 % low, so the Monte Carlo confirms PSP's width gain there.

Row L5 of the design review is a 12:17 of single 0.15/8 um lv PMOS units at 100 nA, which puts
5.9 nA in each unit:

| estimate | width term alone (%) | all terms (%) |
|---|---|---|
| reviewer | 1.0 | 1.7 |
| model, unit gains | 1.005 | 1.727 |
| model, PSP's gains (S_W 1.41) | 1.414 | 1.992 |
| Monte Carlo of the unit, scaled to 12:17 | | 2.097 |

This unit misses the 1.4 % budget by more than the review estimated.

We reran t_settle x sigma^2 with the terms (`python -m sutmirrorlib.sizing`, 2026-12-20). Every
figure stays under the 2e-9 s budget, and SKY130 does not change.

| SG13G2 cell | sigma old / new (%) | t_settle x sigma^2 old / new (s) |
|---|---|---|
| unit_nmirror, drawn | 2.809 / 2.881 | 6.629e-10 / 6.973e-10 |
| unit_pmirror, drawn | 3.648 / 3.653 | 5.855e-10 / 5.872e-10 |
| twiddle pick, simple 0.3/8 um | 0.8824 / 0.9186 | 3.041e-10 / 3.295e-10 |
| twiddle pick, self-cascode | 1.252 / 1.278 | 3.324e-10 / 3.464e-10 |

Note that the kit draws once per instance. A Monte Carlo netlist that writes k fingers as m=k
overstates the width term k times in variance. An extracted netlist that merges the fingers into
one device of width k W understates it k times. Benches must therefore write one instance per
finger. One branch of candidate A (tt, 100 nA, a scratch run) read 1.488 % with m=17 and m=12,
against 0.994 % with one instance per finger.

## 3. Benches

Every attempt is judged by the same benches, written and run by `study/low_current_125c/harness/lc.py`.
Run in an attempt folder (or `make -C study/low_current_125c NAME`), it reads `attempt.toml` and
`cells.spice`, writes one deck per corner and bench kind into `run/`, runs them two at a time with one
thread each, and writes `results.txt`. The corners are those of the architecture, section 1. The models
are cornerMOSlv.lib mos_tt, mos_ss and mos_ff with the PSP OSDI library, and cornerCAP.lib cap_typ. The
options are those of the topology study (gmin 1e-15, reltol 1e-5, abstol 1e-15, vntol 1e-9).

Every bench copy has the same form. The DUT (lc_nmirror or lc_pmirror) is driven by the attempt's own
complementary cell, which takes an ideal input reference. Its output goes into the input of a second
complementary cell, whose output is parked at VDD/2. The currents are read by 0 V sources at the DUT's in
and out pins, so each figure is Iout/Iin of the DUT alone. Every instance, driver and load included, has
its ibias pin fed by its own copy of the drawn unit_pmirror_c, which takes an ideal reference of ibias_ua.

| figure | deck | how it is made |
|---|---|---|
| error at 1 uA, range error | lc_CORNER.sp | DC sweep of the driver's reference over 10 nA x 10^(k/6), k = 0..12. The range error is the signed value of largest magnitude of Iout/Iin - 1 over the 13 points, printed with its current |
| input at 10 nA and 2.41 uA | lc_CORNER.sp | DUT input pin voltage to VSS, from the sweep and from an op at 2.41 uA |
| knee at 2.41 uA | lc_CORNER.sp | a second copy with the DUT output on a source swept in 5 mV steps from the DUT's rail. The knee is the lowest voltage from which Iout stays within 1 % of Iout at the load's voltage (taken from the op at 2.41 uA), interpolated |
| headroom margins | | m_np = Vin_p - knee_n - 0.1 V and m_pn = VDD - Vin_n - knee_p - 0.1 V at 2.41 uA, printed at every corner and judged at ss_cold |
| settling | lc_CORNER.sp | PULSE at 1 us with 10 ns edges on the driver's reference, for 10 -> 100 nA, 100 nA -> 1 uA, 900 nA -> 1 uA and 1 uA -> 100 nA, tran 10 ns to 31.005 us. The band is 1 % of the output's own step around its value 30 us after the step, counted from the step's midpoint. Overshoot is in % of the step; band exits count the times the output leaves the band after first entering it |
| start-up | start_CORNER.sp | supply and the VDD/2 parking node ramped from 0 in 1 us, tran with uic to 41 us, references at 10 nA and at 1 uA (two copies) and the bias on from t = 0. The figure is the time from the ramp's end until the output stays within 1 % of its value in an op of the same deck. "no start" means that was not seen within 40 us |
| loop gain | loop_CORNER.sp | for each loop, the loop variant replaces the DUT in a bench copy at 10 nA, 100 nA, 1 uA and 2.41 uA. 1 GH from lb to lf closes the loop at DC and the ac source drives lf through 1 F, ac 20 points a decade from 1 Hz to 10 GHz. With T = -v(lb)/v(lf), the unity-gain frequency is taken at the first fall of abs(T) through 1, and the phase margin is 180 + arg T there, unwrapped from 1 Hz. Later falls are counted. With no fall the loop gain at 1 Hz is printed |
| Monte Carlo | mc_CORNER.sp | 40 copies of the N and of the P bench at 100 nA in one deck, with mos_*_mismatch and `.option seed=1` in the netlist, where the parser sees it before the kit draws. Mean and sample sigma/mean of Iout/Iin |
| cost | | gate area (sum of w l m over MOS instances, through subcircuits, MOS capacitors included), MOS count (sum of m), cap_cmim area, and the bias current: ibias plus the cell's own draw from VDD beyond its signal at 1 uA |

A run stops, naming the deck and its log, on any ngspice line that contains "error", a missing output
file, a value that is not a number, or a figure that cannot be measured. Only the settling and start-up
figures may print as unmet ("not settled", "no start"). ngspice's transient operating-point fallback
counts as an error too, because it gave unsettled currents on attempts 1 and 2; in a Monte Carlo deck
it prints "no op" for that corner instead. The harness does not check that every node stays between
the rails, so a latched operating point (attempt 3 found one with a pin at -5.6 V) is caught only by
its figures.

The drawn reference (`drawn/`) reproduces the topology study's candidate C. Its worst NMOS errors are
+2.275, +3.657, +7.714, +1.907 and +65.801 %, and its worst PMOS errors +8.785 % (ss_hot) and
+13.509 % (ff_hot), equal in every printed digit, as are its 10 -> 100 nA settling times. The knee here
is referred to the load's voltage rather than to a fitted saturation line, so it reads 4 to 11 mV above
the topology study's (53 mV at ff_cold PMOS). Note that all corners draw the same Monte Carlo samples,
and a 40-sample sigma moved from 2.39 to 3.31 % (PMOS, tt) between seeds 1 and 2 in a scratch run.

## 4. Attempt 1: drain-equalised output

Each unit mirror keeps a plain diode at its input and holds the output device's drain (xo) at the
input's drain voltage with a cascode between xo and the output pin. A two-stage amplifier compares
xo with the input and drives the cascode's gate. Because the input and output devices then see the
same gate, source and drain voltages, the output copies the input current in any region, so the
leakage and DIBL of the short-finger units cancel instead of adding to the output.

The cells are written by `make_cells.py` into `cells.spice`, and `attempt.toml` declares the two
loops for `../harness/lc.py`. The figures of record are in `results.txt`, written by `record.py`
(see Results for why not by `lc.py` itself).

### Circuit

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

### Design choices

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

### Loop compensation

The loop runs from the cascode's gate through the cascode (a source follower for the NMOS cell,
gain about 1/n), xo, the amplifier's inverting input, and back to the gate. The Miller capacitor
sets the amplifier's unity-gain frequency at gm1/(2 pi Cc). With 0.1 uA in each pair device at tt,
gm1 = 0.1 uA/(1.3 x 25.7 mV) = 3.0 uS and the amplifier crosses at 0.79 MHz, the loop at about
0.6 MHz. The second pole is xo, at (gm of the cascode)/C(xo), which is lowest at 10 nA.

The loop variants (lc_nmirror_cascode, lc_pmirror_cascode) open the loop between the amplifier's
output (lb) and the cascode's gate (lf). The first harness version that this attempt merged wrote lf
and lb before ibias on the instance line; the harness on main writes them last, as the folder
contract has them, and `record.py` writes the instance in the port order as well.

The loop-gain runs (results.txt, 2026-12-20) cross at 0.15 to 0.74 MHz with phase margins of 46 to
72 degrees, close to the estimate. The lowest margins are the PMOS cell's at 10 nA (46.0 degrees at
ss_hot, 48.2 at tt), where the xo pole is lowest. At ss_cold the NMOS cell's amplifier sits at VDD
from about 600 nA on, and the PMOS cell's at VSS at 2.41 uA, so those loops have no gain and print a
DC loop gain near zero. The output then runs as a plain cascode, which the stacked and long units
tolerate (-0.46 % at 1 uA). At 10 nA, ff_hot, the NMOS loop's DC gain is only 129, because its
second stage runs in triode with the cascode's gate about 0.1 V above VSS.

### Results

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

### Cost

| cell | gate area (um2) | MOS count | MIM area (um2) | bias |
|---|---|---|---|---|
| lc_nmirror | 100.84 | 69 | 400 (0.60 pF) | 0.2 uA into ibias, 0.8 uA from the supply |
| lc_pmirror | 145.16 | 55 | 400 (0.60 pF) | 0.2 uA into ibias, 0.6 uA from the supply |

For comparison, the drawn self-cascode units are 68.2 and 27.6 um2 of gate, 121 and 41 MOS, no
capacitor (drawn/results.txt).

### Iterations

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

### Verdict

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

## 5. Attempt 2: regulated input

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
| mean N | no op | 1.00383 | 1.00113 | 1.00366 | 1.00210 |
| mean P | no op | 0.99675 | 0.99829 | 0.99767 | 0.99895 |
| sigma/mean, % N | no op | 5.236 | 3.782 | 4.472 | 3.196 |
| sigma/mean, % P | no op | 2.021 | 1.262 | 2.008 | 1.273 |

Notes on the table:
- The Monte Carlo deck at tt did not converge by gmin or source stepping (a singular matrix at an
  internal node of a signal stack), and ngspice's transient fallback settled in a false state (means
  of 0.41 and 0.03 in the first run). The harness now refuses that fallback, and in a Monte Carlo
  deck prints 'no op' for the corner, which is what results.txt holds at tt (rerun of 2026-12-20
  with the harness of main; every other figure repeated to the printed digit). The other corners
  give the unit ratio sigma: N 3.2 to 5.2 %, P 1.3 to 2.0 %. A 12:17 of the NMOS unit at ss_cold
  gives 5.24 % / sqrt(2) x sqrt(1/12 + 1/17) = 1.39 %, on the 1.4 % budget with no margin; the PMOS
  unit gives 0.54 %.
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

## 6. Attempt 3: shifted diode

Each unit mirror keeps its input device out of the diode connection. An amplifier with an unequal
input pair holds the input pin a fixed shift above the mirror gate g (below it for the PMOS mirror),
and the two cascodes MCI and MCO take the input pin as their gate. MCI carries the input current, so
the output drain x sits at the input drain d, and MI and MO see the same gate, source and drain. The
shift is n U_T ln 128 on the NMOS mirror and n U_T ln 64 on the PMOS mirror: side B of the pair has 8
(NMOS) or 4 (PMOS) units at one sixteenth of the current of side A, set by the ratios of the output
mirrors. At tt and 100 nA it measures 0.156 V and 0.141 V, which is n U_T ln 128 and n U_T ln 64 with
n = 1.25 and 1.31. tests/test_lc_shifted_diode.py holds it between the hand figures for n = 1.2 and
n = 1.5.

The amplifier's pair drains go into diodes, and two mirrors drive g: one sources the A-side current
(divided by 4) and one sinks the B-side current (multiplied by 4). The pull-down can then take g to
17 mV at 10 nA, ff_hot, where the 1.4/12 um NMOS input sits. A one-stage follower with its B device
diode-connected on g cannot, because its common source sits above g there.

### Ports

| port | direction | notes |
|---|---|---|
| in | signal input | into lc_nmirror, out of lc_pmirror |
| out | signal output | |
| ibias | bias input, 0.1 uA | sunk into an NMOS diode in both cells |
| VDD, VSS | supply | |
| lf, lb | loop break (lc_nmirror_shift, lc_pmirror_shift) | lf is the gate of MI, lb the node g |

### Devices

lc_nmirror (sg13_lv_nmos unless noted, one instance a finger where mismatch matters):

| device | w/l (um) | count | role |
|---|---|---|---|
| MI1, MI2 | 0.7/12 | 2 | input device, gate g, drain d |
| MO1, MO2 | 0.7/12 | 2 | output device, drain x |
| MCI1, MCI2 | 1.4/12 | 2 | input cascode, gate and drain on in |
| MCO1, MCO2 | 1.4/12 | 2 | output cascode, gate on in |
| NA1 | 2/1 | 1 | pair side A, gate on in |
| NB1..NB8 | 2/1 | 8 | pair side B, gate on g |
| MT | 1/2 | m=2 | pair tail, 0.2 uA |
| BN | 1/2 | 1 | bias diode on ibias |
| PDA, PLA (pmos) | 1/1 | m=4, m=1 | A side, sources I_A/4 into g |
| PDB, PMB (pmos) | 1/1 | m=1, m=4 | B side, 4 I_B |
| NDB, NLB | 0.5/1 | 1, 1 | B side, sinks 4 I_B from g |
| CL (pmos) | 0.15/0.13 | 1 | junction clamp, every terminal on in, well on VDD |
| CFF | cap_cmim 18.26 x 18.26 | 1 | 0.5 pF from in to g |

lc_pmirror is the mirror image: MI, MO, MCI and MCO are sg13_lv_pmos 1.5/2 um, two fingers each; the
pair is PA 2/0.5 (one unit) and PB 2/0.5 (four units) with a PMOS tail of 1/1 m=2 fed through BM and
BP; NDA 0.5/1 m=4 and NLA sink I_A/4 from g, NDB, NMB m=4, PDB and PLB source 4 I_B into g; CL is an
NMOS clamp with its junction to VSS; CFF is 0.5 pF.

The clamps are there because the benches drive the driver's input with an ideal source. Without
them the operating point at 2.41 uA settled on a latched state with the PMOS mirror off and its input
pulled to -5.6 V, where gate-induced drain leakage of the pair kept the latch.

### Loop and compensation

The input pin integrates the difference between the input current and MI's current, and g follows
the pin through the amplifier, a second integrator. By hand the amplifier (about 2 uS into the gate
node) is far slower than MI at 1 uA (54 uS at 125 C), so on its own it would leave the loop with
little margin at full scale. The 0.5 pF MIM from in to g carries the fast part of every step straight
onto g, and the amplifier only restores the shift. The loop is opened at MI's gate, the one node that
every path to MI passes through. Phase margin is 61 to 139 degrees from 10 nA to 2.41 uA at every
corner.

The steps still ring. After 10 -> 100 nA at ss_cold (record run) the output dips to 9.2 nA, peaks at
113.5 nA 0.77 us after the step, swings to 99.5 nA a microsecond later and then stays in the band.
An overshoot of 15 % of the step is more than a 75 degree margin explains. We have not isolated the
cause. Three candidates remain: the two integrators of the loop (the pin and the amplifier) with the
zero of CFF between them; the driver's overshoot, passed on by the DUT, since the driver is the same
cell; and the loop variant itself, which moves MI's gate capacitance off g and so flatters the
margin. The quick decks of row 8 in the iteration table point at the first: a slower amplifier
lowers the overshoot at 1 uA and a faster one raises it. A slow amplifier then leaves a tail of
several microseconds at 10 -> 100 nA, so a fixed amplifier speed cannot serve both ends of the
range.

### Results

From results.txt (harness lc.py, 2026-12-20, ngspice-45):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| error at 1 uA, N / P (%) | +0.009 / +0.005 | -0.196 / -0.141 | -0.796 / -0.140 | +0.300 / +0.167 | +0.110 / +0.028 |
| range error, N (%) | +0.416 (10 nA) | +0.203 (10 nA) | -0.796 (1 uA) | +0.415 (10 nA) | **+2.546** (10 nA) |
| range error, P (%) | +0.031 | -0.141 | **+1.123** (10 nA) | +0.167 | **+2.819** (10 nA) |
| input at 2.41 uA, N / P (V) | 0.727 / 0.514 | 0.711 / 0.366 | 0.842 / 0.353 | 0.628 / 0.704 | 0.784 / 0.652 |
| knee at 2.41 uA, N / P (V) | 0.427 / 0.308 | 0.334 / 0.264 | 0.354 / 0.255 | 0.376 / 0.310 | 0.557 / 0.357 |
| m_np / m_pn (V) | -0.012 / +0.065 | **-0.067** / +0.005 | -0.101 / -0.117 | +0.228 / +0.282 | -0.006 / +0.079 |
| 10 -> 100 nA, N (us / overshoot % / exits) | 1.62 / 15.1 / 1 | 1.41 / 14.9 / 1 | 2.10 / 13.4 / 1 | 1.31 / 16.1 / 1 | 2.52 / 4.1 / 1 |
| 100 nA -> 1 uA, N | 1.32 / 6.7 / 1 | 1.20 / 6.5 / 1 | 1.74 / 9.6 / 1 | 1.12 / 6.2 / 1 | 1.77 / 6.6 / 1 |
| 900 nA -> 1 uA, N | 0.90 / 7.8 / 1 | 0.80 / 7.7 / 1 | 1.30 / 8.5 / 1 | 0.74 / 7.7 / 1 | 1.20 / 7.5 / 1 |
| 1 uA -> 100 nA, N | 1.10 / 6.6 / 1 | 0.94 / 6.8 / 1 | 1.46 / 6.1 / 1 | 0.88 / 7.0 / 1 | 1.47 / 5.9 / 1 |
| start-up at 10 nA, N / P (us) | 26.4 / 28.9 | 22.6 / 25.3 | 32.7 / 24.2 | 21.1 / 23.4 | **no start / no start** |
| start-up at 1 uA, N / P (us) | 1.35 / 1.39 | 1.25 / 1.40 | 1.69 / 1.82 | 1.21 / 1.26 | 1.81 / 1.85 |
| phase margin, worst over 4 currents, N / P (deg) | 76.7 / 75.0 | 77.4 / 74.4 | 77.4 / 76.6 | 75.6 / 60.9 | 78.1 / 76.2 |
| Monte Carlo sigma/mean, N / P (%) | 2.44 / 3.00 | 2.98 / 3.68 | 1.90 / 2.32 | 2.97 / 3.71 | 1.87 / 2.35 |

The PMOS steps match the NMOS ones within 0.1 us and 1 % of overshoot. The worst Monte Carlo sigma
of the mirror, 3.71 % (PMOS, ff_cold), is sqrt(2) times the unit's, so a 12:17 of the same unit
would see about 3.71 x sqrt((1/12 + 1/17)/2) = 0.99 %, inside the 1.4 % budget. That scaling ignores
the amplifier's offset, which moves only the drains.

### Cost

| cell | gate area (um2) | MOS count | MIM (um2) | ibias (uA) | own draw beyond the signal at 1 uA (uA) |
|---|---|---|---|---|---|
| lc_nmirror | 135.8 | 33 | 333 | 0.1 | 0.28 to 0.40 |
| lc_pmirror | 43.0 | 31 | 333 | 0.1 | 0.51 to 0.85 |

### Iterations

Rows 1 to 5 and 7 to 9 come from quick decks built with the harness's own bench writer (DC at every
corner, or steps and start-up at ss_cold and ff_hot). Those decks lived in scratch/ and are not kept.
Row 6 is the harness run above.

| step | change | what moved | where it failed |
|---|---|---|---|
| 1 | one-stage follower, PMOS pair 8 x 4/0.5 at in against one unit diode-connected on g, MCI 0.7/12 | tt range +1.26 % | ss_cold: the tail had 12 mV left at 2.41 uA, in rose to 0.80 V, -1.36 % at 1 uA; ss_hot -4.1 %; latched operating point (clamps added) |
| 2 | pair drains into diodes, g driven by two mirrors; NMOS pair on the NMOS mirror | g reaches 20 mV at ff_hot | MI in triode at high current (d = 0.10 V at 2.41 uA, ss_cold): -1.3 % ss_cold, -4.8 % ss_hot at 1 uA |
| 3 | cascodes twice the input device's width | tt +0.41 %, ss_cold -0.22 % | side B of 8 x 10/0.5 um PMOS units at 6 nA: junction and drain leakage at 125 C moved the shift to 0.40 V, -14.5 % ss_hot, latched at ff_hot |
| 4 | pair units 2/1 and 2/0.5 um, tail 0.2 uA, current ratio 16 | within 1 % except ff_hot (N +3.75 %, P +5.6 %) and ss_hot P +2.4 % | m_np -0.059 V at ss_cold |
| 5 | PMOS cascodes halved in width | P ff_hot +2.8 % | the PMOS hot error is GIDL of MCO (gate at 1.0 V, drain at 0.16 V), so it scales with cascode width |
| 6 | NMOS side B 8 units (record) | N ff_hot +2.55 % | see results |
| 7 | NMOS side B 16 units | N ff_hot +1.98 % | m_pn -0.007 V at ss_cold, not taken |
| 8 | CFF 0.25, 1 and 2 pF, 0.5 pF from in to the rail, amplifier output branch x1/4 to x4, ibias 0.2 uA | overshoot from 24 % (0.25 pF) to 2 % (2 pF); a slower amplifier (branch x1/4) cuts the 100 nA -> 1 uA overshoot to 0.8 to 2.3 %, a faster one (ibias 0.2 uA) raises it to 11 % | no variant without a band exit; 2 pF and the slow amplifier take 6 to 7 us for 10 -> 100 nA at ff_hot; only the 0.25 pF CFF starts at 10 nA, ff_hot, within 40 us (33 us), with 24 % overshoot and three band exits |
| 9 | NMOS cascodes 0.7/6 um (a quarter of the gate area on the pin) | start-up at 10 nA, ss_cold 19 us | ff_hot: NMOS still no start in 40 us, PMOS 38.8 us; 10 -> 100 nA overshoot 20 % at ss_cold |

### Verdict

The shifted diode does not hold every unit row. It improves the hot low end from +65.8 % and +13.5 %
(drawn cells) to +2.55 % (NMOS) and +2.82 % (PMOS) at 10 nA, ff_hot, and holds the 1 uA error, the
10 -> 100 nA settling time, the loop margins and the Monte Carlo budget at every corner. It misses on
the following rows:

- Range error at ff_hot (N +2.55 %, P +2.82 %) and ss_hot (P +1.12 %), all at 10 nA. At 10 nA, ff_hot,
  g sits at 17 mV and the pin at 0.17 V must hold both MI's drain (0.137 V) and the diode-connected
  MCI (36 mV, about 1 U_T), so MCI leaves saturation and MCO's drain, 0.83 V higher, lifts x 30 mV
  above d (start-up deck of the record run, operating point).
  A larger shift cures this but is PTAT, and each factor of 2 in the pair ratio cost 12 mV of m_pn
  at ss_cold (rows 6 and 7 of the iterations). On the PMOS mirror the error is GIDL of MCO (0.7 nS from out at 10 nA with the 6 um cascode
  of row 4, which halving the width halved), and ss_cold needs that width to keep MI out of triode
  (MI's drain is 0.11 V from VDD at 2.41 uA).
- Headroom m_np at ss_cold (-0.067 V). The PMOS input sits at 0.366 V (VSG of 0.60 V on the 1.5/2 um device plus a 0.11 V
  shift) and the NMOS output's knee is 0.334 V, because x sits at d (0.21 V at 2.41 uA, record deck at
  its operating point) and MCO needs about 0.12 V above it.
- Steps to and from 1 uA ring out of the band once (overshoot 6 to 10 %) although they settle in
  0.74 to 1.77 us. The 10 -> 100 nA step settles in 1.3 to 2.5 us but with 4 to 17 % overshoot.
- Start-up at 10 nA, ff_hot, is not seen within 40 us (output at 9.79 of 10.55 nA at the window's end).
  Until the pin is a shift above g, the amplifier holds g at 0 V, where MI leaks 5.7 nA, so only about
  4 nA of the 10 nA charges the pin and CFF to 0.17 V. A 0.25 pF CFF starts in 33 us but overshoots by
  24 % with three band exits.

Record for signoff's out_of_reach:

shifted diode (study/low_current_125c/shifted_diode, 2026-12-20): NMOS +2.55 % ff_hot, PMOS +2.82 % ff_hot (range, 10 nA), misses headroom m_np at ss_cold (-0.067 V), 1 uA steps leave the band once, no start at 10 nA ff_hot within 40 us

## 7. Decision

The issue asked for an attempt that holds every unit row at every corner on the schematic: the gain
and range rows, settling after 10 -> 100 nA and after the 1 uA steps without ringing out of the band
(the rule of the architecture, section 2.1, which section 2.4 carries over to any loop), the headroom
budget at ss_cold, start-up from zero, the Monte Carlo budget of a 12:17 of the same unit, and phase
margin. None does:

| row | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|
| error at 1 uA | held (-0.464 % at ss_cold) | held (-0.261 %) | held (-0.796 %) |
| range error, every corner | held (+0.411 %) | held (+0.917 %) | missed (+2.819 %, ff_hot) |
| 10 -> 100 nA, <= 5 us | held (2.40 us) | missed (8.24 us, ff_hot) | held (2.52 us) |
| 1 uA steps in the band | missed (1 to 2 exits) | missed (1 exit in 20 of 30) | missed (1 exit on every step) |
| m_np, m_pn at ss_cold | held (+0.162 / +0.100 V) | missed (m_pn -0.024 V) | missed (m_np -0.067 V) |
| start-up from zero | held (25.1 us worst) | missed at 10 nA, every corner | missed at 10 nA, ff_hot |
| 12:17 sigma within 1.4 % | missed (1.63 %, ss_cold) | on the budget (1.39 %, ss_cold), tt not converged | held (0.99 %, scaled) |
| phase margin >= 45 degrees | held (46.0 worst) | held (47.6 worst) | held (60.9 worst) |

So the SG13G2 rows nmirror_gain_err_range and pmirror_gain_err_range stay printed unmet with the
drawn cells' signoff figures (+65.4 % and +13.3 % at ff_hot), and carry the three records in their
out_of_reach lists (signoff/butterfly_sg13g2.toml). The sizing model gains no budgets for an
attempt, and the cells are not redrawn.

Attempt 1 is the nearest. Its range figures are met, and its misses are a loop that rings once at
1 uA and an NMOS unit too small for the Monte Carlo budget. A larger stack lowers that unit's voltage
at 10 nA, ff_hot, where the equalised drains must already agree within 0.35 mV, and the deeper stacks
tried did not converge reliably in ngspice. Its DC runs also found more than one operating point at
some currents (the head of its results.txt lists them). That has to be understood before any redraw.

## 8. The 12:17 at 0.59 nA a unit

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
weight at tt and the cold corners and misses at both hot corners: about as much as the passive
twiddle of the topology run at ss_hot (+5.607 %), and far more at ff_hot (+8.549 %).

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

## 9. Runs

Every deck of this note runs from `study/low_current_125c/Makefile` (`make -C study/low_current_125c`
runs every folder, `make -C study/low_current_125c NAME` one of them), with PDK_ROOT set, one thread
per ngspice run and two runs at a time. All runs are of 2026-12-20 with ngspice-45, on a machine
shared with other runs, so wall times are rough.

| run | folder | made by | figures |
|---|---|---|---|
| the bound run | `bound/` | `make` (run_bound.py on the decks of write_decks.py), about 26 min | section 1, `bound/results.txt` |
| the drawn reference | `drawn/` | `python3 ../harness/lc.py`, 2 to 3 min | section 3, `drawn/results.txt` |
| attempt 1 | `drain_equalised/` | `python3 record.py dc loop points steps start` and `python3 record.py report`, with the harness's benches and measures in smaller decks; Monte Carlo from the harness's own mc decks | section 4, `drain_equalised/results.txt` |
| attempt 2 | `regulated_input/` | `python3 ../harness/lc.py`, rerun with the harness that prints 'no op' for a Monte Carlo corner reached by the transient fallback, about 40 min | section 5, `regulated_input/results.txt` |
| attempt 3 | `shifted_diode/` | `python3 ../harness/lc.py`, 23.5 min | section 6, `shifted_diode/results.txt` |
| the 12:17 runs | `twiddle_1217/` | `twiddle.py` and `sky130.py` in split runs (weight, steps and loop gain, then Monte Carlo one deck a sample), collected with `--collect`; `make` runs the same decks whole | section 8, `twiddle_1217/results.txt` and `results_sky130.txt` |
| the mismatch check | `tests/cases/sizing/mc_narrow_sg13g2.sp` | `pytest -s tests/test_sizing_mc.py` | section 2 |

Scratch runs of each attempt (device sweeps, single corners, trial sizes) were not kept, and the
figures of the iteration tables that come from them are for orientation only.

Not run: extraction of any attempt, the capacitor corners (cap_bcs, cap_wcs), more than 40 Monte
Carlo samples, Monte Carlo seeds other than 1 (all corners draw the same samples), and the SKY130
attempts beyond the 12:17 of section 8.
