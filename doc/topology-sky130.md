# SKY130 topology study: unit mirror and 12:17 twiddle

On SKY130 we keep the self-cascode for unit_nmirror and unit_pmirror, at the sizes the library already
draws (candidate c below). For the twiddle's 12:17 mirror we recommend a buffered gate with a native
3.3 V NMOS follower (candidate n): PMOS self-cascode units of bottom 3/3.5 um and top 6/0.35 um, a
sky130_fd_pr__nfet_03v3_nvt follower of 10/0.9 um x 8 from the input node to the gate node, 40 uA of
follower bias copied from a port ibias, and 1 pF of MIM at the input node. On the schematic it meets
every twiddle row at every corner except 1 % settling after 10 nA to 100 nA when the input is stepped
through the library's NMOS mirror: 5.346 to 5.923 us at tt and the hot corners, against at most 4.683 us
in the signoff step form.

No follower built from nfet_01v8 or nfet_01v8_lvt keeps the PMOS input device saturated at 10 nA
at 125 C (section 4). The native device is the only one we found that does. It adds the thick-oxide and
native layers to the twiddle cell, and so to the library's layer table, DRC and LVS.

Every figure below comes from one of these runs:

- **The topology run.** `make` in study/topology_sky130/ with PDK_ROOT set, on 2026-12-19 with
  ngspice-45, one thread per deck and two decks at a time. run_topology.py runs topo_tt.sp,
  topo_ss.sp, topo_ff.sp (sky130.lib.spice sections tt, ss, ff) and mc_tt.sp, mc_ss.sp, mc_ff.sp
  (sections tt_mm, ss_mm, ff_mm), and writes results.txt. All figures of sections 3 to 5 are copied
  from that file.
- **Scouting runs**, 2026-12-19, ngspice-45, decks not kept. They sized the buffered twiddle with
  ideal bias sources and an ideal source on the input pin, and gave the follower-type comparison of
  section 4 and the mismatch probe of section 2.3. Their figures are for orientation only.

## 1. Specification and corners

| row | limit | allocation |
|---|---|---|
| unit mirror gain error at 1 uA, into the next cell's input | +-1 % | 0.5 % per stage |
| unit mirror worst error over 13 currents, 10 nA..1 uA (project row) | +-1 % | 0.5 % |
| twiddle weight error w(I)/0.70711 - 1, 13 currents, every branch | +-1.5 % | 0.8 %, of which 12:17 spends -0.17 % |
| 1 % settling after 10 nA to 100 nA (unit and twiddle) | <= 5 us | |
| twiddle 1 % settling after 100 nA to 1 uA, 900 nA to 1 uA, 1 uA to 100 nA, no ringing out of the band | <= 5 us | |
| twiddle Monte Carlo sigma/mean of the ratio at 100 nA, 40 samples | <= 2 % | 1.4 % |
| t_settle x sigma^2 of every diode node | <= 2e-9 s | |
| headroom at ss_cold: VDD - 0.1 V - drop of the PMOS input at 2.41 uA - VDSn,min | >= 0 | |
| off current of one unit at VGS = 0, ff_hot | <= 1.5 % of its smallest current | |

The corners are those of the locked limits file: tt (1.8 V, 27 C), ss_cold and ss_hot (1.60 V, -40 C
and 125 C), ff_cold and ff_hot (1.95 V, -40 C and 125 C).

## 2. Benches

The benches are in study/topology_sky130/benches.spice and benches_mc.spice. The only ideal
elements are the supply, the drives of the drivers, the ibias sources, the 0.8 V termination of
unused outputs, the output sweep source and 0 V ammeters.

- **Gain and weight.** A unit-mirror DUT is fed by the complementary mirror of the same candidate,
  and a twiddle by the drawn unit NMOS mirror (c). An ideal source of 10 nA x 10^v(ctl) drives that
  driver, and v(ctl) is swept over 13 points from 0 to 2, the last one at 1 uA. Every output (all
  four twiddle branches) works into the input of the next cell, the complementary unit mirror for a
  unit DUT and the unit NMOS mirror (c) for a twiddle branch.
- **Settling.** The step is a PULSE with 10 ns edges at 1 us into the driver's input ("driven"). The
  signoff form puts the same PULSE on the DUT pin ("pin"); every table says which form it shows.
  Settling runs from the step midpoint until branch 1 (or the unit output) last leaves +-1 % of its
  own step around the value 30 us after the step, with the band crossing interpolated (settle() of
  study/common/mirror_study.py). Overshoot is in % of the step.
- **Headroom.** A PMOS input is pulled with 2.41 uA and VDD - V(in) is read ("drop", the diode's VSG,
  or VSG less the follower's VGS when buffered). VDSn,min is the knee of the unit NMOS mirror's output
  at 2.41 uA, the lowest voltage from which Iout stays within 1 % of its saturation line fitted over
  0.6..1.0 V. For every twiddle the knee of the drawn unit NMOS mirror (c) is used, because that is
  the stage that pulls the twiddle input.
- **Off current.** One unit (the whole composite for a self-cascode) with its gates on the source
  rail and its drain at 0.8 V.

### 2.1 Monte Carlo

The kit turns device mismatch on in its `_mm` sections (tt_mm, ss_mm, ff_mm), which set MC_MM_SWITCH=1.
Each fet subcircuit then adds sw_mm_vth0 x AGAUSS(0,1,1)/sqrt(l w mult) to delvto, with sw_mm_vth0 =
5.856 mV um for pfet_01v8 and 3.356 mV um for nfet_01v8, so every instance draws its own offset. The
`mc` section varies the process instead and was not used. The seed is fixed by `.option seed=130`,
and the same draws are used at both temperatures of a deck.

Note that the kit's `mult` parameter scales only the mismatch, not the current. A device written as
one instance with m=17 draws one offset with the sigma of a single unit and shares it among all 17.
The benches therefore write each group of k units as one instance with m=k and mult=k, which draws
one offset with the sigma of k units of area (to first order the same as k separate draws). One
instance per unit was tried first and needed 6.9 GB for 160 copies.

The ratio is branch 1's Iout/Iin at 100 nA, with an ideal 100 nA on the pin and branch 1 into 0.8 V.
Iin is measured, so the driver does not enter the ratio.

### 2.2 Mismatch against the Pelgrom estimate

In a scouting probe (100 pfet_01v8 of 6/6 um at 1.7 nA, tt_mm, 27 C) the vth0 sigma was 1.05 mV
against 5.856/6 = 0.98 mV expected, and gm/I was 19.3 /V, a slope factor near 2.0. With n = 2.0 instead
of the 1.3 used by the earlier studies, the weak-inversion sigma of a PMOS ratio is about 0.65 times
the earlier estimates. The twiddle units were sized from the measured sigma.

## 3. Unit mirror

### 3.1 Candidates

| cand | cell | devices (w/l in um, m) | active gate area |
|---|---|---|---|
| a, simple, long L | unit_nmirror_a | nfet 4/16 m=2 per side | 256 um2 |
| | unit_pmirror_a | pfet 8/8 m=2 per side | 256 um2 |
| c, self-cascode (drawn) | unit_nmirror_c | bottom 2/8 m=4, top 2/1 m=20 | 208 um2 |
| | unit_pmirror_c | bottom 6/3 m=4, top 6/0.75 m=20 | 324 um2 |
| d, c with buffered gate | unit_nmirror_d | c, nfet follower 20/1 from in to the gates, 1:1 bias sink 4/2, 0.2 pF MIM (10 x 10 um) | 244 um2 |
| | unit_pmirror_d | c, nfet follower 20/1, 1:1 bias sink 4/2, 0.2 pF MIM | 360 um2 |

Candidate d needs a port ibias (2 uA into the pin, 2 uA more drawn by the follower, per cell).

A low-voltage cascode with its own bias branch was not run.

### 3.2 Figures (the topology run)

Worst over the five corners, with the corner in parentheses:

| cand | pol | err@1uA | worst 10 nA..1 uA | settle driven | settle pin | headroom margin |
|---|---|---|---|---|---|---|
| a | n | -1.611 % (ss_cold) | +7.755 % (ff_hot) | 5.156 us (ss_hot) | 3.815 us (ss_hot) | -33 mV (ss_cold) |
| a | p | -1.533 % (ss_cold) | +7.678 % (ff_hot) | 5.141 us (ss_hot) | 3.329 us (ss_hot) | |
| c | n | +0.376 % (ff_hot) | +0.441 % (ff_hot) | 4.439 us (ss_hot) | 2.982 us (ss_hot) | +123 mV (ss_cold) |
| c | p | +0.026 % (ff_hot) | +0.090 % (ff_hot) | 4.506 us (ss_hot) | 3.227 us (ss_hot) | |
| d | n | +0.329 % (ff_hot) | +0.364 % (ff_cold) | 1.643 us (tt) | 1.243 us (ss_hot) | see below |
| d | p | +0.459 % (ff_hot) | +777.470 % (ff_hot) | 1.683 us (ss_hot) | 1.246 us (tt) | |

Candidate a also misses the 1 uA row at ff_hot (+1.014 % NMOS, +1.190 % PMOS). In the driven form the
settling time contains the driver's own diode node, so it is 1.2 to 1.5 us longer than the pin form
for a and c.

The off current of the unit devices at ff_hot is 0.392 % of 10 nA for the self-cascode NMOS
(3.920e-11 A) and 0.0043 % for the PMOS, both within 1.5 %.

### 3.3 Assessment

- a fails the 1 uA row at ss_cold and ff_hot, the range row everywhere except ss_cold, and the
  headroom budget by 33 mV, as in the unit-mirror study, section 7.
- c meets every unit row at every corner on the schematic, in both step forms. The tightest figure is
  the driven step of the PMOS at ss_hot, 4.506 us. It was 3.668 us extracted in the pin form (the
  unit-mirror study, section 4.2), so the driven form after extraction is the figure to watch.
- d settles in 1.0 to 1.7 us, but its 0.2 pF loop rings (overshoot up to 47.94 % in the pin form at
  ff_cold, NMOS). Its PMOS cell loses the input device's saturation at 10 nA, hot (+356.535 % at
  ss_hot, +777.470 % at ff_hot), for the reason of section 4. Its NMOS cell puts the input node at
  VGS of the mirror plus VGS of the follower, 1.487 V at 2.41 uA, ss_cold, which leaves the driving
  PMOS stage 0.113 V. It buys settling that c does not need, at the cost of a port and bias current.

We recommend c for both unit mirrors on SKY130.

## 4. Twiddle 12:17

### 4.1 Candidates

Every twiddle is PMOS (the architecture, section 2.1), with 17 input units and four 12-unit branches,
65 units on the gate node. Every unit is a self-cascode with the top W/L 20 times the bottom W/L. A
simple PMOS unit was not carried on: its input and output drains differ by up to 1.4 V once the input
is buffered, and the SKY130 unit-mirror study, section 3.2, measured 3.2 to 16.5 %/V for simple devices.

| cand | gate node | unit bottom / top (um) | follower | bias | C at input | active gate area |
|---|---|---|---|---|---|---|
| a | passive | 3/3.5 / 6/0.35 | | | | 819 um2 |
| s | passive | 2/3 / 4/0.3 | | | | 468 um2 |
| m | passive | 2/2.5 / 2.4/0.15 | | | | 348.4 um2 |
| b | buffered | as a | nfet_01v8 12/1 x 8, body on VSS | 40 uA | 1 pF MIM | 951 um2 |
| l | buffered | as a | nfet_01v8_lvt 12/1 x 8, body on its source | 40 uA | 1 pF MIM | 951 um2 |
| p | buffered | as a | pfet 20/0.5 x 8 (own well) then nfet 12/1 | 40 uA + 5 uA + 5 uA | 1 pF MIM | 959 um2 |
| n | buffered | as a | nfet_03v3_nvt 10/0.9 x 8, body on VSS | 40 uA | 1 pF MIM | 927 um2 |

The gate areas include followers and bias devices. The 1 pF capacitor is a sky130_fd_pr__cap_mim_m3_1
of 22 x 22 um. In b, l, p and n the bias is an nfet_01v8 mirror of 4/1 um units inside the cell, 1:8
from the current into ibias.

Ports of the buffered twiddle (one 12:17 mirror):

| port | direction | description |
|---|---|---|
| a | in | input, pulled by the NMOS stage that drives it |
| o1..o4 | out | the four 12-unit branches |
| ibias | in | 5 uA into the pin, into an nfet_01v8 diode of 4/1 um; the cell sinks 8 times that from the gate node |
| VDD, VSS | supply | |

The twiddle_w8 cell holds four such mirrors. With one ibias pin and one reference diode it would draw
5 uA + 4 x 40 uA = 165 uA, which is 0.26 mW at 1.60 V and 0.32 mW at 1.95 V.

### 4.2 Figures (the topology run)

Worst over the five corners. The weight error includes the -0.17 % of the 12:17 ratio. Settling of
10 nA to 100 nA is given in both forms; steps to and from 1 uA are driven.

| cand | worst weight | sigma | settle 10->100 nA driven | pin | to/from 1 uA | overshoot | t x sigma^2 | headroom margin |
|---|---|---|---|---|---|---|---|---|
| a | -0.210 % (ss_cold) | 1.140 % (ss_cold) | 9.471 us (ss_hot) | 8.287 us (ss_hot) | 3.781 us (ss_hot) | 0 | 1.07e-09 s (ss_cold) | +175 mV |
| s | -0.214 % (ss_cold) | 1.702 % (ff_cold) | 6.324 us (ss_hot) | 5.108 us (ss_hot) | 2.545 us (ss_hot) | 0 | 1.54e-09 s (ss_cold) | +176 mV |
| m | +0.239 % (ff_hot) | 1.857 % (ss_cold) | 5.123 us (ff_hot) | 3.894 us (ff_hot) | 2.104 us (ss_hot) | 0 | 1.47e-09 s (ss_cold) | +187 mV |
| b | +5629.206 % (ff_hot) | 2.708 % (ff_hot) | 5.049 us (ss_cold) | 4.213 us (ss_cold) | 2.112 us (tt) | 0 | 2.01e-09 s (ff_hot) | +930 mV |
| l | +5.511 % (ss_hot) | 1.568 % (ff_cold) | 5.282 us (ss_hot) | 4.061 us (ss_hot) | 2.057 us (ss_hot) | 0 | 9.73e-10 s (ss_cold) | +727 mV |
| p | +33292.658 % (ff_hot) | 5.823 % (tt) | 23.893 us (ff_cold) | 22.796 us (ff_cold) | not settled (ss_hot) | | 3.91e-08 s (ss_hot) | +19 mV |
| n | -0.178 % (ss_cold) | 1.439 % (ss_cold) | 5.923 us (ss_hot) | 4.683 us (ss_hot) | 2.297 us (ss_hot) | 0 | 9.57e-10 s (ss_cold) | +325 mV |

The headroom margins are at ss_cold, the only corner where the budget applies. The off current of
one twiddle unit at ff_hot is 3.603e-14 A for the units of a, b, l, p and n (0.0061 % of 10 nA/17),
and 0.0063 % and 0.0071 % for the units of s and m.

Candidate n at every corner (the topology run):

| corner | w@10nA | w@1uA | sigma | 10->100 nA driven | pin | 100 nA->1 uA | 900 nA->1 uA | 1 uA->100 nA | drop at 2.41 uA | top VSD |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.052 % | -0.134 % | 1.216 % | 5.346 us | 4.345 us | 0.560 us | 0.387 us | 1.998 us | 0.925 V | 0.725 V |
| ss_cold | -0.100 % | -0.178 % | 1.439 % | 4.625 us | 3.756 us | 0.450 us | 0.317 us | 1.664 us | 1.010 V | 0.856 V |
| ss_hot | -0.060 % | -0.145 % | 1.155 % | 5.923 us | 4.683 us | 0.693 us | 0.486 us | 2.297 us | 0.827 V | 0.598 V |
| ff_cold | -0.061 % | -0.111 % | 1.439 % | 4.539 us | 3.691 us | 0.438 us | 0.309 us | 1.632 us | 0.990 V | 0.822 V |
| ff_hot | -0.041 % | -0.115 % | 1.160 % | 5.835 us | 4.608 us | 0.680 us | 0.476 us | 2.262 us | 0.807 V | 0.563 V |

No step of n overshoots at any corner (0.00 % in every column of results.txt).

### 4.3 Why the nfet_01v8 followers fail

With an NMOS follower the input node sits at V(g) + VGS of the follower, so the input device has
VSD = VSG of the mirror - VGS of the follower. At 10 nA and 125 C the mirror's VSG is only about 0.52
to 0.55 V (scouting runs), while the follower's source sits up to 1.4 V above its body. The nfet_01v8
follower's VGS then exceeds the mirror's VSG, the input top device goes into triode, and the outputs
run away (b: +2919.113 % at ss_hot, +5629.206 % at ff_hot, 10 nA). Tying the body to the source and
using the low-threshold device (l) brings the error down to +5.511 % at ss_hot and +2.980 % at ff_hot,
still outside the row. The pair p was meant to cancel the follower's VGS with a PMOS VSG, and did so
with ideal bias sources in the scouting runs. In the cell, the node between the two followers sits at
VDD - VSG of the mirror + VGS of the NMOS follower, at or near VDD when hot, so the PMOS current
source that feeds it has no headroom and the loop fails (not settled at ss_hot and ff_hot). The native follower's VGS is near zero, which leaves the
input top device 0.563 V at ff_hot and 2.41 uA, and keeps the input node 0.325 V above the budget
at ss_cold.

In order, the attempts at the low-end saturation were:

1. nfet_01v8, body on VSS, 20/1 and 200/1 um at 20 uA and 200/0.5 um at 50 uA (scouting), then b:
   fails at both hot corners.
2. nfet_01v8 with its body on its source (scouting, ff_hot, 10 nA: +14.3 %).
3. nfet_01v8_lvt with its body on its source (l): fails at both hot corners.
4. Follower pair p: fails, current source without headroom.
5. Native nfet_03v3_nvt (n): meets the weight rows at every corner.

### 4.4 Damping

At 1 uA the loop is least damped at the cold corners, where gm of the 17 input units is largest.
In the scouting runs, 0.5 pF at the input node gave 8.7 to 38.8 % overshoot at ss_cold and ff_cold for
every native follower size and bias we tried (4/0.6 x 4 at 20 uA up to 10/0.9 x 8 at 40 uA), and
0.7 pF gave 3.3 to 4.6 % with the follower pair. With 1 pF, n does not overshoot at any corner in the
topology run. Raising the NMOS follower bias of the pair from 40 to 60 uA at 0.5 pF moved the
overshoot only from 32.8 % to 29.2 % (ss_cold, scouting), so the follower's gm alone is not the limit.

### 4.5 The passive twiddle

The passive node trades settling against sigma, and t x sigma^2 stays between 1.07e-09 and 1.54e-09 s
for a, s and m, within the 2e-9 s row, as the design review of the architecture, finding R2, expected
for a node of this kind. The row pair does not close, though. m settles in 3.894 us in the pin form
and 5.123 us driven, with a sigma of 1.857 %, inside the 2 % row but over the 1.4 % budget, and with
40 samples (relative uncertainty of sigma about 11 %) a measured 1.857 % can read above 2 %. s meets
the sigma budget at the hot corners only (1.702 % at ff_cold) and settles in 6.324 us driven. a meets
the sigma budget with margin and settles in 9.471 us.

## 5. Recommendation

- **Unit mirrors:** the self-cascode c, as drawn. Every unit row is met at every corner (section 3.2),
  with the driven step at ss_hot (4.506 us, PMOS) the smallest margin.
- **Twiddle:** the buffered gate n. It meets the weight rows with -0.178 % worst, the headroom budget
  with +325 mV, the steps to and from 1 uA with 2.297 us and no overshoot, the off-current row, and
  t x sigma^2 with 9.57e-10 s. Its sigma is 1.439 % at ss_cold and ff_cold, inside the 2 % row and 0.039 %
  over the 1.4 % budget. It costs 40 uA per mirror (165 uA per twiddle_w8 with a 5 uA ibias), a 1 pF
  MIM per mirror and the native 3.3 V device with its layers.

If the native device is not accepted, the passive m is the fallback. It meets the weight, headroom,
off-current and 1 uA rows, settles in 3.894 us in the signoff step form, and needs no port, but it
spends the Monte Carlo row (1.857 %) and misses the driven 10 nA step (5.123 us).

## 6. Budgets not met

| row | best candidate | best figure | limit |
|---|---|---|---|
| twiddle 1 % settling 10 -> 100 nA, input through the unit NMOS mirror | n at ss_hot; m at ff_hot | 5.923 us; 5.123 us | 5 us |
| twiddle sigma budget | n at ss_cold | 1.439 % | 1.4 % (row 2 %) |

Both figures of the first row include the driver, the drawn unit NMOS mirror, whose own diode node
takes about 3 us at the hot corners. The same node of the twiddle in the pin form settles in 4.683 us
(n) and 3.894 us (m). We tried 0.5 pF with the native follower and 0.7 pF with the follower pair
(scouting runs). Both settle faster at 10 nA but overshoot at 1 uA, cold (section 4.4). Further options, not run: a smaller input
capacitor with a stronger or wider native follower, a faster unit NMOS mirror as the driver, and
units 10 % larger in area for the sigma budget.

## 7. Not run

- Extraction. Every figure is schematic-level, without junction or wiring capacitance. The MIM model
  is a bare capacitor without a bottom-plate parasitic.
- The whole twiddle_w8 cell with four mirrors on one ibias pin, and the butterfly.
- The native follower's own mismatch and the deep n-well and native-implant rules in the library.
- Monte Carlo of the unit mirrors.
- Corners of the MIM capacitor (its tt/ss/ff value is that of the model section).
- The SG13G2 kit, which the other study covers.
