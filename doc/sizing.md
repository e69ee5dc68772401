# Sizing model and topology decision

The unit mirrors stay self-cascodes on both kits, and the twiddle's 12:17 mirror is passive on both
kits, with its inputs pulled out of PMOS diodes. No follower made from the project's devices keeps
the PMOS input device saturated at 10 nA at 125 C, so the buffered gate of the architecture, section
2.1, is not used (the design review table, row P3). On the schematic of both kits the passive twiddle
stays inside the Monte Carlo row, and inside the settling row in the step form that signoff runs,
but it misses the 1.4 % mismatch budget on both, and on SG13G2 it misses the weight row at the hot
corners. Every budget that no candidate meets is listed in section 7, and the rows it endangers
stand in signoff/pending.

The sizes come from `sutmirrorlib/sizing.py`, a numpy model of the mirrors fitted to ngspice runs
of single fingers, and the topologies from the two topology notes ("SKY130 topology study" and
"SG13G2 topology of the unit mirror and the 12:17 twiddle mirror"). The model is a designer's tool.
Every row is still judged by signoff on the extracted netlists.

## 1. Model

One finger of drawn width w and length l is an EKV transistor referred to its bulk (magnitudes for
PMOS, referred to the well):

    n(vg)  = n + dn (vg - vt)
    vp     = (vg - vt + sigma (vd - vs)) / n(vg)
    I      = i0 [F((vp - vs)/UT) - F((vp - vd)/UT)] (1 + lam (vd - vs)) / (1 + theta sqrt(F((vp - vs)/UT)))
    F(x)   = ln^2(1 + e^(x/2))

sigma is drain-induced barrier lowering and lam channel-length modulation. dn and theta let the
slope factor move across the window and the current bend over in strong inversion. The SKY130 pfet
needs both, because its slope factor climbs from about 1.7 to 2.2 between 0.1 nA and 1 uA a finger.
Each finger also carries its gate capacitance against its own drain current, its drain capacitance
at 10 nA, and its drain junction leakage against drain voltage. A unit is a self-cascode of a bottom
device (4 fingers) and a top device (4 nf fingers), as the cells draw it, or a simple device. The
mid node of a self-cascode, the diode voltage and the next cell's diode are solved by bisection.

| term | how the model uses it |
|---|---|
| copy error | input diode solved at each current, output into the complementary unit's diode, drain leakage of both sides included |
| 1 % settling | ideal step on the input pin, the diode node integrated over its own voltage, then the next cell's diode on a 5 ns grid, whose swing charges the output's drain capacitance (the form of the signoff step benches) |
| mismatch | sigma(I)/I of the unit's bottom device of k fingers, sqrt(((gm/I A_VT)^2 + A_beta^2) / (W L k) + ((S_W sigma_W / W)^2 + (S_L sigma_L / L)^2) / k), ratio sigma = that times sqrt(1/m + 1/n) (section 3.2) |
| headroom | VSG of the PMOS diode at 2.41 uA plus the NMOS output's knee (1 % below its value at the load's voltage) |
| off current | one unit at VGS = 0 with its drain at VDD |
| buffered gate | optional follower from the table (`--follower`): lift of the input drain, input node capacitance, and the damping of the loop, zeta = sqrt(w_gate / w_in) / 2 |

### 1.1 Fit

The parameters of every finger come from `tests/cases/sizing/fit.py`, which runs
`tests/cases/sizing/fit_sky130.sp` or `fit_sg13g2.sp` at tt, ss and ff at the temperatures of the
corners, fits the DC terms with a Levenberg-Marquardt search in numpy, and writes
`tests/cases/sizing/params_KIT.toml`. Only the tables are committed, never the sweeps. The committed
tables come from the fit runs of 2026-12-19 (ngspice-45). A fresh `fit.py --kit sky130` and
`fit.py --kit sg13g2` on a clean clone on 2026-12-20 wrote both tables again byte for byte, apart
from the date in their run line, in 616 s and 490 s (159 s and 29 s of ngspice). The mismatch
section and the sensitivities of the SG13G2 table are from `fit.py --kit sg13g2 --mismatch-only`
on 2026-12-20 (14 s), which kept the device entries of the 2026-12-19 run. A full `fit.py --kit
sg13g2` run the same day, on a machine shared with other ngspice jobs, did not repeat them byte for
byte: 91 of 240 entries moved, most in the sixth digit, the worst fit (nmos 2/0.13 um at ff_cold)
by a factor of 10 in i0 with vt and theta moving to match. We have not found the cause, and that
run's table was not kept.

- **DC.** Transfer curves at vds = 0.05 V, vdd/2 and vdd and with the source 0.2 and 0.4 V above
  the bulk, from 0.1 nA to 2 uA a finger, and gds/I of the output curves from 0.15 V up at the gate
  voltages of 10 nA, 100 nA and 1 uA, with their own weight. The fit starts from three values of dn
  and keeps the best.
- **Capacitance.** A 1 MHz AC on the gate (then the drain) at 25 mV steps of the gate. The table
  holds cgg at 10 pA to 1 uA a finger.
- **Junction leakage.** The least bulk current over the gate sweep at each drain voltage. The bulk
  current at VGS = 0 and the full supply is mostly gate-induced drain leakage, and at high current
  it holds impact ionisation, neither of which a mirror's drain carries like a junction. SKY130
  fingers carry the junctions of a row-end strip (0.29 um by w), more than the half inner strip
  that the library's netlist and extraction give a finger of the cells (the design review table,
  row P4).
- **Mismatch.** 40 fixed seeds of five pairs at three sizes, with the kits' mismatch sections
  (tt_mm for SKY130, mos_tt_mismatch for SG13G2), in weak and strong inversion. A_VT and A_beta are
  per device, so a pair differs by sqrt(2) times the sigma they give. On SG13G2 the share of the
  kit's width and length draws is taken out of each point's variance before the regression
  (section 3.2).
- **Sensitivity.** On SG13G2 a third deck in `fit_sg13g2.sp` runs every size drawn, 0.1 % wider and
  0.1 % longer at tt and vds = vdd/2. The table holds d ln I / d ln w and d ln l of each size at
  0.1 nA to 1 uA a finger. `fit.py --mismatch-only` runs only the mismatch and sensitivity decks
  and keeps the device entries of the committed table as they are.
- **gmin.** 1e-15 S, as the signoff configurations now set it (the design review table, row P1).
- **Grid.** SKY130 w of 1, 2 and 6 um and l of 0.5 to 15 um (its model bins end at 20.2 um);
  SG13G2 w of 0.3, 0.8 and 2 um and l of 0.13 to 30 um. The model picks only from this grid.

## 2. Budgets

The model judges each budget at every corner and prints the worst one with its corner
(`python -m sutmirrorlib.sizing --kit KIT --cell CELL`). The limits are those of the architecture,
section 2.3, and the same for both kits.

| budget | limit | how the model evaluates it |
|---|---|---|
| error, worst 10 nA..1 uA | +-0.5 % a unit stage, +-0.8 % for the twiddle (against 0.70711) | 13 log-spaced currents |
| error at 1 uA | the same allocation | the binding row's point |
| 1 % settling, 10 to 100 nA | 3.45 us (6.9 tau of 0.5 us, one stage) | as the signoff step bench |
| tau at 100 nA | 0.5 us, printed | C/gm of the node |
| sigma of the ratio at 100 nA | 1.4 % | one bottom device a unit, with the kit's width and length terms |
| t_settle x sigma^2 | 2e-9 s | the two above |
| headroom margin at 2.41 uA | >= 0 V at every corner | VDD - 0.1 V - VSG_p - knee of the NMOS output |
| off current of a unit | 1.5 % of the least current a unit carries (10 nA / units of the input) | VGS = 0, drain at VDD |
| loop damping (buffered gate only) | zeta >= 0.83 at 10 nA and 1 uA, so that the overshoot stays under 1 % | small-signal loop |

Note that the model judges the headroom budget at every corner, not only at ss_cold, because the
SG13G2 NMOS is short at ss_hot (the SG13G2 unit-mirror study, section 7.4).

With `--pick` the model searches every size of its grid for the unit (one finger width, the bottom
device at 4 fingers, the top at 4 nf fingers with nf from 1 to 30) and ranks the candidates. A
candidate that meets every budget wins by the smallest gate area. When none does, the candidate that
misses the fewest hard budgets wins (error at 1 uA, settling and headroom, whose miss fails a row
or leaves a stage that cannot pass full scale), then the one that misses the fewest budgets, then
the one whose worst miss is smallest. A unit mirror may spend 400 um2 of gate and a twiddle
1000 um2. The search takes about a minute for 500 to 1000 candidates.

## 3. Model against ngspice

`tests/test_sizing_ngspice.py` runs in CI. It compares the model with ngspice decks that load the
kits' models themselves and take their sizes from the cell descriptions
(`tests/cases/sizing/ref_sky130.sp`, `ref_sg13g2.sp` and the range-end decks). Each weight must agree
within 5 % of its own value, so that a factor of 2 or a swapped sign fails by far, and each step
within 30 % of ngspice's 1 % time. The figures below are from the comparison run,
`pytest -s tests/test_sizing_ngspice.py` on 2026-12-20 with ngspice-45, the committed tables and the
cells as drawn after the resize of section 5. The same command was run again on 2026-12-20 after the
SKY130 netlist gained the drawn junctions. The SKY130 steps and hot points below are from that run,
and the weights at tt did not move in the digits shown.

Weights at tt, output into the next cell's diode. Every one of the 36 agrees within 5 % of its
weight. The largest differences are:

| kit | weight | current | model | ngspice |
|---|---|---|---|---|
| SKY130 | unit NMOS copy (1) | 10 nA | 1.00348 | 1.00193 |
| SKY130 | tap (1) | 10 nA | 1.00348 | 1.00193 |
| SKY130 | negative cell (-1) | 10 nA | -1.00158 | -1.00109 |
| SKY130 | 12:17 NMOS | 100 nA | 0.708041 | 0.707135 |
| SG13G2 | 12:17 NMOS | 10 nA | 0.807341 | 0.817442 |
| SG13G2 | 12:17 PMOS | 10 nA | 0.710022 | 0.720264 |
| SG13G2 | negative cell (-1) | 1 uA | -1.00126 | -1.0017 |

1 % settling after an ideal 10 nA to 100 nA step on the input pin, tt:

| kit | cell | model (us) | ngspice (us) |
|---|---|---|---|
| SKY130 | unit_nmirror | 2.225 | 2.018 |
| SKY130 | unit_pmirror | 2.055 | 1.803 |
| SG13G2 | unit_nmirror | 1.015 | 0.9127 |
| SG13G2 | unit_pmirror | 0.535 | 0.5235 |

The step needs the next cell's diode. An earlier form of the model without it gave 0.298 us for the
SG13G2 PMOS against 0.524 us (a scratch run during this work, not kept), because that diode's swing
of about 0.1 V pulls a few nA through the output's drain capacitance, more than the 0.9 nA band.

Headroom margin at 2.41 uA of the SG13G2 study's cells, NMOS (f) and PMOS (c), against the headroom
bench of the SG13G2 unit-mirror study (ngspice). The test holds each corner to 30 mV.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| model (V) | 0.201 | 0.099 | -0.036 | 0.426 | 0.299 |
| study (V) | 0.216 | 0.103 | -0.034 | 0.446 | 0.322 |

The 12:17 mirror of the range-end probe (10 nA at ss and ff at 125 C, and 2.41 uA at ss, -40 C) is
compared the same way. The cold points agree. The eight hot points miss and stand as listed misses
in the test:

| kit | polarity | ss_hot model / ngspice | ff_hot model / ngspice |
|---|---|---|---|
| SKY130 | NMOS | 0.770638 / 0.709314 | 0.780165 / 0.711367 |
| SKY130 | PMOS | 0.744472 / 0.708579 | 0.75546 / 0.709413 |
| SG13G2 | NMOS | 1.84204 / 1.66981 | 11.9906 / 9.32069 |
| SG13G2 | PMOS | 2.00584 / 1.96595 | 4.19034 / 2.73061 |

- **SKY130.** The model carries the junctions of a row-end strip, 16 to 53 pA a finger at 125 C.
  The library's netlist now gives every finger its drawn strips, as extraction does, and a finger
  of the cells shares inner strips, of which only the ends meet the field. These leak far less, so
  the junctions move the ngspice weights by 0.02 to 0.38 % and the model's hot figures stay high
  (the note "Range-end probe of the 12:17 mirror", section "SKY130 with the drawn junctions"). The
  miss now lies in the strip geometry of the fit. The topology runs keep their own cells, which
  have no junctions.
- **SG13G2.** Both sides leak, and the weight is set by the leakage. The model is 2 to 53 % off
  there, so its hot figures on this kit are a guide to the sign and size, not a judge.

### 3.1 Fit quality

The tables carry the fit quality of each entry as a comment. Over the window of 0.1 nA to 2 uA a
finger, the worst log-current error, as a median over the sizes of one corner, is 10 to 23 % on
SG13G2 (worst single entries at L = 0.13 um), 22 to 45 % for the SKY130 nfet and 50 to 225 % for
the SKY130 pfet, whose slope factor moves more than the model's form allows. Ratios come out
closer than currents, because both sides of a mirror share the error, as the comparison above
shows. Absolute currents of the SKY130 pfet, and with them its diode voltages, are the weakest part
of the model. gds/I at 1 uA of the drawn sizes is within 68 % of ngspice on SKY130 and within 40 %
on SG13G2, and the off current at ff_hot within 5 % for every drawn size but the SKY130 pfets, whose
channel leaks femtoamperes (the report of the fit runs).

Mismatch coefficients from 40 seeds of five pairs at three sizes each (per device, at tt). The
SKY130 rows are from the fit run of 2026-12-19, the SG13G2 rows from `fit.py --kit sg13g2
--mismatch-only` on 2026-12-20, which took the kit's width and length terms out first:

| kit | device | A_VT (mV um) | A_beta (% um) | kit's own values (mV um, % um) |
|---|---|---|---|---|
| SKY130 | nfet_01v8 | 3.972 | 0.30 | threshold term only |
| SKY130 | pfet_01v8 | 5.727 | 0.55 | threshold term only |
| SG13G2 | sg13_lv_nmos | 3.915 | 0.566 (1.00 before) | 3.9, 0.5 |
| SG13G2 | sg13_lv_pmos | 2.111 | 0.299 (0.55 before) | 2.2, 0.33 |

The SKY130 kit draws threshold mismatch only, with a factor that depends on the geometry, so its
A_beta is what the model's shape leaves and the nfet's A_VT moves from 5.12 to 3.37 mV um over the
three sizes. On SG13G2 the fit's A_beta had taken up the width and length draws at the fitted sizes.
With them taken out, A_VT lands within 4 % and A_beta within 13 % of the kit's own delvto and
factuo coefficients (sg13g2_moslv_mismatch.lib), which the regression never reads.

### 3.2 Width and length terms

The SG13G2 mismatch models draw the width and length of every instance once, beside the threshold
and mobility terms that scale with 1/sqrt(m W L). The draws do not shrink with area, and an instance
with m > 1 takes one draw for all its fingers. The model reads the two sigmas from the kit files
(`sutmirrorlib/kitmismatch.py`, file names in the kit tables `sutmirrorlib/kits/`) and gives every
finger its own draw, as the drawn layout has:

    sigma(I)/I = sqrt( ((gm/I A_VT)^2 + A_beta^2) / (W L k) + ((S_W sigma_W / W)^2 + (S_L sigma_L / L)^2) / k )

for k fingers of W/L in parallel, or in series with L the length of one finger. S_W and S_L are
d ln I / d ln W and d ln L of one finger at its own current, from the fit's sensitivity deck.

| kit | device | sigma_W (nm) | sigma_L (nm) | source |
|---|---|---|---|---|
| SG13G2 | sg13_lv_nmos | 4 | 2 | sg13g2_lv_nmos_dw_mm, _dl_mm in sg13g2_moslv_mismatch.lib, drawn by agauss on w and l in sg13g2_moslv_mod_mismatch.lib |
| SG13G2 | sg13_lv_pmos | 4 | 2 | sg13g2_lv_pmos_dw_mm, _dl_mm, the same files |
| SKY130 | nfet_01v8 | 0 | 0 | combined/continuous/models_fet.spice: the subcircuit draws only sw_mm_vth0 |
| SKY130 | pfet_01v8 | 0 | 0 | the same file |

The reader fails on a missing file, parameter or subcircuit, on a value it cannot parse, and on a
draw of w or l in a form it does not know. It returns 0 only where it has found the subcircuit and
no draw on w or l, as on SKY130. SKY130's sw_activecd and sw_polycd vary w and l in its mc corner,
once for the whole die, which is process spread and not mismatch.

PSP's gains are not 1. Over the fitted sizes with l of 2 um and up, S_W is 0.86 to 1.10 for the lv
PMOS and 0.52 to 1.30 for the lv NMOS, and S_L is -0.81 to -1.02 (PMOS) and -0.20 to -0.96 (NMOS).
The 0.15 um PMOS, below the table's widths, reaches S_W = 1.41 at 5.9 nA and falls to 0.96 at 1 uA.
At l = 0.13 um the NMOS has S_L of +2.1 to +4.2 (reverse short-channel effect), so a minimum-length
NMOS finger moves by up to 6 % of its current per sigma of length. The model uses PSP's gains.

`tests/test_sizing_mc.py` checks the model against a Monte Carlo of one-finger mirrors
(`tests/cases/sizing/mc_narrow_sg13g2.sp`, tt with mos_tt_mismatch, seed 1, 200 pairs of each set,
outputs saturated). 0.15 um is outside the fitted table, so for that set gm/I and the gains come from
nominal diodes in the same deck (mm_ok=0). The figures are the ratio sigma of a 1:1 pair, from
`pytest -s tests/test_sizing_mc.py` on 2026-12-20 with ngspice-45:

| device | current | Monte Carlo (%) | model (%) | model without the terms (%) | model with unit gains (%) |
|---|---|---|---|---|---|
| sg13_lv_pmos 0.3/15 um | 5.9 nA | 3.262 | 3.264 | 2.705 | 3.297 |
| sg13_lv_pmos 0.3/15 um | 100 nA | 1.940 | 1.919 | 0.902 | 2.090 |
| sg13_lv_pmos 0.3/15 um | 1 uA | 1.687 | 1.681 | 0.359 | 1.920 |
| sg13_lv_nmos 0.3/15 um | 5.9 nA | 6.433 | 6.448 | 6.340 | 6.614 |
| sg13_lv_nmos 0.3/15 um | 100 nA | 3.200 | 3.247 | 2.825 | 3.397 |
| sg13_lv_nmos 0.3/15 um | 1 uA | 2.214 | 2.094 | 1.002 | 2.135 |
| sg13_lv_pmos 0.15/8 um | 5.9 nA | 7.864 | 7.473 | 5.266 | 6.478 |
| sg13_lv_pmos 0.15/8 um | 100 nA | 4.681 | 4.555 | 1.749 | 4.157 |
| sg13_lv_pmos 0.15/8 um | 1 uA | 3.649 | 3.659 | 0.625 | 3.823 |

The sample sigma of 200 pairs scatters by 5.0 % of itself, so the test allows 15 %. Every point
with the terms is inside (the test also runs 10 nA), and at 1 uA the model without them is 55 to
83 % low. With unit gains the 0.15/8 um PMOS falls 17.6 % under the Monte Carlo at 5.9 nA, outside
the band, so the Monte Carlo confirms PSP's S_W of 1.41 at that narrow width in weak inversion. For
the 0.3/15 um PMOS at 1 uA the unit gain reads 13.8 % over, inside the band, so 200 pairs do not
separate PSP's 0.87 from 1 there. That check stays in the test as a listed miss.

## 4. Range ends

The range-end probe ("Range-end probe of the 12:17 mirror") ran the 12:17 mirror of the drawn units
on both kits before any sizing. Its findings set the rest of this step:

- On SKY130 the 12:17 PMOS holds its weight at 10 nA at 125 C once gmin is 1e-15 S. At ngspice's
  default gmin it read +2.7 to +4.2 %, so both signoff configurations now set gmin (row P1).
- On SG13G2 one PMOS unit of the unit mirror leaks 1.5 to 3.5 nA at 125 C, more than the 0.59 nA it
  carries in the twiddle, so the twiddle needs a unit of its own on that kit. The NMOS confirms
  finding R1.
- Full scale at ss, -40 C leaves headroom on both kits.

## 5. Sizing of the cells

### 5.1 SKY130

The model's picks for both unit mirrors keep the self-cascode. They beat the sizes drawn before on
gate area, on the range and settling budgets and, for the NMOS, on mismatch, and they pay with
headroom (117 mV down to 28 mV) and, for the PMOS, with a larger error at 1 uA that stays inside its
allocation. Both cells are now drawn at the picks. The NMOS moves from bottom 2/8 um and top
2/1 um (nf 5) to bottom 1/15 um and top 1/0.75 um (nf 4). The PMOS keeps its bottom of 6/3 um and
drops its top from nf 5 to nf 1 (6/0.75 um).

| budget | limit | unit_nmirror, was | unit_nmirror, drawn | unit_pmirror, was | unit_pmirror, drawn |
|---|---|---|---|---|---|
| gate area (um2) | 400 | 208 | 144 | 324 | 180 |
| error, worst 10 nA..1 uA (%) | 0.5 | 2.062 (ff_hot) | 0.9093 (ff_hot) | 1.537 (ff_hot) | 0.652 (ff_hot) |
| error at 1 uA (%) | 0.5 | -0.3692 (ss_cold) | -0.3285 (ss_cold) | 0.06391 (ff_hot) | 0.3153 (ff_hot) |
| 1 % settling 10 to 100 nA (us) | 3.45 | 3.32 (ss_hot) | 2.74 (ss_hot) | 3.72 (ss_hot) | 2.055 (tt) |
| sigma of the ratio at 100 nA (%) | 1.4 | 2.019 (ff_cold) | 1.663 (ff_cold) | 1.939 (ss_cold) | 1.938 (ss_cold) |
| t_settle x sigma^2 (s) | 2e-9 | 9.597e-10 | 5.171e-10 | 1.218e-9 | 7.23e-10 |
| headroom margin at 2.41 uA (V) | >= 0 | 0.1167 (ss_cold) | 0.02806 (ss_cold) | 0.1167 (ss_cold) | 0.02806 (ss_cold) |
| off current, share of 10 nA (%) | 1.5 | 0.3737 (ff_hot) | 0.08757 (ff_hot) | 0.0005349 (ff_hot) | 0.0004761 (ff_hot) |

The "was" columns are the model run of 2026-12-19 on the sizes of candidate (c) of the SKY130
unit-mirror study, and the "drawn" columns the model run of 2026-12-20 on the new sizes, each cell
with the other as drawn at the same time. The headroom margin belongs to the pair, so both cells
show the same figure. The picks still miss two budgets: the hot low end (0.9093 and 0.652 %, against a model that overstates the
SKY130 hot end, section 3) and the mismatch budget (1.663 and 1.938 %). The mismatch budget is the
twiddle's and has no row for a unit mirror. The headroom margin shrinks to 28 mV, and no ngspice run
has checked that figure for these sizes.

Signoff judges the drawn cells on their extracted netlists. The signoff run of the resized SKY130
unit mirrors (`signoff run signoff/butterfly_sky130.toml -j 2`, 2026-12-20, gmin 1e-15) passed DRC,
LVS and extraction and met every unit-mirror row at every corner:

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nmirror_gain_err (%) | -0.00559968 | -0.536691 | -0.0338631 | 0.038578 | 0.241154 |
| pmirror_gain_err (%) | -0.0616254 | -0.259749 | -0.0632035 | -0.0590756 | 0.0760331 |
| nmirror_settle (us) | 2.30552 | 2.08035 | 2.73757 | 2.02542 | 2.69344 |
| pmirror_settle (us) | 1.9442 | 1.78021 | 2.12277 | 1.75638 | 2.09091 |
| nmirror_gain_err_range (%) | 0.192087 | -0.536691 | 0.142336 | 0.260772 | 0.242378 |
| pmirror_gain_err_range (%) | 0.152506 | -0.259749 | 0.238684 | 0.0990111 | 0.345406 |

The cells are 1340 um2 (unit_nmirror) and 539.94 um2 (unit_pmirror) in that run. Before the resize
they were 1108 and 947 um2, with a worst range error of 0.697 % and settling up to 3.668 us (the
first slice's signoff run, at the default gmin). The NMOS row is longer because its bottom device is
15 um long. The NMOS gain error at 1 uA at ss_cold, -0.536691 %, is over the 0.5 % allocation and
inside the 1 % row.

Those settling figures come from step benches with the ideal step on the DUT pin. Since the repair
of the step benches (the design review table, row S1) the DUT is driven through the complementary
unit mirror and the time still counts from the ideal step's midpoint, so the driver's delay is
included. The signoff run of 2026-12-20 with the driven benches (`signoff run
signoff/butterfly_sky130.toml`) gave, in us:

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nmirror_settle | 3.10702 | 2.83796 | 3.57584 | 2.77574 | 3.51945 |
| pmirror_settle | 3.05989 | 2.77576 | 3.51147 | 2.71765 | 3.45672 |

Both rows still hold at every corner, with 1.42 us to spare at ss_hot. The gain rows did not move.

### 5.2 SG13G2

The cells stay at their drawn sizes, NMOS (f) and PMOS (c) of the SG13G2 unit-mirror study. No size
of the model's grid meets every budget, and the picks were not drawn:

| cell | model's pick | what it gains | why it is not drawn |
|---|---|---|---|
| unit_nmirror | w 0.3 um, bottom l 30, top l 4 (nf 4), 110.4 um2 of gate | sigma 1.651 % against 2.881 %, a hot low end of 46.37 % against 87.13 %, settling 3.02 us | headroom -93 mV at ss_hot |
| unit_pmirror | w 0.8 um, bottom l 0.9, top l 0.5 (nf 6), 25 um2 of gate | headroom +24 mV at ss_hot | ratio sigma 5.932 % against 3.653 %, and a hot low end of 43.92 % against 25.48 % |

These are the picks of `python -m sutmirrorlib.sizing --kit sg13g2 --cell CELL --pick` on
2026-12-20 with the width and length terms. The NMOS pick before the terms (the model run of
2026-12-19) was w 0.8 um, bottom l 30, top l 0.9 (nf 30), 364.8 um2 of gate, which met the sigma
budget at 1.369 %. With the terms it reads 1.408 %, over the 1.4 % budget, and misses four budgets
(1 % settling 6.25 us at ss_hot among them), so the search now ranks it behind the smaller unit.

The drawn cells as the model sees them:

| budget | limit | unit_nmirror | unit_pmirror |
|---|---|---|---|
| error, worst 10 nA..1 uA (%) | 0.5 | 87.13 (ff_hot) | 25.48 (ff_hot) |
| error at 1 uA (%) | 0.5 | 0.5348 (ff_hot) | 0.4036 (ff_cold) |
| 1 % settling 10 to 100 nA (us) | 3.45 | 1.33 (ss_hot) | 0.715 (ss_hot) |
| sigma of the ratio at 100 nA (%) | 1.4 | 2.881 (ff_cold) | 3.653 (ss_cold) |
| t_settle x sigma^2 (s) | 2e-9 | 6.973e-10 | 5.872e-10 |
| headroom margin at 2.41 uA (V) | >= 0 | -0.03629 (ss_hot) | -0.03626 (ss_hot) |
| off current, share of 10 nA (%) | 1.5 | 94.62 (ff_hot) | 13.07 (ff_hot) |

The sigma and t_settle x sigma^2 rows are from `python -m sutmirrorlib.sizing --kit sg13g2 --cell
unit_nmirror` (and unit_pmirror) on 2026-12-20 with the width and length terms (section 3.2), and
the other rows did not move. Before the terms the two cells read 2.809 and 3.648 % of sigma and
6.629e-10 and 5.855e-10 s. The SKY130 figures of section 5.1 do not change, because that kit draws
no width or length offset and its table was not refitted.

The off-current budget is met by no NMOS of the grid at ff, 125 C, where even the model's pick
leaks 86.47 % of 10 nA. That is finding R1 on a unit mirror, and it is why the NMOS range row
stays open.

### 5.3 Twiddle

The twiddle cell comes with the blocks (build order step 5). The model's picks over its grid, 17:12
with four branches, none meeting every budget (the model run of 2026-12-19):

| kit | units | pick | misses |
|---|---|---|---|
| SKY130 | simple | PMOS 1/2 um, 520 um2 | hot low end 3.049 %, settling 4.91 us, sigma 2.331 % |
| SKY130 | self-cascode | PMOS bottom 1/3 um, top 1/0.5 um, 910 um2 | hot low end 1.812 %, settling 8.565 us, sigma 1.87 % |
| SG13G2 | simple | PMOS 0.3/8 um, 624 um2 | hot low end 51.85 %, settling 5.91 us, off current 32.71 % |
| SG13G2 | self-cascode | PMOS bottom 0.3/4 um, top 0.3/0.9 um, 382.2 um2 | hot low end 67.59 %, off current 50.2 % |

With the width and length terms (the model run of 2026-12-20) the two SG13G2 picks stay the same
and still meet the sigma budget, at 0.9186 % (simple, 0.8824 % before) and 1.278 % (self-cascode,
1.252 % before), with t_settle x sigma^2 of 3.295e-10 and 3.464e-10 s (3.041e-10 and 3.324e-10 s
before). The SKY130 picks do not move.

The topology runs sized their passive twiddles with ngspice at units outside the model's grid, and
those figures decide the topology below.

## 6. Topology decision

| cell | SKY130 | SG13G2 |
|---|---|---|
| unit mirrors | self-cascode, every unit row met (topology run, candidate c), now drawn at the model's picks (section 5.1) | self-cascode; the range rows stay open |
| twiddle 12:17 | passive, self-cascode units of 2/2.5 and 2.4/0.15 um (candidate m) | passive, simple units of 0.5/8 um (candidate A) |
| ibias port | none | none |

Both topology runs (2026-12-19, ngspice-45, `make` in study/topology_sky130/ and
study/topology_sg13g2/) tried the simple mirror, the self-cascode and the buffered gate for the unit
mirror, and passive and buffered twiddles:

- **Unit mirror.** The self-cascode is the only candidate that holds the 1 uA row and the headroom
  budget on both kits. The simple mirror misses the 1 uA row on SKY130 (-1.611 % at ss_cold) and the
  headroom budget on both. On SG13G2 the buffered gate BN brings the NMOS range to within 1.076 %
  at every corner but ff_hot (+8.575 %), but it is 0.329 V short of the headroom budget at ss_cold,
  because its follower lifts the input node to 1.119 V at 2.41 uA on a 1.08 V supply. A buffered PMOS
  unit falls into triode at 10 nA.
- **Twiddle, buffered.** An NMOS follower from the PMOS input node has a larger VGS than the PMOS
  input's VSG at 10 nA at 125 C (about 0.52 to 0.55 V on SKY130), so the input device leaves
  saturation: +5629.206 % (SKY130, nfet_01v8 follower) and +63.570 % at tt (SG13G2). The low-VT
  follower on SKY130 still gave +5.511 %. A PMOS follower with its body on its source rang out of
  the band at 1 uA on SG13G2. Only SKY130's native 3.3 V device (sky130_fd_pr__nfet_03v3_nvt)
  worked, and it is outside the project's devices, with thick-oxide and native layers of its own.
- **Twiddle, passive.** SKY130 candidate m holds the weight within +0.239 %, sigma 1.857 % and
  t x sigma^2 of 1.47e-9 s, and settles in 3.894 us in the signoff step form. SG13G2 candidate A
  holds sigma 1.999 %, t x sigma^2 of 1.03e-9 s and 3.56 us with the input driven through the
  unit NMOS mirror, and misses the weight row at the hot corners.

One topology and one polarity serve both kits, as the architecture, section 2.2 asks. The twiddle
departs from the architecture, section 2.1, which buffers its gate unless a passive option holds
both the Monte Carlo and the settling rows. On the schematic of both kits it does, so the twiddle
has no ibias port.

## 7. Budgets no candidate meets

| budget | kit | best figure (run) | rows it endangers |
|---|---|---|---|
| off current at ff, 125 C | SG13G2 NMOS and PMOS | NMOS unit 94.62 % of 10 nA, PMOS 13.07 % (model run) | nmirror_gain_err_range, pmirror_gain_err_range (open) |
| unit range at the hot corners | SG13G2 | NMOS BN +8.575 % at ff_hot with the headroom budget missed; self-cascode +65.801 % (topology run) | nmirror_gain_err_range (open) |
| headroom at ss_hot | SG13G2 | -34 mV on the drawn pair (SG13G2 unit-mirror study); the model's pick that meets it gives up sigma and the hot end | none directly; the butterfly's full scale at ss_hot |
| twiddle weight at the hot corners | SG13G2 | +5.607 % (ss_hot), +8.549 % (ff_hot), candidate A (topology run) | twiddle_weight_err, butterfly_sum_err, butterfly_diff_err, butterfly_wire_err_range |
| twiddle mismatch, 1.4 % | both | 1.857 % (SKY130, m), 1.999 % (SG13G2, A) (topology runs; A's decks give each side one width draw, section 8) | twiddle_mc_sigma, whose 40 samples put sigma within about 11 % |
| twiddle settling with the input driven through the unit NMOS mirror | SKY130 | 5.123 us at ff_hot (m), 3.894 us in the signoff form (topology run) | twiddle_settle, whose bench will drive the input through a mirror as the unit-mirror step benches do since the repair of row S1 of the design review table |

These rows stand in signoff/pending with these figures.

## 8. What the model leaves out

- The top device of a self-cascode enters the mismatch budget only through the bottom device.
- The width and length gains are read at tt, 27 C and vds = vdd/2 and used at every corner, as
  A_VT and A_beta are. Sizes outside the table's grid have no gains, and the model fails on them.
- The model gives every finger its own width and length draw, as a drawn layout has. A Monte Carlo
  netlist that writes k fingers as one instance with m=k draws once for all of them, which makes
  the width term k times larger in variance, and the kit's extraction, which merges k fingers into
  one device of width k W, makes it k times smaller. Both the library's netlist (m=4 a device) and
  the topology runs' twiddles (m=17 and m=12) use m. A scratch run on 2026-12-20 (ngspice-45, tt,
  100 nA, ideal input, 100 samples, not kept) of one branch of SG13G2 candidate A gave a ratio sigma
  of 1.488 % with m=17 and m=12 and 0.994 % with one instance a finger.
- Capacitances are read with the source on the bulk, so a top device's gate capacitance is high. At
  100 nA, tt, the diode node of the SKY130 unit mirrors as drawn before the resize is 0.944 pF (PMOS)
  and 0.869 pF (NMOS) in the model, against 0.723 and 0.686 pF in an AC run of the library's netlist
  (ngspice-45, 2026-12-19, a scouting deck that is not kept). The step still agrees within 30 %,
  because the model's gm is close.
- Gradients, wiring and extraction parasitics are not in it. Extraction raised the SG13G2 NMOS
  settling by about 40 % (the SG13G2 unit-mirror study, section 7.3).
- The buffered gate is modelled only for its lift, its input capacitance and its small-signal
  damping. No buffered cell is drawn.

## 9. Where things are

| path | what |
|---|---|
| `sutmirrorlib/sizing.py` | the model, the budgets, the search and the CLI |
| `tests/cases/sizing/fit.py`, `fit_sky130.sp`, `fit_sg13g2.sp` | the fit and its decks |
| `tests/cases/sizing/params_sky130.toml`, `params_sg13g2.toml` | the fitted tables, written by fit.py |
| `tests/cases/sizing/ref_sky130.sp`, `ref_sg13g2.sp` | ngspice decks of the weights and steps |
| `tests/cases/range_end/` | the range-end probe's decks |
| `sutmirrorlib/kitmismatch.py` | the reader of the kits' width and length sigma |
| `tests/cases/sizing/mc_narrow_sg13g2.sp` | the Monte Carlo of one-finger mirrors |
| `tests/test_sizing.py` | the model against hand figures, each budget just past its limit, the readers |
| `tests/test_sizing_mismatch.py` | the kit reader and the width and length terms against hand figures |
| `tests/test_sizing_ngspice.py` | the model against ngspice |
| `tests/test_sizing_mc.py` | the model's ratio sigma against the Monte Carlo |
| `tests/test_sizing_fit.py` | the fit's sensitivity reading and deck split |
| `study/topology_sky130/`, `study/topology_sg13g2/` | the topology runs |
