# SG13G2 topology of the unit mirror and the 12:17 twiddle mirror

On SG13G2 we keep the drawn self-cascode for both unit mirrors (unit_nmirror and unit_pmirror) and
propose a passive PMOS twiddle mirror, 17 input units and four 12-unit branches of 0.5/8 um
sg13_lv_pmos. None of these cells has an ibias port. No candidate meets every row at every corner.
The passive twiddle meets the Monte Carlo, settling, t_settle x sigma^2 and headroom rows, and misses
the weight row at the hot corners. The unit mirrors keep the 1 uA, settling and headroom rows and miss
the range row, as the drawn cells did before.

We tried the buffered gate of the architecture, section 2.1, in three unit mirrors and three twiddles. It fixes the NMOS low end
at tt and the cold corners, but only by lifting the input node out of the supply at full scale. With
an NMOS follower on a PMOS mirror, the PMOS input device falls into triode at 10 nA. A PMOS follower
keeps the PMOS drains close but repeats the second review's case 1 on this kit, and it rings at 1 uA.

All figures come from the topology run (section 7) unless they are marked as scouting figures.

## 1. Candidates

Each unit candidate is a pair (NMOS, PMOS). w is the finger width, m the finger count, ng = 1.

| cand | circuit | unit_nmirror | unit_pmirror | gate area N / P (um2) |
|---|---|---|---|---|
| S | simple mirror | 1/8 x 4 per side | 0.5/8 x 4 per side | 64.0 / 32.0 |
| S2 | simple PMOS, drawn NMOS | as C | 1/4 x 4 per side | 66.2 / 32.0 |
| S3 | simple PMOS, drawn NMOS | as C | 2/4 x 4 per side | 66.2 / 64.0 |
| C | self-cascode as drawn | bottom 0.3/15 x 4, top 0.3/0.9 x 56 | bottom 0.8/2 x 4, top 0.8/0.5 x 16 | 66.2 / 25.6 |
| BS | buffered gate on S | S + follower 10/0.5 x 4 | S + NMOS follower 10/0.5 x 4 | 92.0 / 60.0 |
| BC | buffered gate on C | C + follower 10/0.5 x 4 | C + NMOS follower 10/0.5 x 4 | 94.2 / 53.6 |
| BN | buffered gate on C, narrow follower | C + follower 1/1 x 1 | C + NMOS follower 1/1 x 1 | 75.2 / 34.6 |

S2 and S3 reuse the drawn NMOS, so that their headroom margin pairs the new PMOS with it. C is NMOS
candidate (f) and PMOS candidate (c) of the SG13G2 unit-mirror study.

| cand | twiddle mirror, PMOS units 17:(4 x 12) | gate area (um2) |
|---|---|---|
| A | passive, units 0.5/8 | 260.0 |
| A2 | passive, units 0.3/13 | 253.5 |
| A3 | passive, units 0.3/20 | 390.0 |
| B | buffered gate, units 0.5/8, NMOS follower 10/0.5 x 4 (the architecture's polarity) | 288.0 |
| C | buffered gate, units 0.5/8, PMOS follower 10/0.5 x 4, body on its source | 288.0 |
| C2 | as C with a 1.02 pF capacitor | 288.0 |

In every buffered cell the follower's gate is the input node, its source drives the gate node of the
mirror, and its bias is a 1:1 copy (two sg13_lv_nmos of 1/2 um x 2, or two sg13_lv_pmos for twiddles C
and C2) of the current at the ibias port. The input node carries a kit MIM capacitor, cap_cmim, to
VSS. At 18 x 18 um it is 0.489 pF, and at 26 x 26 um (C2) it is 1.018 pF, from the 1.5 fF/um2 and
40 aF/um of the cap_typ model card. The gate areas above include the follower and the bias pair.

| port | direction | buffered cells |
|---|---|---|
| in | signal input | into an NMOS input, out of a PMOS input |
| out, o1..o4 | signal output | |
| ibias | bias input, 1 uA | into the cell for the NMOS-follower cells, out of the cell for twiddles C and C2 |
| VDD, VSS | supply | |

The follower runs at the ibias current, so a buffered cell draws 2 uA (2.4 uW at 1.2 V). A
twiddle_w8 with four buffered 12:17 mirrors would draw 8 uA.

## 2. Benches

The decks are in `study/topology_sg13g2/` (section 7). The rows, corners and allocations are those of
the SG13G2 unit-mirror study, section 1.

- **Drivers and loads.** Every DUT is driven by the drawn complementary mirror (candidate C), which is
  fed by an ideal source, and its output goes into the drawn complementary mirror's input. The
  twiddle is driven by the drawn NMOS mirror, and each of its four branches goes into a drawn NMOS
  mirror. Currents are read by 0 V sources at the DUT pins, so the driver's own error does not enter
  the figure.
- **Gain and weight.** 13 drives from 10 nA to 1 uA. The twiddle weight error is w(I)/0.70711 - 1
  over the 13 drives and all four branches.
- **Settling.** The 10 -> 100 nA step, and for buffered cells and all twiddles also 100 nA -> 1 uA,
  900 nA -> 1 uA and 1 uA -> 100 nA, is an ideal PULSE (10 ns edges at 1 us) into the driver's input.
  Settling is counted from the step's midpoint, with the final value 30 us after the step and a time
  step of 10 ns. Overshoot is in % of the step. A band exit counts each time the output leaves the
  1 % band after it first entered it, so a cell that rings out of the band has one or more exits. For
  the unit mirrors the 10 -> 100 nA step is also run in the signoff form, with the PULSE on the DUT pin.
- **Headroom at 2.41 uA.** The input node voltage is read with an ideal source on the pin. VDSn,min and
  VSDp,min are the lowest output voltages with Iout within 1 % of the saturation line fitted over
  0.6..0.9 V. m_np = Vin_p - VDSn,min - 0.1 V is the margin of a PMOS input pulled by the NMOS stage,
  and m_pn = VDD - Vin_n - VSDp,min - 0.1 V the margin of an NMOS input fed by the PMOS stage. A
  follower's VGS is inside Vin. The twiddle margin is its input node at 1 uA (its largest current) and
  at 2.41 uA, less the drawn NMOS knee at 2.41 uA and 0.1 V.
- **Off current.** One NMOS unit at VGS = 0 with its output on VDD, at every corner.
- **Monte Carlo.** The kit turns device mismatch on through the `mos_tt_mismatch`, `mos_ss_mismatch`
  and `mos_ff_mismatch` sections of cornerMOSlv.lib, which we used. They load sg13g2_moslv_mismatch.lib
  (delvto 3.9 mV um NMOS and 2.2 mV um PMOS, factuo 0.5 % um and 0.33 % um) and subcircuits that draw
  one agauss value per instance, scaled by 1/sqrt(m w l), when mm_ok = 1 (the default). Every mc deck
  holds 40 copies of each bench at 100 nA, so each copy is one sample, and `.option seed=1` fixes the
  draws. Note that a 17-finger instance gets one draw for all its fingers. That is right for the
  threshold and mobility terms, which the kit scales by 1/sqrt(m w l), but not for the kit's width
  and length sigma (4 nm and 2 nm), which are drawn once per instance and so are not averaged over
  the fingers. These figures therefore overstate the twiddle's sigma: one branch of A read 1.488 %
  with m=17 and m=12 against 0.994 % with one instance per finger in a later scratch run (the note
  "Low-current end at 125 C", section 2). The figure is sigma/mean of branch 1 over input current.
- **Models.** Schematic level, cornerMOSlv.lib mos_tt, mos_ss, mos_ff with the PSP OSDI library, and
  cornerCAP.lib cap_typ at every corner. Junctions are computed from w, as in the unit-mirror study.

Candidate C reproduces the study run of the SG13G2 unit-mirror study exactly where the benches agree:
worst NMOS errors of +2.275, +3.657, +7.714, +1.907 and +65.801 % and PMOS errors of +8.785 % (ss_hot)
and +13.509 % (ff_hot, +13.510 % there).

## 3. Unit mirrors

### 3.1 NMOS

Worst corners. Errors are in %, settling into the driver in us, margins in V.

| cand | worst tt | worst ss_cold | worst ss_hot | worst ff_hot | max abs err@1uA | m_pn ss_cold | max settle |
|---|---|---|---|---|---|---|---|
| S | +48.074 | +31.811 | +85.960 | +311.935 | 16.848 | +0.198 | 0.71 |
| C (S2, S3) | +2.275 | +3.657 | +7.714 | +65.801 | 0.458 | +0.142 | 1.36 |
| BS | +36.397 | +12.062 | +61.313 | +966.350 | 17.012 | -0.091 | 2.26 |
| BC | +1.531 | +1.136 | +2.975 | +197.440 | 0.536 | -0.182 | 3.04 |
| BN | +0.862 | -0.743 | +1.076 | +8.575 | 0.743 | -0.329 | 3.27 |

BN is the only candidate that brings the range row near 1 %: +0.862 % at tt, -0.743 % at ss_cold,
+0.910 % at ff_cold, +1.076 % at ss_hot and +8.575 % at ff_hot, against +65.801 % for the drawn cell.
Its input node then sits at 1.119 V at 2.41 uA and ss_cold on a 1.08 V supply, and 0.967 V at 1 uA,
so the PMOS stage cannot feed it at full scale (m_pn = -0.329 V). The BC and BN loops settle without
ringing at 0.489 pF and 1 uA of bias, in at most 3.27 us after 10 -> 100 nA and in at most 1.40 us
after the three 1 uA steps, with no overshoot and no band exit at any corner. BS overshoots by up to
1.21 % and leaves the band once (900 nA -> 1 uA, ff_cold).

The lift that the follower gives (input minus gate node at 10 nA) falls by about 0.32 V from ss_cold
to ff_hot for both sizes we tried:

| cand | lift ss_cold | lift ff_hot | input node at 10 nA, ff_hot |
|---|---|---|---|
| BC, 10/0.5 x 4 | 0.2717 | -0.0528 | 0.0212 |
| BN, 1/1 | 0.4099 | 0.0920 | 0.1111 |

At ff_hot the wide follower's VGS is negative, so BC's input device is squeezed to 21 mV and its
error (+197.440 %) is worse than the drawn cell's. A follower narrow enough to lift by 92 mV at ff_hot
lifts by 0.41 V at ss_cold, where the drawn cell leaves only 0.142 V of margin at full scale. Both
sizes show the same swing of about 0.32 V, more than that margin, so we expect no follower size to fit
both corners. BN still misses ff_hot. The off current of the drawn unit at ff_hot is 9.297 nA
against the 0.15 nA budget, and the buffered forms do not change the unit.

### 3.2 PMOS

| cand | worst tt | worst ss_cold | worst ss_hot | worst ff_hot | max abs err@1uA | m_np ss_cold | max settle |
|---|---|---|---|---|---|---|---|
| S | +0.897 | +0.650 | +1.653 | +2.330 | 0.430 | -0.227 | 1.47 |
| S2 | +1.392 | +0.970 | +3.205 | +5.001 | 1.438 | +0.070 | 1.32 |
| S3 | +1.356 | +0.921 | +6.078 | +9.906 | 1.785 | +0.129 | 1.44 |
| C | +0.376 | +0.244 | +8.785 | +13.509 | 0.482 | +0.103 | 1.34 |
| BS | +9.581 | +3.765 | +8.296 | +19.176 | 1.134 | +0.040 | 3.19 |
| BC | +77.407 | +27.838 | +87.628 | +148.212 | 1.334 | +0.405 | 2.34 |
| BN | +5140.036 | +3208.513 | +4679.131 | +5050.636 | 69.562 | +0.546 | 1.21 |

The small simple mirror S has the lowest hot errors (+1.653 % and +2.330 %), because its output
drain junction is small, but its 0.5/8 units need 0.812 V of VSG at 2.41 uA and ss_cold. That is
0.227 V over the budget with the simple NMOS and 0.122 V with the drawn one (knee 0.290 V). Wider
simple units (S2, S3) pass the headroom budget and miss the 1 uA row at ff_cold (+1.438 %, +1.785 %),
and their hot errors grow with the drain width. An NMOS follower on a PMOS mirror
puts the input node at VDD - VSG + VGS_f, which leaves the input device in triode at 10 nA (BN: input
node at 1.199 V at tt, 1 mV below VDD).

## 4. Twiddle mirror

Worst corners. Weight errors in %, settling into the driver in us, margins in V, sigma in %.

| cand | worst tt | worst ss_hot | worst ff_hot | worst ff_cold | m at 1 uA, ss_cold | settle 10->100 nA, max | 1 uA steps: max overshoot / exits | MC sigma, max | t x sigma^2, max (s) |
|---|---|---|---|---|---|---|---|---|---|
| A | +0.654 | +5.607 | +8.549 | +1.159 | +0.156 | 3.56 | 0.00 / 0 | 1.999 | 1.03e-09 |
| A2 | +0.367 | +3.013 | +4.164 | +0.712 | +0.075 | 4.82 | 0.00 / 0 | 2.209 | 1.93e-09 |
| A3 | +0.185 | +2.862 | +3.701 | +0.456 | +0.027 | 8.65 | 0.00 / 0 | 1.967 | 3.25e-09 |
| B | +63.570 | +60.388 | +122.811 | +189.906 | +0.465 | 2.26 | 52.61 / 3 | 1.849 | 5.42e-10 |
| C | +0.152 | +3.745 | +6.304 | +0.431 | -0.232 | 1.94 | 28.39 / 3 | 1.716 | 3.79e-10 |
| C2 | +0.152 | +3.745 | +6.304 | +0.431 | -0.232 | 3.70 | 14.54 / 2 | 1.747 | 7.84e-10 |

The passive twiddle A meets every row but the weight row at the hot corners (limit 1.5 %, allocation
0.8 %). Its Monte Carlo sigma is at most 1.999 % (ss_cold), inside the 2 % row and over the 1.4 %
budget, and it settles in at most 3.56 us with no overshoot. The product t_settle x sigma^2 is at most
1.03e-09 s against 2e-09 s. The design review of the architecture, finding R2, reports about
1.3e-9 s for a SKY130 17:12 NMOS node with one branch and 2 to 3 times more for a 65-gate node. The
PMOS A_VT of this kit is 2.2 mV um. The budget split itself (1.4 % at 5 us, 9.8e-10 s) is missed at
ss_hot. By Pelgrom scaling of A's ss_cold figure, 1.4 %
needs units of about 8 um2, and A3 with 6 um2 units already settles in 8.65 us. Note that 40 samples
leave sigma uncertain by about 11 %. Three copies of the drawn NMOS mirror (C, S2, S3 in the unit
table) give 2.319, 2.600 and 2.044 % at tt with different draws, and a scouting run with another seed
gave 1.716 % for A at ss_cold.

Narrow units (A2, A3) lower the hot error, to +4.164 and +3.701 % at ff_hot, through a higher VSG that
keeps the input device saturated and a smaller drain junction on each output. They pay in settling,
in Monte Carlo (A2 reaches 2.209 % at ss_cold) and in headroom (A2 is 34 mV short at 2.41 uA and
ss_cold, and A3 settles in 8.65 us). We attribute the rest of the hot error to the output drains,
which sit about 1 V from the n-well while the input drain sits one VSG from it. We did not separate
junction leakage from drain-induced barrier lowering there.

The architecture's buffered twiddle B (NMOS follower) fails on this kit. The input node sits 25 mV
below VDD at 10 nA and tt (1.175 V), so the 17 input units run in triode and the weight error is
+63.570 % there and +189.906 % at ff_cold. The NMOS follower works on SKY130 because the pfet's VSG is
about 0.95 V at 10 nA there (the second-review probes, case 1). Here the PMOS unit's VSG at 10 nA is 0.12 V
(ff_hot) to 0.36 V (ss_cold) and the follower's VGS, raised by the body effect, is as large.

The PMOS follower (C, C2) holds the input drain below the gate and gives the best tt and cold
weights, but its input node at 1 uA and ss_cold is 0.158 V, below the drawn NMOS mirror's knee of
0.290 V (margin -0.232 V), which is case 1 of the second review on this kit. With 0.489 pF and 1 uA of
bias the loop rings out of the 1 % band after the 1 uA steps (overshoot up to 28.39 %, three exits).
With 1.018 pF the overshoot falls to 14.54 % and the output still leaves the band once or twice, while
the 10 -> 100 nA step slows to 3.70 us. Its hot errors (+3.745 and +6.304 %) are below A's, with the
input drain 0.442 V from VDD at 10 nA and ss_hot.

## 5. Recommendation

- **unit_nmirror:** keep C, the drawn self-cascode (NMOS (f) of the SG13G2 unit-mirror study). It meets
  the 1 uA row (at most 0.458 %), settling (at most 1.36 us) and the headroom budget at ss_cold
  (+0.142 V as the driven stage, +0.103 V as the driving one). The buffered gate BN meets the range
  row at three corners but is 0.329 V short of the headroom budget at full scale, and it costs an
  ibias port, 2 uA and a 324 um2 MIM per cell.
- **unit_pmirror:** keep C, the drawn self-cascode (PMOS (c)). It is the only PMOS candidate that meets
  the 1 uA row within the 0.5 % allocation and the headroom budget together.
- **twiddle 12:17:** passive, 17:(4 x 12) units of 0.5/8 um sg13_lv_pmos (A), 260 um2 of gate, no ibias
  port and no capacitor. It meets every row except the hot weight row, and the Monte Carlo row with no
  margin.

The twiddle's choice differs from the plan of the architecture, section 2.1, which buffers the gate
unless a passive option meets both the Monte Carlo and the settling rows. On SG13G2 the passive option
meets both rows at the limits (2 %, 5 us), and not the 1.4 % budget.

## 6. Budgets not met

Best figures over the candidates, with the candidate that gives them:

| row | limit | best figure | by | note |
|---|---|---|---|---|
| unit NMOS range, every corner | +-1 % | +2.275 % tt, +3.657 % ss_cold, +7.714 % ss_hot, +1.907 % ff_cold, +65.801 % ff_hot | C | BN gives +0.862, -0.743, +1.076, +0.910, +8.575 % and fails headroom by 0.329 V |
| unit PMOS range, hot corners | +-1 % | +8.785 % ss_hot, +13.509 % ff_hot | C | S gives +1.653 and +2.330 % and fails headroom by 0.227 V (0.122 V with the drawn NMOS) |
| twiddle weight, hot corners | +-1.5 % (0.8 % allocated) | +5.607 % ss_hot, +8.549 % ff_hot, +1.159 % ff_cold | A | A3 gives +2.862 and +3.701 % and settles in 8.65 us |
| twiddle Monte Carlo budget | 1.4 % (row 2 %) | 1.999 % at ss_cold | A | about 8 um2 units needed, by Pelgrom scaling |
| off current at ff_hot | 0.15 nA | 9.297 nA (drawn NMOS unit) | C | BN lifts the input by 92 mV at ff_hot and fails the headroom budget |
| no ringing out of the band at 1 uA (buffered twiddle) | 0 exits | 1 exit at ss_cold, 2 elsewhere | C2 | BC and BN unit mirrors meet it (0 exits) |

The twiddle headroom at 2.41 uA is short at ss_hot (-0.069 V for A), but its input carries 1 uA at
most and the budget is set at ss_cold, where A keeps +0.156 V at 1 uA and +0.084 V at 2.41 uA.

## 7. Runs

- **The topology run.** `make` in `study/topology_sg13g2/` with PDK_ROOT set, on 2026-12-19 with
  ngspice-45, one thread per deck and two decks at a time, 10 min 30 s wall on a shared machine. An
  earlier run of the same decks that day, before a change to the cell table code of run_topology.py,
  wrote the same results.txt byte for byte. The run executes topo_tt.sp, topo_ss_cold.sp,
  topo_ss_hot.sp, topo_ff_cold.sp, topo_ff_hot.sp and the five mc_*.sp decks, and run_topology.py
  writes results.txt with every figure of this note and the full tables, by candidate and corner. write_decks.py writes benches.spice, mc.spice and the ten decks
  from the candidate lists; `make` reruns it when it changes. `make clean` removes the run folder.
- **Scouting runs.** Device probes of the follower's VGS and of the PMOS unit's VSG at 0.59 nA, and an
  earlier run of the same benches with another Monte Carlo seed, on 2026-12-19 with ngspice-45. Their
  decks are not kept, so their numbers are for orientation only.

Not run: extraction, the capacitor's corners (cap_bcs, cap_wcs), other bias currents than 1 uA, loop
gain in AC, twiddles of self-cascode units, and more than 40 Monte Carlo samples.

## 8. Full tables

Every figure is from the topology run, at each corner. results.txt holds further columns (the error at
10 nA, the input and gate nodes, each 1 uA step on its own).

NMOS unit mirror, error at 1 uA / worst over 10 nA..1 uA (%):

| cand | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S | +11.539 / +48.074 | +5.771 / +31.811 | +7.843 / +85.960 | +16.848 / +51.015 | +16.064 / +311.935 |
| S2 | +0.349 / +2.275 | +0.092 / +3.657 | +0.156 / +7.714 | +0.458 / +1.907 | +0.442 / +65.801 |
| S3 | +0.349 / +2.275 | +0.092 / +3.657 | +0.156 / +7.714 | +0.458 / +1.907 | +0.442 / +65.801 |
| C | +0.349 / +2.275 | +0.092 / +3.657 | +0.156 / +7.714 | +0.458 / +1.907 | +0.442 / +65.801 |
| BS | +6.913 / +36.397 | -2.217 / +12.062 | +5.413 / +61.313 | +10.676 / +36.960 | +17.012 / +966.350 |
| BC | +0.114 / +1.531 | -0.536 / +1.136 | -0.029 / +2.975 | +0.237 / +1.643 | +0.459 / +197.440 |
| BN | -0.062 / +0.862 | -0.743 / -0.743 | -0.271 / +1.076 | +0.111 / +0.910 | +0.187 / +8.575 |

NMOS unit mirror, 1 % settling after 10 -> 100 nA, into the driver / on the pin (us):

| cand | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S | 0.55 / 0.42 | 0.44 / 0.34 | 0.71 / 0.55 | 0.45 / 0.35 | 0.62 / 0.47 |
| S2 | 1.05 / 0.91 | 0.91 / 0.79 | 1.36 / 1.19 | 0.88 / 0.77 | 1.26 / 1.11 |
| S3 | 1.05 / 0.91 | 0.91 / 0.79 | 1.36 / 1.19 | 0.88 / 0.77 | 1.26 / 1.11 |
| C | 1.05 / 0.91 | 0.91 / 0.79 | 1.36 / 1.19 | 0.88 / 0.77 | 1.26 / 1.11 |
| BS | 1.57 / 1.44 | 1.23 / 1.13 | 2.26 / 2.14 | 1.21 / 1.11 | 1.13 / 0.99 |
| BC | 2.23 / 2.08 | 1.82 / 1.70 | 3.04 / 2.88 | 1.76 / 1.64 | 2.47 / 2.34 |
| BN | 2.07 / 1.92 | 1.70 / 1.57 | 2.85 / 2.68 | 1.63 / 1.51 | 3.27 / 3.29 |

PMOS unit mirror, error at 1 uA / worst over 10 nA..1 uA (%):

| cand | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S | +0.130 / +0.897 | -0.173 / +0.650 | -0.152 / +1.653 | +0.430 / +1.399 | +0.368 / +2.330 |
| S2 | +0.722 / +1.392 | +0.059 / +0.970 | +0.198 / +3.205 | +1.438 / +2.217 | +1.244 / +5.001 |
| S3 | +0.955 / +1.356 | +0.236 / +0.921 | +0.396 / +6.078 | +1.785 / +2.210 | +1.523 / +9.906 |
| C | +0.210 / +0.376 | +0.042 / +0.244 | +0.081 / +8.785 | +0.482 / +0.606 | +0.387 / +13.509 |
| BS | +0.511 / +9.581 | +0.434 / +3.765 | +0.007 / +8.296 | +1.134 / +35.693 | +0.521 / +19.176 |
| BC | +0.601 / +77.407 | +0.687 / +27.838 | +0.293 / +87.628 | +1.334 / +174.048 | +0.791 / +148.212 |
| BN | +32.944 / +5140.036 | +17.481 / +3208.513 | +29.715 / +4679.131 | +55.413 / +7481.246 | +69.562 / +5050.636 |

PMOS unit mirror, 1 % settling after 10 -> 100 nA, into the driver / on the pin (us):

| cand | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S | 1.16 / 0.59 | 1.01 / 0.51 | 1.47 / 0.71 | 0.99 / 0.52 | 1.37 / 0.71 |
| S2 | 1.02 / 0.39 | 0.88 / 0.33 | 1.32 / 0.49 | 0.86 / 0.33 | 1.22 / 0.47 |
| S3 | 1.12 / 0.61 | 0.96 / 0.52 | 1.44 / 0.79 | 0.94 / 0.51 | 1.34 / 0.76 |
| C | 1.03 / 0.52 | 0.89 / 0.45 | 1.34 / 0.68 | 0.86 / 0.43 | 1.23 / 0.59 |
| BS | 2.45 / 2.06 | 2.03 / 1.71 | 3.19 / 2.69 | 1.95 / 1.62 | 2.82 / 2.54 |
| BC | 1.77 / 1.39 | 1.49 / 1.18 | 2.34 / 1.86 | 1.30 / 0.97 | 1.88 / 1.47 |
| BN | 0.93 / 0.22 | 0.83 / 0.25 | 1.21 / 0.29 | 0.77 / 0.15 | 1.11 / 0.19 |

Headroom margins m_np / m_pn at 2.41 uA (V):

| cand | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S | -0.064 / +0.322 | -0.227 / +0.198 | -0.245 / +0.121 | +0.124 / +0.515 | +0.119 / +0.450 |
| S2 | +0.175 / +0.201 | +0.070 / +0.057 | -0.086 / -0.060 | +0.413 / +0.416 | +0.270 / +0.303 |
| S3 | +0.242 / +0.226 | +0.129 / +0.067 | -0.003 / -0.020 | +0.468 / +0.421 | +0.346 / +0.343 |
| C | +0.216 / +0.266 | +0.103 / +0.142 | -0.034 / -0.005 | +0.446 / +0.496 | +0.322 / +0.358 |
| BS | +0.102 / +0.160 | +0.040 / -0.091 | -0.165 / +0.016 | +0.337 / +0.328 | +0.156 / +0.455 |
| BC | +0.423 / +0.067 | +0.405 / -0.182 | +0.100 / -0.171 | +0.692 / +0.287 | +0.405 / +0.316 |
| BN | +0.595 / -0.117 | +0.546 / -0.329 | +0.323 / -0.411 | +0.823 / +0.142 | +0.613 / +0.072 |

Twiddle, weight error at 1 uA / worst over 10 nA..1 uA and the four branches (%):

| cand | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| A | +0.324 / +0.654 | -0.049 / +0.404 | +0.047 / +5.607 | +0.757 / +1.159 | +0.660 / +8.549 |
| A2 | -0.016 / +0.367 | -0.209 / +0.211 | -0.171 / +3.013 | +0.213 / +0.712 | +0.140 / +4.164 |
| A3 | -0.155 / +0.185 | -0.258 / -0.258 | -0.251 / +2.862 | +0.003 / +0.456 | -0.121 / +3.701 |
| B | +1.096 / +63.570 | +1.133 / +21.635 | +0.416 / +60.388 | +2.268 / +189.906 | +1.113 / +122.811 |
| C | -0.142 / +0.152 | -0.659 / -0.659 | -0.288 / +3.745 | +0.133 / +0.431 | +0.395 / +6.304 |
| C2 | -0.142 / +0.152 | -0.659 / -0.659 | -0.288 / +3.745 | +0.133 / +0.431 | +0.395 / +6.304 |

Twiddle, input node at 10 nA, gate node at 10 nA, input node at 1 uA (V):

| cand | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| A | 0.945 0.945 0.737 | 0.717 0.717 0.546 | 0.874 0.874 0.608 | 1.065 1.065 0.896 | 1.200 1.200 0.963 |
| A2 | 0.913 0.913 0.646 | 0.689 0.689 0.465 | 0.826 0.826 0.490 | 1.048 1.048 0.826 | 1.163 1.163 0.858 |
| A3 | 0.899 0.899 0.590 | 0.678 0.678 0.417 | 0.807 0.807 0.422 | 1.036 1.036 0.778 | 1.143 1.143 0.792 |
| B | 1.175 0.929 0.953 | 1.045 0.712 0.855 | 1.044 0.854 0.753 | 1.311 1.038 1.148 | 1.297 1.166 1.058 |
| C | 0.654 0.945 0.445 | 0.325 0.718 0.158 | 0.638 0.875 0.370 | 0.767 1.065 0.597 | 1.068 1.201 0.823 |
| C2 | 0.654 0.945 0.445 | 0.325 0.718 0.158 | 0.638 0.875 0.370 | 0.767 1.065 0.597 | 1.068 1.201 0.823 |

Twiddle, headroom margin at 1 uA / at 2.41 uA (V):

| cand | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| A | +0.277 / +0.193 | +0.156 / +0.084 | +0.033 / -0.069 | +0.506 / +0.434 | +0.393 / +0.293 |
| A2 | +0.186 / +0.059 | +0.075 / -0.034 | -0.085 / -0.221 | +0.436 / +0.327 | +0.288 / +0.138 |
| A3 | +0.130 / -0.025 | +0.027 / -0.106 | -0.153 / -0.291 | +0.388 / +0.254 | +0.222 / +0.037 |
| B | +0.493 / +0.397 | +0.465 / +0.383 | +0.178 / +0.058 | +0.758 / +0.677 | +0.488 / +0.372 |
| C | -0.015 / -0.098 | -0.232 / -0.269 | -0.205 / -0.283 | +0.207 / +0.136 | +0.253 / +0.153 |
| C2 | -0.015 / -0.098 | -0.232 / -0.269 | -0.205 / -0.283 | +0.207 / +0.136 | +0.253 / +0.153 |

Twiddle, settling after 10 -> 100 nA (us), then for the three 1 uA steps the slowest settling (us) / largest overshoot (%) / most band exits:

| cand | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| A | 2.89 ; 1.59 / 0.00 / 0 | 2.44 ; 1.37 / 0.00 / 0 | 3.56 ; 1.91 / 0.00 / 0 | 2.49 ; 1.39 / 0.00 / 0 | 3.34 ; 1.90 / 0.00 / 0 |
| A2 | 4.00 ; 2.30 / 0.00 / 0 | 3.43 ; 1.98 / 0.00 / 0 | 4.82 ; 2.74 / 0.00 / 0 | 3.51 ; 2.03 / 0.00 / 0 | 4.59 ; 2.73 / 0.00 / 0 |
| A3 | 7.26 ; 4.24 / 0.00 / 0 | 6.24 ; 3.66 / 0.00 / 0 | 8.65 ; 5.02 / 0.00 / 0 | 6.41 ; 3.77 / 0.00 / 0 | 8.28 ; 5.01 / 0.00 / 0 |
| B | 1.66 ; 0.81 / 44.59 / 1 | 1.37 ; 0.67 / 52.61 / 2 | 2.26 ; 1.08 / 39.67 / 3 | 1.19 ; 0.64 / 45.55 / 3 | 1.82 ; 1.00 / 34.16 / 2 |
| C | 1.44 ; 0.88 / 27.05 / 3 | 1.20 ; 0.60 / 11.11 / 2 | 1.94 ; 0.93 / 23.02 / 2 | 1.13 ; 0.74 / 28.39 / 3 | 1.73 ; 1.12 / 27.35 / 3 |
| C2 | 2.78 ; 0.84 / 13.35 / 2 | 2.27 ; 0.80 / 5.88 / 1 | 3.70 ; 1.23 / 11.90 / 2 | 2.20 ; 0.68 / 13.67 / 2 | 3.35 ; 1.06 / 14.54 / 2 |

Twiddle, Monte Carlo sigma/mean at 100 nA (%) / t_settle x sigma^2 (s):

| cand | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| A | 1.677 / 8.12e-10 | 1.999 / 9.75e-10 | 1.703 / 1.03e-09 | 1.560 / 6.05e-10 | 1.346 / 6.05e-10 |
| A2 | 1.816 / 1.32e-09 | 2.209 / 1.67e-09 | 2.003 / 1.93e-09 | 1.433 / 7.21e-10 | 1.400 / 8.99e-10 |
| A3 | 1.649 / 1.97e-09 | 1.967 / 2.41e-09 | 1.938 / 3.25e-09 | 1.115 / 7.96e-10 | 1.308 / 1.42e-09 |
| B | 1.542 / 3.96e-10 | 1.849 / 4.68e-10 | 1.548 / 5.42e-10 | 1.635 / 3.17e-10 | 1.256 / 2.87e-10 |
| C | 1.426 / 2.94e-10 | 1.716 / 3.53e-10 | 1.398 / 3.79e-10 | 1.433 / 2.33e-10 | 1.134 / 2.23e-10 |
| C2 | 1.458 / 5.91e-10 | 1.747 / 6.92e-10 | 1.456 / 7.84e-10 | 1.419 / 4.42e-10 | 1.165 / 4.55e-10 |

NMOS unit mirror, Monte Carlo sigma/mean at 100 nA (%) / t_settle x sigma^2 (s):

| cand | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S | 2.097 / 2.43e-10 | 2.663 / 3.15e-10 | 1.610 / 1.84e-10 | 2.609 / 3.07e-10 | 1.506 / 1.41e-10 |
| S2 | 2.600 / 7.11e-10 | 3.216 / 9.39e-10 | 2.517 / 8.60e-10 | 2.693 / 6.36e-10 | 1.839 / 4.25e-10 |
| S3 | 2.044 / 4.39e-10 | 2.525 / 5.79e-10 | 1.992 / 5.38e-10 | 2.240 / 4.40e-10 | 1.447 / 2.63e-10 |
| C | 2.319 / 5.65e-10 | 2.926 / 7.77e-10 | 2.326 / 7.35e-10 | 2.323 / 4.73e-10 | 1.586 / 3.16e-10 |
| BS | 2.471 / 9.57e-10 | 3.177 / 1.24e-09 | 1.829 / 7.56e-10 | 3.173 / 1.22e-09 | 1.937 / 4.24e-10 |
| BC | 2.506 / 1.40e-09 | 2.987 / 1.63e-09 | 2.332 / 1.65e-09 | 2.763 / 1.34e-09 | 1.833 / 8.30e-10 |
| BN | 2.196 / 1.00e-09 | 2.718 / 1.26e-09 | 1.992 / 1.13e-09 | 2.535 / 1.05e-09 | 1.655 / 8.95e-10 |

PMOS unit mirror, Monte Carlo sigma/mean at 100 nA (%) / t_settle x sigma^2 (s):

| cand | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S | 1.460 / 2.48e-10 | 1.693 / 2.89e-10 | 1.330 / 2.59e-10 | 1.615 / 2.58e-10 | 1.210 / 2.01e-10 |
| S2 | 1.368 / 1.91e-10 | 1.649 / 2.40e-10 | 1.115 / 1.64e-10 | 1.639 / 2.31e-10 | 1.084 / 1.44e-10 |
| S3 | 1.751 / 3.44e-10 | 2.163 / 4.50e-10 | 1.353 / 2.65e-10 | 2.169 / 4.43e-10 | 1.341 / 2.40e-10 |
| C | 2.965 / 9.08e-10 | 3.529 / 1.11e-09 | 2.373 / 7.54e-10 | 3.495 / 1.06e-09 | 2.313 / 6.55e-10 |
| BS | 1.719 / 7.24e-10 | 1.971 / 7.88e-10 | 1.633 / 8.49e-10 | 1.765 / 6.07e-10 | 1.428 / 5.75e-10 |
| BC | 2.770 / 1.35e-09 | 3.359 / 1.68e-09 | 2.166 / 1.10e-09 | 3.149 / 1.29e-09 | 2.023 / 7.69e-10 |
| BN | 7.444 / 5.17e-09 | 9.521 / 7.53e-09 | 5.999 / 4.36e-09 | 8.243 / 5.25e-09 | 5.249 / 3.06e-09 |

Off current of one NMOS unit at VGS = 0, output on VDD (nA):

| unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1/8 x 4 (S, BS) | 0.493 | 0.003 | 6.495 | 0.066 | 37.444 |
| drawn self-cascode (C, S2, S3, BC, BN) | 0.111 | 0.002 | 0.950 | 0.070 | 9.297 |
