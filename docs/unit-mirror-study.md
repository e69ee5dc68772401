# SKY130 unit-mirror topology study

This study picks the topology and the sizes of the cells unit_nmirror and unit_pmirror on SKY130. It compares
(a) a simple mirror with long L and (b) a self-cascode (composite) mirror biased from the cell's own current.
The plan is architecture.md, sections 1.1, 2.1, 2.2 and 2.3, with design-review.md findings R4 (error
allocation) and R5 (headroom at full scale). The benches, the driver and the table are in
`study/sky130_unit_mirror/`. Running `make` there runs everything again and writes `results.txt`.

Every ngspice figure below comes from one run: **um_tt.sp, um_ss.sp, um_ff.sp, run 2026-12-19** (the run date
the machine printed in results.txt; ngspice-45, one thread per deck, SKY130 combined models
`sky130.lib.spice` tt/ss/ff), called "the study run" below. The supporting figures in section 3 come from a second
small deck, called "the hand-calc probe (2026-12-19)". That deck is not part of the study directory. Its figures
are support for the hand calculation only.

## 1. Specification

| row | figure | limit | allocation used here |
|---|---|---|---|
| nmirror_gain_err, pmirror_gain_err | Iout/Iin - 1 at 1 uA, output into the next cell's input | -1 % .. +1 % | 0.5 % per unit stage (review R4, plan 2.3) |
| nmirror_settle, pmirror_settle | 1 % settling after a 10 nA to 100 nA input step, into the next cell's input | <= 5 us | 6.9 tau(100 nA) per stage (plan 2.3) |
| headroom (budget, plan 2.3) | VSG_p(2.41 uA) + VDS_n,min at ss, -40 C, 1.60 V | <= VDD - 0.1 V = 1.50 V | |
| area (this brief) | active gate area of one unit mirror | well under 400 um2 | |

Corners (locked file signoff/butterfly_sky130.limits.toml): tt 1.8 V 27 C; ss 1.60 V -40 C (ss_cold);
ss 1.60 V 125 C (ss_hot); ff 1.95 V -40 C (ff_cold); ff 1.95 V 125 C (ff_hot).

## 2. Benches (study/sky130_unit_mirror/benches.spice)

- **Gain.** The DUT input is fed by the complementary unit mirror of the same candidate. An ideal source of
  10 nA x 10^v(ctl) drives that mirror. The DUT output goes into the input of the complementary unit mirror
  (the next cell). Iin and Iout are the DUT's own terminal currents, read on 0 V sources. There are 13
  log-spaced drives from 10 nA to 1 uA. The "1 uA" figure is the top point. "Worst" is the signed value of
  largest magnitude over the 13 drives.
- **Settling.** An ideal PWL current goes on the DUT input: 10 nA, then a step to 100 nA at 1.00 us with a
  10 ns rise. The DUT output goes into the next cell's input. The settling time runs from the step midpoint
  (1.005 us) until the output current last leaves +-1 % of its own step. The final value is taken at
  31.01 us, 30 us after the step. The time step is at most 5 ns. The initial value, the final value and the
  band are printed in results.txt.
- **Headroom.** The PMOS unit-mirror input is driven with 2.41 uA and its VSG is read. The NMOS unit mirror is
  driven with an ideal 2.41 uA input, and its output is swept 0 V..VDD. VDS_n,min is the lowest output
  voltage at which Iout stays within 1 % of the saturation line, fitted over 0.6..1.0 V. The gain bench is
  also run at 2.41 uA, so the NMOS output then works into the real PMOS diode ("err@2.41uA").
- The unused outputs of the load cells go to 0.8 V. The only ideal elements are the drives, the supply, the
  sweep source and that 0.8 V termination.

## 3. Candidates, equations and hand calculation

Symbols: U_T = kT/q (20.1 mV at -40 C, 25.9 mV at 27 C, 34.3 mV at 125 C), n ~ 1.3, gate oxide 4.15 nm,
so C_ox = 8.3 fF/um2.

### 3.1 Headroom and the operating points of the DUT output

The NMOS DUT input sits at VGS_n(I). Its output sits on the next cell's PMOS diode, at VDD - VSG_p(I). The PMOS
DUT output sits on the next NMOS diode, at VGS_n(I). So the two drains of a unit mirror differ by

    dV_n = (VDD - VSG_p) - VGS_n        dV_p = (VDD - VGS_n) - VSG_p   (the same number at one current)

From the study run at 1 uA, dV runs from -0.30 V (ss_cold) to +0.43..+0.49 V (ff_hot). This matches the
plan's 0.1 to 0.5 V.

**Stacked 4-diode cascode (not built).** The input of that cascode is two diodes in series. The cascode
device's diode also carries body effect, so the input needs at least 2 VGS. At ss_cold and 2.41 uA the study
run gives VGS_n = 0.77 V and VSG_p = 1.26..1.31 V. The PMOS version's input alone then needs
2 x 1.26 = 2.52 V, more than the 1.60 V supply. Add the NMOS cascode's lowest output voltage,
VGS_n + VDS,sat = 0.77 + 0.1 = 0.87 V, and the chain needs about 3.4 V. It does not fit the 1.5 V that the
budget allows, so it was not simulated.

### 3.2 (a) Simple mirror, long L

    dI/I = dV x (1/V_A + sigma_DIBL/(n U_T))   = dV x S_a

S_a is the output current sensitivity in %/V. In weak inversion the DIBL term grows as 1/(n U_T). A longer L
helps less than expected on this kit. The hand-calc probe (tt, 27 C, 1 uA, drain 0.7 V -> 0.9 V, nfet) gave:

| nfet | 2 x (2/8) | 2 x (4/16) | 2 x (20/2) |
|---|---|---|---|
| S at 1 uA | 3.2 %/V | 3.5 %/V | 16.5 %/V |

The first column agrees with the lead's 3 %/V at L = 8 um (plan 2.2). With S_a = 3.5 %/V, the error at 1 uA
is:

- ss_cold: -0.30 V x 3.5 %/V = -1.06 %
- ff_hot: +0.43 V x 3.5 %/V = +1.5 %

Both fail the 0.5 % allocation, and ff_hot fails the 1 % row. At 10 nA the PMOS diode is low, so dV_n is
about 0.6..0.7 V and S_a is larger (weak-inversion DIBL). Expect several per cent there.

Sizes: NMOS 2 x (4/16) per device. PMOS 2 x (8/8) per device.

### 3.3 (b) Self-cascode (composite) mirror

Each side has a bottom device M1/M2 (source on the rail) and a top device M3/M4 (source on the mid node x).
All four gates are on the input drain. The top W/L is m times the bottom W/L. With the EKV weak-inversion form
referred to the bulk:

    I = S_1 I_0 e^{V_G/nU_T} (1 - e^{-V_x/U_T}) = S_3 I_0 e^{V_G/nU_T} e^{-V_x/U_T}
    =>  V_x = U_T ln(1 + m)

The bottom device is held near saturation at V_x. Its output conductance, seen from the top device's source,
is

    g_ds1 = I/(m U_T) + I/V_A1

The top device's source transconductance I/U_T divides the top device's own sensitivity S_3 by

    A = (I/U_T)/g_ds1 = 1/(1/m + U_T S_1),    so   dI/I = dV x S_3/A

NMOS, with m = 40, S_1 = 3.2 %/V and S_3 = 16.5 %/V (the probe figures above):

- A = 1/(0.025 + 0.0008) = 39, so S_b = 0.43 %/V.
- Error at 1 uA: -0.28 V x 0.43 %/V = -0.12 % (ss_cold); +0.49 V x 0.43 %/V = +0.21 % (ff_hot).

This error sits inside the 0.5 % allocation. V_x = U_T ln 41 = 75 / 96 / 127 mV at -40 / 27 / 125 C. The probe
measured 90 / 115 / 154 mV at 100 nA, ss: the devices are in moderate inversion.

The lowest output voltage is about V_x + 4 U_T. Because the composite acts like one device whose W/L is
S_1 m/(1+m), the composite diode voltage is close to the bottom device's VGS.

The top device's mismatch enters the ratio with weight 1/(1+m), so the bottom devices set sigma.

Sizes:

- NMOS: bottom 2 x (2/8), top 2 x (20/2), m = 40.
- PMOS: bottom 2 x (8/4), top 2 x (40/1), m = 20. The PMOS output works into an NMOS diode, and its dV is the
  same as the NMOS's. Its errors come out ten times smaller (section 4), so m = 20 is enough. The wider bottom
  device lowers VSG_p, which is the headroom term.

### 3.4 Settling (both candidates)

The input node is a diode node. Stepped from 10 nA to 100 nA in weak inversion, it reaches 1 % in about
6.9 tau(100 nA), with tau = C_in/g_m and g_m = I/(n U_T) (plan 2.3, review R3).

Hand estimate for (b) NMOS:

- Gate area on the input node: 224 um2, so C_ox A = 1.86 pF.
- In weak inversion C_gg is about C_ox A (n - 1)/n = 0.43 pF. Overlap 2 x 0.245 fF/um x 88 um = 0.04 pF.
  C_in is about 0.47 pF.
- At 125 C: g_m(100 nA) = 100 nA/(1.3 x 34.3 mV) = 2.2 uS, so tau = 0.21 us and 6.9 tau = 1.5 us.

The probe's AC figures at 100 nA, ss, 1.6 V:

| cell | C_in | g_m at 27 C | g_m at 125 C | 6.9 tau at 125 C |
|---|---|---|---|---|
| (b) NMOS | 0.62..0.64 pF | 2.17 uS | 1.71 uS | 2.5 us |
| (b) PMOS | 0.66..0.68 pF | 1.74 uS | 1.50 uS | 3.0 us |

The first-cut C_gg factor is low by about a third, and n is larger when hot. The study run gives 2.99 us and
3.07 us (ss_hot), close to the probe-based 6.9 tau. For (a), C_in is larger (256 um2, all of it long L), and
the study run gives up to 3.8 us.

### 3.5 Mismatch (information only)

    sigma(Iout/Iin) = sqrt(2) A_VT / sqrt(W L) / (n U_T)

W L is the rail-side device of one side, in weak inversion at 27 C. This is an upper bound: at 1 uA the
devices are in moderate inversion, where g_m/I is smaller. A_VT is 3.6 mV um (nfet) and 6.2 mV um (pfet),
from the review runs.

| cell | rail-side W L | sigma |
|---|---|---|
| unit_nmirror_b | 32 um2 | 2.7 % |
| unit_pmirror_b | 64 um2 | 3.3 % |
| unit_nmirror_a | 128 um2 | 1.3 % |
| unit_pmirror_a | 128 um2 | 2.3 % |

For (b) these sigmas are larger than the 0.5 % systematic allocation. The lever is the bottom device's area.
Settling grows with the total gate area, and the top device must grow with it to keep m (section 6).

## 4. ngspice results (the study run: um_tt.sp, um_ss.sp, um_ff.sp, 2026-12-19)

Gain error and settling. err@1uA and worst (10 nA..1 uA) are in %, dV is at 1 uA, settle is in us.

| corner | cand | pol | err@1uA | worst | dV | settle |
|---|---|---|---|---|---|---|
| tt | a simple | n | +0.240 | +5.120 | +0.058 | 3.07 |
| tt | a simple | p | +0.257 | +5.003 | +0.059 | 2.99 |
| tt | b self-cascode | n | +0.054 | +0.147 | +0.095 | 2.52 |
| tt | b self-cascode | p | +0.005 | +0.022 | +0.095 | 2.74 |
| ss_cold | a simple | n | -1.595 | -1.595 | -0.303 | 2.65 |
| ss_cold | a simple | p | -1.546 | -1.546 | -0.303 | 2.61 |
| ss_cold | b self-cascode | n | -0.219 | -0.219 | -0.284 | 2.19 |
| ss_cold | b self-cascode | p | -0.020 | -0.020 | -0.283 | 2.39 |
| ss_hot | a simple | n | +0.099 | +4.544 | +0.031 | 3.82 |
| ss_hot | a simple | p | +0.115 | +4.542 | +0.031 | 3.33 |
| ss_hot | b self-cascode | n | +0.030 | +0.092 | +0.080 | 2.99 |
| ss_hot | b self-cascode | p | +0.004 | +0.035 | +0.080 | 3.07 |
| ff_cold | a simple | n | +0.497 | +5.895 | +0.096 | 2.62 |
| ff_cold | a simple | p | +0.490 | +5.568 | +0.096 | 2.60 |
| ff_cold | b self-cascode | n | +0.094 | +0.249 | +0.123 | 2.16 |
| ff_cold | b self-cascode | p | +0.008 | +0.015 | +0.123 | 2.37 |
| ff_hot | a simple | n | +1.371 | +7.755 | +0.431 | 3.80 |
| ff_hot | a simple | p | +1.607 | +7.678 | +0.432 | 3.32 |
| ff_hot | b self-cascode | n | +0.181 | +0.181 | +0.489 | 2.97 |
| ff_hot | b self-cascode | p | +0.021 | +0.051 | +0.489 | 3.04 |

Headroom at 2.41 uA. VSG_p, VGS_n, VDS_n,min and the margin are in V. The margin is
VDD - 0.1 V - VSG_p - VDS_n,min. err@2.41uA is in %. The slope is the NMOS output sensitivity at 2.41 uA, in %/V.

| corner | cand | VSG_p | VGS_n | VDS_n,min | margin | err@2.41uA | slope |
|---|---|---|---|---|---|---|---|
| tt | a | 1.219 | 0.729 | 0.255 | +0.226 | -0.379 | 2.47 |
| tt | b | 1.154 | 0.747 | 0.220 | +0.326 | -0.074 | 0.70 |
| **ss_cold** | a | **1.313** | 0.769 | **0.220** | **-0.033** | -1.781 | 3.03 |
| **ss_cold** | b | **1.263** | 0.787 | **0.185** | **+0.052** | -0.399 | 0.75 |
| ss_hot | a | 1.102 | 0.718 | 0.305 | +0.093 | -0.502 | 1.97 |
| ss_hot | b | 1.018 | 0.741 | 0.280 | +0.202 | -0.105 | 0.60 |
| ff_cold | a | 1.292 | 0.735 | 0.220 | +0.338 | -0.241 | 3.10 |
| ff_cold | b | 1.241 | 0.750 | 0.180 | +0.429 | -0.034 | 0.82 |
| ff_hot | a | 1.079 | 0.684 | 0.305 | +0.466 | +0.373 | 2.00 |
| ff_hot | b | 0.995 | 0.701 | 0.275 | +0.580 | +0.158 | 0.64 |

Cell area (active gate area):

| cell | area | devices |
|---|---|---|
| unit_nmirror_a | 256 um2 | 4 segments |
| unit_pmirror_a | 256 um2 | 4 segments |
| unit_nmirror_b | 224 um2 | 8 segments |
| unit_pmirror_b | 288 um2 | 8 segments |

**Hand against simulation.** The measured error over dV at 1 uA for (b) NMOS is 0.37..0.77 %/V, against
0.43 %/V by hand. It is highest at ss_cold, where V_x is smallest and the devices sit deepest in moderate
inversion. The measured (a) NMOS error is -1.60 % / +1.37 %, against -1.06 % / +1.5 % by hand.

## 5. Choice: (b) self-cascode, both polarities

| figure (worst over 5 corners, both polarities) | limit | (a) simple | (b) self-cascode | margin of (b) |
|---|---|---|---|---|
| gain error at 1 uA | +-1 % (allocation 0.5 %) | 1.61 % (fails) | 0.219 % (ss_cold, NMOS) | 0.78 % to the row; 0.28 % to the allocation |
| worst over 10 nA..1 uA | (allocation 0.5 %) | 7.76 % | 0.249 % (ff_cold, NMOS) | 0.25 % to the allocation |
| 1 % settling | <= 5 us | 3.82 us | 3.07 us (ss_hot, PMOS) | 1.9 us (39 %) |
| headroom, ss_cold | margin >= 0 | -33 mV (fails) | +52 mV | 52 mV |
| NMOS error at 2.41 uA into the PMOS diode, ss_cold | (allocation 0.5 %) | -1.78 % | -0.40 % | 0.10 % |

Why:

- The simple mirror fails the 1 % row at ss_cold and at ff_hot. It fails the headroom budget by 33 mV, and it
  misses the 0.5 % allocation over the range by a factor of ten or more.
- The self-cascode holds every row at every corner. It needs no bias port and no extra device type, it uses
  the same topology for both polarities, and it is smaller than (a) on the NMOS side.

Its tightest figures are these:

- The headroom margin at ss_cold is 52 mV, with VSG_p = 1.263 V at 2.41 uA and VDS_n,min = 0.185 V
  (1 % knee). The direct check, NMOS at 2.41 uA into the real PMOS diode, gives -0.40 %.
- The full-scale NMOS error at ss_cold is -0.40 %, inside the 0.5 % allocation with 0.10 % to spare.

Other sizes tried on the way, from scouting runs with the same bench structure (generated decks, not kept in
the study directory; numbers for orientation only):

- NMOS m = 20 (top 2 x 10/2) gave -0.45 % at ss_cold. m = 10 gave -0.74 %.
- A longer top (2 x 20/4, m = 20) gave -0.19 % but 4.6 us settling at ss_hot.
- A PMOS bottom of 2 x (4/4) gave VSG_p = 1.30 V, which leaves only 12 mV of headroom margin once
  VDS_n,min is added.

## 6. What was run, and what was not

Run:

- Schematic-level ngspice of both candidates, both polarities, at all five corners: gain at 13 currents and at
  2.41 uA, the step, and the headroom sweep (the study run).
- One probe deck for the hand-calc figures (device sensitivities and input-node C and g_m).

Not run:

- Extraction or layout parasitics.
- Monte Carlo. The sigmas in 3.5 are Pelgrom estimates only.
- Settling at other step sizes.
- Any SG13G2 run. This study is SKY130 only; the plan wants one topology on both kits.
- The low-voltage cascode with a bias port, and other two-terminal cascodes.

The 1 % knee used for VDS_n,min is this study's own definition. A tighter knee (0.5 %) would raise VDS_n,min
and eat into the 52 mV.

Open items for the sizing model (plan 2.3):

- The mismatch of the (b) sizes: 2.7 % (NMOS) and 3.3 % (PMOS) weak-inversion upper bounds.
- The 52 mV headroom margin at ss_cold.

Growing the bottom devices helps mismatch. It costs settling time (gate area), plus the top area needed to hold m.
