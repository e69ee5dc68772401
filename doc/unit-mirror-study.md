# SKY130 unit-mirror topology study

The unit mirrors unit_nmirror and unit_pmirror on SKY130 are self-cascode (composite) mirrors, biased
from the cell's own current. The library drew both at the sizes of candidate (c) (section 7), and all
six unit-mirror rows were met on the extracted cells in the signoff run of the resized cells (section
4.2). The PMOS is still drawn at (c). The NMOS is now drawn at the sizing model's pick (bottom 1/15 um,
top 1/0.75 um with nf 4), whose figures are in the note "Sizing model and topology decision",
section 5.

We compared three candidates:

- (a) a simple mirror with long L,
- (b) a self-cascode (composite) mirror biased from the cell's own current,
- (c) the same self-cascode, resized for the drawn cells.

The plan is the architecture, sections 1.1, 2.1, 2.2 and 2.3, with the design review of the architecture,
findings R4 (error allocation) and R5 (headroom at full scale). The benches, the driver and the table are in
`study/sky130_unit_mirror/`. Running `make` there runs everything again and writes `results.txt` and
`probe.txt`.

Every figure below names the run that made it:

- **The study run.** `make -C study/sky130_unit_mirror` on 2026-12-20 (the date in results.txt), which
  runs um_tt.sp, um_ss.sp and um_ff.sp with ngspice-45, one thread per deck and the SKY130 combined
  models (`sky130.lib.spice`, tt/ss/ff). It simulates the schematic netlists of (a), (b) and (c). Its
  settling, headroom and area figures are the same, digit for digit, as in the run of 2026-12-19, whose
  gain sweep stopped short of 1 uA (section 2).
- **The (c) probe run.** um_probe.sp on 2026-12-19 (`make probe.txt`, output in probe.txt). It gives the
  operating point of the (c) NMOS mirror at tt, 27 C, 1 uA for the hand calculation of section 5.
- **The (b) probe.** A second small deck, run on 2026-12-19, behind the device sensitivities and the
  input-node C and g_m of sections 3.2 to 3.5. The deck is not in the study directory. Its figures
  support the hand calculation of (a) and (b), and section 3.5 scales them for a first estimate of (c).
- **The signoff run of (b) as drawn.** `signoff run signoff/butterfly_sky130.toml` on 2026-12-19, on the
  extracted netlists of the cells drawn at (b)'s sizes (the first drawn sizes).
- **The signoff run of the resized cells.** `signoff run signoff/butterfly_sky130.toml` on 2026-12-19, on
  the extracted (RC) netlists of the cells drawn at (c)'s sizes. Per-corner figures are taken from
  build/signoff/butterfly_sky130/spec/values.csv and table.md of that run.

## 1. Specification

| row | figure | limit | allocation used here |
|---|---|---|---|
| nmirror_gain_err, pmirror_gain_err | Iout/Iin - 1 at 1 uA, output into the next cell's input | -1 % .. +1 % | 0.5 % per unit stage (the design review of the architecture, finding R4, and the architecture, section 2.3) |
| nmirror_settle, pmirror_settle | 1 % settling after a 10 nA to 100 nA input step, into the next cell's input | <= 5 us | 6.9 tau(100 nA) per stage (the architecture, section 2.3) |
| headroom (budget of the architecture, section 2.3) | VSG_p(2.41 uA) + VDS_n,min at ss, -40 C, 1.60 V | <= VDD - 0.1 V = 1.50 V | |
| area (the study's own target) | active gate area of one unit mirror | well under 400 um2 | |
| nmirror_gain_err_range, pmirror_gain_err_range (project rows, signoff file) | Iout/Iin - 1, worst over 13 currents 10 nA..1 uA | -1 % .. +1 % | 0.5 % per unit stage |

The corners are set in the locked file signoff/butterfly_sky130.limits.toml:

| corner | models | VDD | temperature |
|---|---|---|---|
| tt | tt | 1.8 V | 27 C |
| ss_cold | ss | 1.60 V | -40 C |
| ss_hot | ss | 1.60 V | 125 C |
| ff_cold | ff | 1.95 V | -40 C |
| ff_hot | ff | 1.95 V | 125 C |

## 2. Benches (study/sky130_unit_mirror/benches.spice)

- **Gain.** The DUT input is fed by the complementary unit mirror of the same candidate, which an ideal
  source of 10 nA x 10^(v(ctl)/6) drives. The DUT output goes into the input of the complementary unit
  mirror (the next cell). Iin and Iout are the DUT's own terminal currents, read on 0 V sources. The
  sweep steps v(ctl) from 0 to 12 in unit steps, so the drive takes 13 log-spaced values from 10 nA to
  exactly 1 uA, and run_study.py stops if a sweep has another count or another top value. The "1 uA"
  figure is the top point, and "worst" is the signed value of largest magnitude over the 13 drives. At
  the top point the DUT's own input current is 0.984 to 1.012 uA, because the driving mirror has its own
  error (Iin in results.txt).
- **Correction of the gain sweep.** The run of 2026-12-19 swept with `dc vctl 0 2 0.1666666667` against a
  drive of 10 nA x 10^v(ctl). Twelve such steps land just past 2, so ngspice stopped at vctl = 1.833, and
  its "1 uA" figures were taken at 0.68 uA. In the study run at exactly 1 uA, err@1uA and dV moved in
  every row, and "worst" moved where the top point is the worst (every ss_cold row except the (a) PMOS,
  and the (b) NMOS at ff_hot). dV is 0.04 to 0.07 V lower at 1 uA than at 0.68 uA, because both input
  diodes rise with the current. The choice of section 7 does not change. The largest shifts are in (a),
  whose ff_hot error fell from +1.371 % to +1.014 % (NMOS) and from +1.607 % to +1.190 % (PMOS), and in
  the (c) NMOS, whose error at 1 uA grew from -0.251 % to -0.331 % at ss_cold and from +0.345 % to
  +0.376 % at ff_hot. The signoff benches step their 13 currents in a loop and end at exactly 1 uA, so
  the signoff figures of section 4.2 were never affected.
- **Settling.** An ideal PWL current on the DUT input steps from 10 nA to 100 nA at 1.00 us with a 10 ns
  rise, and the DUT output goes into the next cell's input. The settling time runs from the step midpoint
  (1.005 us) until the output current last leaves +-1 % of its own step. The final value is taken at
  31.01 us, 30 us after the step, and the time step is at most 5 ns. results.txt prints the initial
  value, the final value and the band.
- **Headroom.** The PMOS unit-mirror input is driven with 2.41 uA and its VSG is read. The NMOS unit
  mirror is driven with an ideal 2.41 uA input while its output is swept from 0 V to VDD. VDS_n,min is the
  lowest output voltage at which Iout stays within 1 % of the saturation line fitted over 0.6..1.0 V. The
  gain bench is also run at 2.41 uA, where the NMOS output works into the real PMOS diode ("err@2.41uA").

The unused outputs of the load cells go to 0.8 V. The only ideal elements are the drives, the supply, the
sweep source and that 0.8 V termination.

## 3. Candidates, equations and hand calculation

We use U_T = kT/q (20.1 mV at -40 C, 25.9 mV at 27 C, 34.3 mV at 125 C) and n ~ 1.3. The gate oxide is
4.15 nm, which gives C_ox = 8.3 fF/um2.

### 3.1 Headroom and the operating points of the DUT output

The NMOS DUT input sits at VGS_n(I), and its output sits on the next cell's PMOS diode at VDD - VSG_p(I).
The PMOS DUT output sits on the next NMOS diode at VGS_n(I). The two drains of a unit mirror therefore
differ by

    dV_n = (VDD - VSG_p) - VGS_n        dV_p = (VDD - VGS_n) - VSG_p   (the same number at one current)

In the study run at 1 uA, dV runs from -0.35 V (a) and -0.33 V (b) at ss_cold to +0.37 V (a) and +0.43 V (b)
at ff_hot, which matches in magnitude the plan's 0.1 to 0.5 V. For (c), whose input diodes are lower
(section 3.4), it runs from -0.25 V (ss_cold) to +0.54 V (ff_hot).

**Stacked 4-diode cascode (not built).** Its input is two diodes in series, and the cascode device's diode
also carries body effect, so the input needs at least 2 VGS. At ss_cold and 2.41 uA the study run gives
VGS_n = 0.77 V and VSG_p = 1.26..1.31 V. The input of the PMOS version alone then needs 2 x 1.26 = 2.52 V,
more than the 1.60 V supply. With the NMOS cascode's lowest output voltage added, VGS_n + VDS,sat =
0.77 + 0.1 = 0.87 V, the chain needs about 3.4 V. It does not fit the 1.5 V that the budget allows, so it
was not simulated.

### 3.2 (a) Simple mirror, long L

    dI/I = dV x (1/V_A + sigma_DIBL/(n U_T))   = dV x S_a

S_a is the output current sensitivity in %/V. In weak inversion the DIBL term grows as 1/(n U_T), and a
longer L helps less than expected on this kit. The (b) probe (nfet, tt, 27 C, 1 uA, drain stepped from
0.7 V to 0.9 V) gave:

| nfet | 2 x (2/8) | 2 x (4/16) | 2 x (20/2) |
|---|---|---|---|
| S at 1 uA | 3.2 %/V | 3.5 %/V | 16.5 %/V |

The first column agrees with the plan's 3 %/V at L = 8 um (the architecture, section 2.2). With
S_a = 3.5 %/V the error at 1 uA is:

- ss_cold: -0.35 V x 3.5 %/V = -1.22 %
- ff_hot: +0.37 V x 3.5 %/V = +1.28 %

Both fail the 0.5 % allocation and the 1 % row. At 10 nA the PMOS diode is low, so dV_n
is about 0.6..0.7 V and S_a is larger because of weak-inversion DIBL. We expect several per cent there.

The sizes are 2 x (4/16) per NMOS device and 2 x (8/8) per PMOS device.

### 3.3 (b) Self-cascode (composite) mirror

Each side has a bottom device M1/M2 with its source on the rail and a top device M3/M4 with its source on
the mid node x. All four gates are on the input drain, and the top W/L is m times the bottom W/L. With the
EKV weak-inversion form referred to the bulk:

    I = S_1 I_0 e^{V_G/nU_T} (1 - e^{-V_x/U_T}) = S_3 I_0 e^{V_G/nU_T} e^{-V_x/U_T}
    =>  V_x = U_T ln(1 + m)

The bottom device is held near saturation at V_x. Its output conductance, seen from the top device's
source, is

    g_ds1 = I/(m U_T) + I/V_A1

The top device's source transconductance I/U_T divides the top device's own sensitivity S_3 by

    A = (I/U_T)/g_ds1 = 1/(1/m + U_T S_1),    so   dI/I = dV x S_3/A

For the NMOS, with m = 40, S_1 = 3.2 %/V and S_3 = 16.5 %/V from the (b) probe above:

- A = 1/(0.025 + 0.0008) = 39, so S_b = 0.43 %/V.
- The error at 1 uA is -0.33 V x 0.43 %/V = -0.14 % at ss_cold and +0.43 V x 0.43 %/V = +0.18 % at ff_hot.

This error sits inside the 0.5 % allocation. V_x = U_T ln 41 is 75 / 96 / 127 mV at -40 / 27 / 125 C. The
(b) probe measured 90 / 115 / 154 mV at 100 nA, ss, so the devices are in moderate inversion.

The lowest output voltage is about V_x + 4 U_T. The composite acts like one device of W/L S_1 m/(1+m), so
the composite diode voltage is close to the bottom device's VGS.

The top device's mismatch enters the ratio with weight 1/(1+m), so the bottom devices set sigma.

| side | bottom | top | m |
|---|---|---|---|
| NMOS | 2 x (2/8) | 2 x (20/2) | 40 |
| PMOS | 2 x (8/4) | 2 x (40/1) | 20 |

The PMOS output works into an NMOS diode and has the same dV as the NMOS. Its errors come out ten times
smaller (section 4), so m = 20 is enough. The wider bottom device lowers VSG_p, which is the headroom term.

### 3.4 (c) Self-cascode resized for the drawn cells

**Why.** The layouts draw every device of one row at one finger width. Each segment is a half-segment and
its mirror image, with nf fingers of the device per half-segment. Drawn at (b)'s sizes (NMOS top as
fingers of 2/2, PMOS at 8 um fingers), the cells passed DRC and LVS. The signoff run of (b) as drawn then
gave 1 % settling of 6.51 us (NMOS) and 6.28 us (PMOS) at ss_hot, over the 5 us row. The study's schematic
had no junction (no ad/as) or wiring capacitance. That capacitance and the large top gates (80 um2 per side
in (b)) slowed the input node. (c) keeps the topology and the ratio m, and cuts the top device's gate area
on the NMOS side.

**Sizes.** The table follows the library's netlist from `python -m sutmirrorlib build --kit sky130`, which
writes one instance per device with its m. cells.spice writes them the same way.

| cell | device | w / l (um) | m (fingers in all) | fingers per half-segment | W/L in all | gate area per side |
|---|---|---|---|---|---|---|
| unit_nmirror_c | bottom M1, M2 (XMIB, XMOB) | 2 / 8 | 4 | 1 | 1.0 | 64 um2 |
| unit_nmirror_c | top M3, M4 (XMIT, XMOT) | 2 / 1 | 20 | 5 | 40 | 40 um2 |
| unit_pmirror_c | bottom M1, M2 (XMIB, XMOB) | 6 / 3 | 4 | 1 | 8 | 72 um2 |
| unit_pmirror_c | top M3, M4 (XMIT, XMOT) | 6 / 0.75 | 20 | 5 | 160 | 90 um2 |

This gives m = 40 (NMOS) and m = 20 (PMOS), as in (b). Against (b), the bottom W/L is doubled on both
sides (NMOS 0.5 -> 1.0, PMOS 4 -> 8) and the top L is shorter (NMOS 2 -> 1 um, PMOS 1 -> 0.75 um). The
total gate area is 208 um2 for the NMOS ((b) 224) and 324 um2 for the PMOS ((b) 288).

**Equations.** The composite acts as one device of W/L about S_1 m/(1+m), so doubling S_1 lowers the input
diode voltage. The study run at 2.41 uA, tt, gives VGS_n 0.684 V against 0.747 V for (b), and VSG_p
1.095 V against 1.154 V. This widens the drain difference dV of section 3.1. At 1 uA it is +0.139 V at tt
and +0.541 V at ff_hot, against +0.043 V and +0.426 V for (b).

The error per volt is S_3/A from section 3.3. At 1 uA the devices are in moderate inversion, where the
weak-inversion A = 1/(1/m + U_T S_1) is too large. The operating-point form of section 5 gives the error
directly:

    dI/I = dV x g_out/I,   g_out = gds3 gds1/(gm3 + gmb3 + gds3 + gds1)

The (c) probe run (tt, 27 C, 1 uA) gives gds3/I = 18.5 %/V for the 2/1 top device,
A = (gm3 + gmb3 + gds3 + gds1)/gds1 = 20.5 and g_out/I = 0.90 %/V. For comparison, the (b) probe gave
16.5 %/V for the 20/2 top of (b), measured as a drain step from 0.7 to 0.9 V. At tt this predicts
+0.139 V x 0.90 %/V = +0.125 %, against +0.133 % in the study run. The study run's tt point at 1 uA
gives the same dV and error as the (c) probe run (0.139 V, 0.1329 %, section 5), which is the same
circuit.

The shorter top device and the wider dV raise the NMOS error against (b). In the study run it is +0.376 %
against +0.196 % at ff_hot, and -0.331 % against -0.273 % at ss_cold. It stays inside the 0.5 % allocation
at 1 uA. The measured error over dV ranges from 0.70 %/V (ff_hot) to 1.35 %/V (ss_cold), so the tt figure
predicts the other corners only to within a factor of about 1.5.

The (c) probe run gives V_x = 111 mV (input side) and 112 mV (output side) at tt, 1 uA, against U_T ln 41 = 96 mV.

### 3.5 Settling (all candidates)

The input node is a diode node. Stepped from 10 nA to 100 nA in weak inversion, it reaches 1 % in about
6.9 tau(100 nA), with tau = C_in/g_m and g_m = I/(n U_T) (the architecture, section 2.3, and the design
review of the architecture, finding R3).

A hand estimate for the (b) NMOS:

- The gate area on the input node is 224 um2, so C_ox A = 1.86 pF.
- In weak inversion C_gg is about C_ox A (n - 1)/n = 0.43 pF. The overlap adds
  2 x 0.245 fF/um x 88 um = 0.04 pF, so C_in is about 0.47 pF.
- At 125 C, g_m(100 nA) = 100 nA/(1.3 x 34.3 mV) = 2.2 uS, which gives tau = 0.21 us and 6.9 tau = 1.5 us.

The (b) probe's AC figures at 100 nA, ss, 1.6 V:

| cell | C_in | g_m at 27 C | g_m at 125 C | 6.9 tau at 125 C |
|---|---|---|---|---|
| (b) NMOS | 0.62..0.64 pF | 2.17 uS | 1.71 uS | 2.5 us |
| (b) PMOS | 0.66..0.68 pF | 1.74 uS | 1.50 uS | 3.0 us |

The first-cut C_gg factor is low by about a third, and n is larger when hot. The study run gives 2.99 us
and 3.07 us (ss_hot), close to the 6.9 tau from the (b) probe. For (a), C_in is larger (256 um2, all of it
at long L), and the study run gives up to 3.8 us.

For (c), we scale the (b) probe's C_in by the gate area (208/224 NMOS, 324/288 PMOS) and keep its g_m at
125 C. That gives 0.59 pF and 6.9 tau = 2.4 us for the NMOS, and 0.75 pF and 3.5 us for the PMOS. The study
run gives 2.98 us and 3.23 us (ss_hot). In the schematic the (c) NMOS settles as the (b) NMOS does (2.98
against 2.99 us), and the (c) PMOS is 0.16 us slower than the (b) PMOS because of its larger gate area. The
schematic has no junction or wiring capacitance, so it cannot show what (c) gains in the drawn cell. The
signoff run of the resized cells shows that (section 4.2).

### 3.6 Mismatch (information only)

    sigma(Iout/Iin) = sqrt(2) A_VT / sqrt(W L) / (n U_T)

W L is the rail-side device of one side, in weak inversion at 27 C. This is an upper bound, because at 1 uA
the devices are in moderate inversion, where g_m/I is smaller. A_VT is 3.6 mV um (nfet) and 6.2 mV um
(pfet), from the review runs.

| cell | rail-side W L | sigma |
|---|---|---|
| unit_nmirror_b | 32 um2 | 2.7 % |
| unit_pmirror_b | 64 um2 | 3.3 % |
| unit_nmirror_a | 128 um2 | 1.3 % |
| unit_pmirror_a | 128 um2 | 2.3 % |
| unit_nmirror_c | 64 um2 | 1.9 % (1.89 %) |
| unit_pmirror_c | 72 um2 | 3.1 % (3.07 %) |

The figures are from results.txt of the study run (same formula, n = 1.3, 27 C). For (b) and (c) these
sigmas are larger than the 0.5 % systematic allocation. The lever is the bottom device's area. (c) doubles
it on the NMOS side and adds 12 % on the PMOS side, so its sigmas are below (b)'s. Settling grows with the
total gate area, and the top device must grow with the bottom one to keep m (section 7).

## 4. ngspice results

### 4.1 Schematic (the study run, `make -C study/sky130_unit_mirror`, 2026-12-20)

Gain error and settling. err@1uA and worst (10 nA..1 uA) are in %, dV is taken at 1 uA and settle is in us.

| corner | cand | pol | err@1uA | worst | dV | settle |
|---|---|---|---|---|---|---|
| tt | a simple | n | +0.019 | +5.120 | +0.005 | 3.07 |
| tt | a simple | p | +0.020 | +5.003 | +0.005 | 2.99 |
| tt | b self-cascode | n | +0.028 | +0.147 | +0.043 | 2.52 |
| tt | b self-cascode | p | +0.002 | +0.022 | +0.043 | 2.74 |
| tt | c resized | n | +0.133 | +0.361 | +0.139 | 2.51 |
| tt | c resized | p | +0.007 | +0.037 | +0.139 | 2.91 |
| ss_cold | a simple | n | -1.611 | -1.611 | -0.348 | 2.65 |
| ss_cold | a simple | p | -1.533 | -1.546 | -0.348 | 2.61 |
| ss_cold | b self-cascode | n | -0.273 | -0.273 | -0.327 | 2.19 |
| ss_cold | b self-cascode | p | -0.028 | -0.028 | -0.327 | 2.39 |
| ss_cold | c resized | n | -0.331 | -0.331 | -0.245 | 2.19 |
| ss_cold | c resized | p | -0.019 | -0.019 | -0.245 | 2.58 |
| ss_hot | a simple | n | -0.098 | +4.544 | -0.034 | 3.82 |
| ss_hot | a simple | p | -0.112 | +4.542 | -0.034 | 3.33 |
| ss_hot | b self-cascode | n | +0.008 | +0.092 | +0.017 | 2.99 |
| ss_hot | b self-cascode | p | +0.001 | +0.035 | +0.017 | 3.07 |
| ss_hot | c resized | n | +0.113 | +0.326 | +0.131 | 2.98 |
| ss_hot | c resized | p | +0.007 | +0.045 | +0.131 | 3.23 |
| ff_cold | a simple | n | +0.230 | +5.895 | +0.052 | 2.62 |
| ff_cold | a simple | p | +0.227 | +5.568 | +0.052 | 2.60 |
| ff_cold | b self-cascode | n | +0.066 | +0.249 | +0.080 | 2.16 |
| ff_cold | b self-cascode | p | +0.006 | +0.015 | +0.080 | 2.37 |
| ff_cold | c resized | n | +0.168 | +0.408 | +0.162 | 2.16 |
| ff_cold | c resized | p | +0.011 | +0.031 | +0.162 | 2.55 |
| ff_hot | a simple | n | +1.014 | +7.755 | +0.367 | 3.80 |
| ff_hot | a simple | p | +1.190 | +7.678 | +0.367 | 3.32 |
| ff_hot | b self-cascode | n | +0.196 | +0.196 | +0.426 | 2.97 |
| ff_hot | b self-cascode | p | +0.021 | +0.051 | +0.426 | 3.04 |
| ff_hot | c resized | n | +0.376 | +0.441 | +0.541 | 2.96 |
| ff_hot | c resized | p | +0.026 | +0.090 | +0.540 | 3.19 |

Headroom at 2.41 uA. VSG_p, VGS_n, VDS_n,min and the margin are in V, with margin =
VDD - 0.1 V - VSG_p - VDS_n,min. err@2.41uA is in %, and the slope is the NMOS output sensitivity at
2.41 uA in %/V.

| corner | cand | VSG_p | VGS_n | VDS_n,min | margin | err@2.41uA | slope |
|---|---|---|---|---|---|---|---|
| tt | a | 1.219 | 0.729 | 0.255 | +0.226 | -0.379 | 2.47 |
| tt | b | 1.154 | 0.747 | 0.220 | +0.326 | -0.074 | 0.70 |
| tt | c | 1.095 | 0.684 | 0.190 | +0.415 | +0.025 | 1.12 |
| **ss_cold** | a | **1.313** | 0.769 | **0.220** | **-0.033** | -1.781 | 3.03 |
| **ss_cold** | b | **1.263** | 0.787 | **0.185** | **+0.052** | -0.399 | 0.75 |
| **ss_cold** | c | **1.212** | 0.733 | **0.165** | **+0.123** | -0.563 | 1.32 |
| ss_hot | a | 1.102 | 0.718 | 0.305 | +0.093 | -0.502 | 1.97 |
| ss_hot | b | 1.018 | 0.741 | 0.280 | +0.202 | -0.105 | 0.60 |
| ss_hot | c | 0.950 | 0.665 | 0.235 | +0.315 | -0.017 | 1.06 |
| ff_cold | a | 1.292 | 0.735 | 0.220 | +0.338 | -0.241 | 3.10 |
| ff_cold | b | 1.241 | 0.750 | 0.180 | +0.429 | -0.034 | 0.82 |
| ff_cold | c | 1.190 | 0.696 | 0.165 | +0.495 | +0.081 | 1.21 |
| ff_hot | a | 1.079 | 0.684 | 0.305 | +0.466 | +0.373 | 2.00 |
| ff_hot | b | 0.995 | 0.701 | 0.275 | +0.580 | +0.158 | 0.64 |
| ff_hot | c | 0.926 | 0.626 | 0.230 | +0.694 | +0.391 | 1.00 |

Cell area (active gate area):

| cell | area | devices |
|---|---|---|
| unit_nmirror_a | 256 um2 | 4 segments |
| unit_pmirror_a | 256 um2 | 4 segments |
| unit_nmirror_b | 224 um2 | 8 segments |
| unit_pmirror_b | 288 um2 | 8 segments |
| unit_nmirror_c | 208 um2 | 4 instances, 48 fingers (m 4 + 20 + 4 + 20) |
| unit_pmirror_c | 324 um2 | 4 instances, 48 fingers (m 4 + 20 + 4 + 20) |

**Hand against simulation.** The NMOS figures at 1 uA:

| cell | measured (study run) | hand |
|---|---|---|
| (a) NMOS, error | -1.61 % / +1.01 % | -1.22 % / +1.28 % (section 3.2) |
| (b) NMOS, error over dV | 0.46..0.83 %/V | 0.43 %/V (section 3.3) |
| (c) NMOS, error over dV | 0.70..1.35 %/V | 0.90 %/V (tt operating point, section 5) |

The (b) figure is highest at the cold corners (0.82 to 0.83 %/V at ff_cold and ss_cold), where V_x is smallest
and the devices sit deepest in moderate inversion.

**(c) against (b).** In the schematic (c) holds every row at every corner. Its NMOS error is larger than
(b)'s. The worst at 1 uA is +0.376 % at ff_hot, against (b)'s -0.273 % at ss_cold, and the worst over the
range is +0.441 % against -0.273 %. Its headroom margin at ss_cold is 123 mV against 52 mV, because both
input diodes are lower. Its NMOS error at 2.41 uA into the PMOS diode at ss_cold is -0.563 %, past the
0.5 % allocation. That figure is not a signoff row, since the signoff rows are at 1 uA and over
10 nA..1 uA. Schematic settling is within 0.2 us of (b)'s.

### 4.2 Extracted, (c) as drawn (the signoff run of the resized cells, 2026-12-19)

These are the extracted RC netlists of the drawn unit_nmirror and unit_pmirror in the project benches
benches/nmirror_dc.sp, pmirror_dc.sp, nmirror_step.sp and pmirror_step.sp. The gain benches have the
topology of the study's gain bench (driver, DUT, next cell's input). The step benches, like the study's,
fed the DUT's input pin from an ideal source, which the specification's definition of drivers does not
allow (the design review table, row S1). Since 2026-12-20 they drive the DUT through the complementary
unit mirror, and the cells as now drawn settle within 3.58 us at every corner in that form (the note
"Sizing model and topology decision", section 5.1). The load's unused output is parked at VDD/2 there
and at 0.8 V in the study. Gain errors are in % and settling in us, from values.csv
of that run.

| corner | n err@1uA | n worst 10 nA..1 uA | n settle | p err@1uA | p worst 10 nA..1 uA | p settle |
|---|---|---|---|---|---|---|
| tt | +0.090 | +0.482 | 2.919 | -0.062 | +0.157 | 3.242 |
| ss_cold | -0.380 | -0.380 | 2.550 | -0.104 | -0.104 | 2.849 |
| ss_hot | +0.077 | +0.475 | **3.455** | -0.049 | +0.184 | **3.668** |
| ff_cold | +0.118 | +0.517 | 2.495 | -0.074 | +0.140 | 2.816 |
| ff_hot | +0.348 | **+0.697** | 3.401 | -0.030 | **+0.310** | 3.615 |

The worst figures over the five corners are:

- nmirror_gain_err -0.380 % and pmirror_gain_err -0.104 % (ss_cold),
- nmirror_settle 3.455 us and pmirror_settle 3.668 us (ss_hot),
- range 0.697 % NMOS and 0.310 % PMOS (ff_hot).

All six rows are "met" in table.md of that run. The run's figures line also prints the cell areas, as
bounding box with rings: 1108.3 um2 NMOS and 947.0 um2 PMOS. These areas are not in values.csv or table.md.

Against the signoff run of (b) as drawn (6.51 us NMOS, 6.28 us PMOS at ss_hot), the extracted settling of
(c) is 3.05 us and 2.61 us shorter. Against the (c) schematic at ss_hot (2.98 us, 3.23 us), the drawn
cell's parasitics add about 0.47 us (NMOS) and 0.44 us (PMOS). The extracted worst over the range is
larger than in the schematic (NMOS 0.697 % against 0.441 %, PMOS 0.310 % against 0.090 %). This study does
not separate the parasitic part from the bench differences.

## 5. Hand calculation against ngspice

The output side of the self-cascode is the bottom device M2 (gds1) under the top device M4 (gm3, gmb3,
gds3). A change of the output voltage moves the mid node by

    dV_x = dV x gds3/(gm3 + gmb3 + gds3 + gds1)

so the output conductance of the stack, and the gain error at the drain difference dV = Vout - Vin, are

    g_out = gds3 gds1/(gm3 + gmb3 + gds3 + gds1),     error = g_out (Vout - Vin)/I

This is the small-signal form of section 3.3 with the operating-point conductances in place of the
weak-inversion ones. The library holds it as sutmirrorlib/handcalc.py. tests/test_handcalc.py runs
tests/cases/handcalc/unit_nmirror_tt.sp on the library's schematic netlists and requires the same sign and
agreement within 30 %. um_probe.sp in the study directory is the same circuit (driver, DUT, load, with the
load output parked at 0.9 V) on unit_nmirror_c and unit_pmirror_c, run with the study's tolerances
(reltol 1e-5).

Unit NMOS mirror (c), tt, 1.8 V, 27 C, 1 uA (the (c) probe run, probe.txt):

| quantity | value |
|---|---|
| Iin | 1.00007 uA |
| Vin, Vout | 0.6213 V, 0.7603 V (dV = 0.139 V) |
| gds1 (M2) | 1.5655 uS |
| gm3, gmb3, gds3 (M4) | 24.698 uS, 5.567 uS, 0.18456 uS |
| g_out | 9.02 nS |
| error, hand | 0.1254 % |
| error, ngspice (Iout/Iin - 1), um_probe.sp, reltol 1e-5 | 0.1329 % |
| error, ngspice (Iout/Iin - 1), test deck, default tolerances (tests/test_handcalc.py run 2026-12-19) | 0.1340 % |
| dV_x, hand | 0.80 mV |
| dV_x, ngspice (v(x2) - v(x1)) | 0.84 mV |

The hand figure is 6 % under ngspice (0.1254 against 0.1329 %), inside the test's 30 % band and with the
same sign. Most of the gap comes from the mid node, which moves 4.5 % more than predicted (0.80 against
0.84 mV). The same operating point gives gds3/I = 18.5 %/V and A = 20.5 (section 3.4).

The weak-inversion estimate of A, 1/(1/m + U_T S_1) = 39, is about twice too large at 1 uA. gds1 is
1.57 uS against I/(m U_T) = 0.97 uS, and the source transconductance gm3 + gmb3 is 30.3 uS against
I/U_T = 38.6 uS.

## 6. What was run, and what was not

Run:

- The study run, with schematic-level ngspice of (a), (b) and (c), both polarities, at all five corners.
  It covers the gain at 13 currents and at 2.41 uA, the step and the headroom sweep.
- The (c) probe run (um_probe.sp), for the operating point of section 5.
- The (b) probe, for the sensitivities and input-node figures of sections 3.2 to 3.5. It is not in the
  study directory.
- The extracted (RC) netlists of the drawn cells through the project's signoff benches, for (b) as drawn
  (settling only quoted here) and (c) as drawn (section 4.2). These are signoff runs and not part of
  `make` here.

Not run:

- Monte Carlo on the unit mirrors. The sigmas of section 3.6 are Pelgrom estimates only, weak-inversion
  upper bounds at 27 C. The project row "Monte Carlo sigma of the twiddle ratio at 100 nA" is "not
  measured" in table.md of the signoff run of the resized cells.
- The headroom sweep and the 2.41 uA check on the extracted netlists. The headroom figures of (c) are
  schematic only.
- Settling at other step sizes.
- Any SG13G2 run. This study covers SKY130 only, and the plan wants one topology on both kits.
- The low-voltage cascode with a bias port, and other two-terminal cascodes.
- The hand calculation at corners other than tt, 27 C.

The 1 % knee used for VDS_n,min is this study's own definition. A tighter knee (0.5 %) would raise
VDS_n,min and eat into the headroom margin.

## 7. Choice: self-cascode, drawn at the (c) sizes

**Topology.** The simple mirror (a) fails the 1 % row at ss_cold and at ff_hot, and it fails the headroom
budget by 33 mV. Its worst error over the range reaches 7.755 % (study run), about 15 times the 0.5 % allocation. The
self-cascode holds every row at every corner, needs no bias port and no extra device type, and uses the
same topology for both polarities. The study first chose it at the (b) sizes.

**Sizes.** Drawn at (b)'s sizes, the cells failed the 5 us settling row after extraction (6.51 us NMOS,
6.28 us PMOS, the signoff run of (b) as drawn). **(c) is what the library draws.** The NMOS has a bottom
of 2/8 x 4 and a top of 2/1 x 20 (m = 40). The PMOS has a bottom of 6/3 x 4 and a top of 6/0.75 x 20
(m = 20).

The margins of (c) are the limit minus the worst figure over the five corners:

| row | limit | worst, extracted (signoff run of the resized cells) | margin | worst, schematic (study run) |
|---|---|---|---|---|
| nmirror_gain_err | +-1 % | -0.380 % (ss_cold) | 0.620 % (0.120 % to the 0.5 % allocation) | +0.376 % (ff_hot) |
| pmirror_gain_err | +-1 % | -0.104 % (ss_cold) | 0.896 % (0.396 % to the allocation) | +0.026 % (ff_hot) |
| nmirror_gain_err_range | +-1 % | +0.697 % (ff_hot) | 0.303 % (0.197 % past the 0.5 % allocation) | +0.441 % (ff_hot) |
| pmirror_gain_err_range | +-1 % | +0.310 % (ff_hot) | 0.690 % (0.190 % to the allocation) | +0.090 % (ff_hot) |
| nmirror_settle | <= 5 us | 3.455 us (ss_hot) | 1.545 us (31 %) | 2.98 us (ss_hot) |
| pmirror_settle | <= 5 us | 3.668 us (ss_hot) | 1.332 us (27 %) | 3.23 us (ss_hot) |
| headroom, ss_cold | margin >= 0 | not run | | +123 mV (VSG_p 1.212 V, VDS_n,min 0.165 V) |
| NMOS error at 2.41 uA into the PMOS diode, ss_cold | (allocation 0.5 %) | not run | | -0.563 % (0.063 % past the allocation) |
| active gate area | well under 400 um2 | | | 208 um2 NMOS (192 um2 left), 324 um2 PMOS (76 um2 left) |

What (c) spends:

- **Mismatch.** The Pelgrom sigma of the 1:1 ratio is 1.89 % (NMOS) and 3.07 % (PMOS), weak-inversion
  upper bounds at 27 C (section 3.6). That is 3.8 and 6.1 times the 0.5 % systematic allocation. It is
  below (b)'s 2.68 % and 3.26 % because the bottom devices of (c) are larger. No Monte Carlo backs these
  numbers.
- **Systematic error.** The NMOS error is larger than (b)'s in the schematic (+0.376 % against +0.196 % at
  ff_hot, 1 uA). Extracted, the NMOS worst over 10 nA..1 uA is 0.697 %, inside the 1 % row but past the
  0.5 % per-stage allocation of finding R4. The NMOS schematic error at 2.41 uA, ss_cold (-0.563 %), is
  also past the allocation.
- **PMOS gate area.** 324 um2 against 288 um2 for (b).

Other sizes were tried on the way to (b) in scouting runs with the same bench structure. Their decks were
generated and are not kept in the study directory, so the numbers are for orientation only:

- NMOS m = 20 (top 2 x 10/2) gave -0.45 % at ss_cold, and m = 10 gave -0.74 %.
- A longer top (2 x 20/4, m = 20) gave -0.19 % but 4.6 us settling at ss_hot.
- A PMOS bottom of 2 x (4/4) gave VSG_p = 1.30 V, which leaves only 12 mV of headroom margin once
  VDS_n,min is added.

Open items for the sizing model (the architecture, section 2.3):

- The mismatch of the (c) sizes, 1.89 % (NMOS) and 3.07 % (PMOS) as weak-inversion upper bounds. A Monte
  Carlo run on the unit mirrors is the check.
- The NMOS error over the range after extraction (0.697 %) against the 0.5 % allocation.
- SG13G2, which was not run.

Growing the bottom devices helps mismatch. It costs settling time through the gate area and, as drawn,
the junction and wiring capacitance on the input node. It also needs more top area to hold m.
