# SG13G2 unit-mirror sizing study

The unit mirrors unit_nmirror and unit_pmirror keep the SKY130 topology on SG13G2: a 1:1 self-cascode
biased from the cell's own current, ports in, out, VDD and VSS, devices sg13_lv_nmos and sg13_lv_pmos
at 1.2 V. The NMOS is drawn at candidate (f) and the PMOS at candidate (c) below. The NMOS was first
sized as (c), whose drawn row is about 1 mm long. The resize of section 7 found (e) in a row of about
200 um, but (e) misses the 0.5 % allocation at 1 uA, so the NMOS is drawn at (f) with a row of about
300 um. The drawn cells meet the 1 uA gain rows within the 0.5 % allocation and the settling rows at
every corner, on the schematic and after extraction. The headroom budget holds at ss_cold and is 34 mV
short at ss_hot on the schematic (section 7.4). The NMOS misses the range rows at every corner, and the
PMOS misses them at ss_hot and ff_hot (section 8).

| cell | device | w / l (um) | nf | fingers (m) | m of the self-cascode | gate area, row |
|---|---|---|---|---|---|---|
| unit_nmirror | bottom MIB, MOB | 0.3 / 15 | 1 | 4 | 233.3 | 66.2 um2, 120 fingers, 297.5 um |
| unit_nmirror | top MIT, MOT | 0.3 / 0.9 | 14 | 56 | | |
| unit_pmirror | bottom MIB, MOB | 0.8 / 2 | 1 | 4 | 16 | 25.6 um2, 40 fingers, 52.3 um |
| unit_pmirror | top MIT, MOT | 0.8 / 0.5 | 4 | 16 | | |

The row is the estimate of results.txt: every gate, a dummy of the bottom L at each end, 0.38 um for
each strip between gates and 0.34 um for each end strip. In the form of the cell descriptions:

    unit_nmirror  [size.sg13g2]
    bottom = { w = 0.3, l = 15.0 }
    top = { w = 0.3, l = 0.9, nf = 14 }

    unit_pmirror  [size.sg13g2]
    bottom = { w = 0.8, l = 2.0 }
    top = { w = 0.8, l = 0.5, nf = 4 }

The signoff run of the SG13G2 unit mirrors gave these figures for the drawn cells, on their extracted
RC netlists. Errors are in %, settling in us.

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nmirror_gain_err | 0.347655 | 0.0903106 | 0.154681 | 0.455573 | 0.439547 |
| pmirror_gain_err | 0.208397 | 0.0400347 | 0.0793847 | 0.480089 | 0.385461 |
| nmirror_settle | 1.27311 | 1.08902 | 1.66382 | 1.05531 | 1.54561 |
| pmirror_settle | 0.66079 | 0.56455 | 0.850546 | 0.540909 | 0.729315 |
| nmirror_gain_err_range | 2.2508 | 3.65687 | 7.68161 | 1.83173 | 65.4144 |
| pmirror_gain_err_range | 0.353513 | 0.245091 | 8.77653 | 0.547677 | 13.3135 |

The drawn cells are 1821.7 um2 (unit_nmirror) and 375.24 um2 (unit_pmirror) in that run. Its step
benches, like the study's, put an ideal PULSE source on the DUT input pin (the design review table,
row S1).

Since 2026-12-20 the step benches drive the DUT through the complementary unit mirror, and the ideal
step sits at the driver's input. The settling time still counts from that step's midpoint, so it
holds the driver's delay too. The signoff run of 2026-12-20 (`signoff run
signoff/butterfly_sg13g2.toml`, extracted RC netlists) gave, in us:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nmirror_settle | 1.43104 | 1.21989 | 1.85425 | 1.18273 | 1.71142 |
| pmirror_settle | 1.41579 | 1.20837 | 1.8417 | 1.17153 | 1.68287 |
| NMOS, from the DUT input's midpoint (settle_pin_us) | 1.33974 | 1.14706 | 1.73275 | 1.10788 | 1.58984 |
| PMOS, from the DUT input's midpoint (settle_pin_us) | 1.00272 | 0.859131 | 1.30102 | 0.833408 | 1.22734 |

Both rows hold at every corner with the driver. The PMOS figure doubles because its driver is the
slow NMOS unit mirror. The DC rows did not move.

The decks, the driver and the tables are in `study/sg13g2_unit_mirror/`. Running `make` there runs
everything again (about 20 s on two cores) and writes `results.txt` and `probe.txt`. Every figure below
names the run that made it:

- **The study run.** sg_tt.sp, sg_ss.sp and sg_ff.sp for candidates (a) to (d), and sg_compact_tt.sp,
  sg_compact_ss.sp and sg_compact_ff.sp for (e) and (f), run on 2026-12-19 (the date in results.txt)
  with ngspice-45, one thread per deck, two decks at a time, and the kit's cornerMOSlv.lib sections
  mos_tt, mos_ss and mos_ff with the PSP OSDI library. It simulates the six candidates at all five
  corners. The figures of (a) to (d) are those of the first study run on the same day, unchanged.
  The error-against-drive table of (f) was added later that day, and the rerun left every other
  figure as it was.
- **The probe run.** sg_probe_tt.sp and sg_probe_ff.sp on 2026-12-19 with ngspice-45 (`make
  probe.txt`, output in probe.txt). Single sg13_lv_nmos devices against L.
- **Scouting runs.** Grids of generated decks on 2026-12-19 with ngspice-45, with the gain, headroom and
  step benches of the study run. Their decks are not kept in the study directory, so their numbers are
  for orientation only.
- **Extracted runs E and F.** `signoff sim` on 2026-12-19 on a private copy of the project, with the
  cell description's `[size.sg13g2]` table of unit_nmirror set to (e) or (f), the cells built with
  `python -m sutmirrorlib build --kit sg13g2 --out build/sg13g2`, and Magic's RC extraction at all five
  corners. Run E is `signoff sim signoff/butterfly_sg13g2.toml nmirror_dc nmirror_step pmirror_dc
  pmirror_step -j 2 --out build/signoff/sim_e`, run F is `signoff sim signoff/butterfly_sg13g2.toml
  nmirror_dc nmirror_step -j 2 --out build/signoff/sim_f`.
- **The signoff run of the SG13G2 unit mirrors.** `signoff run signoff/butterfly_sg13g2.toml` on
  2026-12-19 on the drawn cells, NMOS (f) and PMOS (c), with extracted RC netlists at all five corners.
  The figures are those of build/signoff/butterfly_sg13g2/spec/values.csv. DRC, LVS (Magic and netgen)
  and extraction passed on both cells, and the kit's KLayout LVS deck matched both cells (`make
  lvs-kit`, the same day).

## 1. Specification and corners

The rows and the allocations are those of the SKY130 unit-mirror study, section 1. The corners are
set in the locked file signoff/butterfly_sg13g2.limits.toml.

| row | figure | limit | allocation |
|---|---|---|---|
| nmirror_gain_err, pmirror_gain_err | Iout/Iin - 1 at 1 uA, output into the next cell's input | -1 % .. +1 % | 0.5 % per unit stage (the design review of the architecture, finding R4) |
| nmirror_gain_err_range, pmirror_gain_err_range (project rows) | Iout/Iin - 1, worst over 13 currents 10 nA..1 uA | -1 % .. +1 % | 0.5 % per unit stage |
| nmirror_settle, pmirror_settle | 1 % settling after a 10 nA to 100 nA input step | <= 5 us | |
| headroom (the architecture, section 2.3) | VSG_p(2.41 uA) + VDS_n,min at ss, -40 C, 1.08 V | <= VDD - 0.1 V = 0.98 V | |
| off current (the architecture, section 2.3) | unit at VGS = 0, ff, 125 C | <= 1.5 % of 10 nA = 0.15 nA | |
| area (the study's own target) | active gate area of one unit mirror | well under 400 um2 | |
| row (the resize's target, section 7) | drawn row estimate of one unit mirror | about 200 um, relaxed to about 300 um (section 7.4) | |

| corner | models | VDD | temperature |
|---|---|---|---|
| tt | mos_tt | 1.2 V | 27 C |
| ss_cold | mos_ss | 1.08 V | -40 C |
| ss_hot | mos_ss | 1.08 V | 125 C |
| ff_cold | mos_ff | 1.32 V | -40 C |
| ff_hot | mos_ff | 1.32 V | 125 C |

## 2. Benches (study/sg13g2_unit_mirror/benches.spice and benches_compact.spice)

The benches follow the SKY130 study's benches, with these differences:

- **Gain.** The DUT input is fed by the complementary unit mirror of the same candidate, driven by an
  ideal source of 10 nA x 10^(v(ctl)/6). The sweep steps v(ctl) from 0 to 12 in unit steps, so it has
  13 points and ends at exactly 1 uA. run_study.py stops if a sweep has another count. The SKY130
  study's decks use the same sweep since 2026-12-20 (the SKY130 unit-mirror study, section 2).
- **Termination.** Unused outputs go to VDD/2, as in the signoff benches.
- **Settling.** An ideal PULSE current from 10 nA to 100 nA with 10 ns edges at 1 us is placed on the
  DUT input pin, and the DUT output goes into the next cell's input. This was the form of
  benches/nmirror_step.sp and pmirror_step.sp until 2026-12-20 (ideal source on the pin, time step
  20 ns, initial value at 0.9 us, final value at 31.005 us), so the figures are comparable with the
  signoff step rows of 2026-12-19. The specification's definition of drivers does not allow the ideal
  source on the pin (the design review table, row S1), and the signoff benches now drive the DUT
  through the complementary unit mirror (the opening of this note). The crossing of the 1 % band is
  interpolated linearly, as `meas` does there.
- **Headroom.** VDS_n,min is the lowest output voltage from which Iout stays within 1 % of the
  saturation line fitted over 0.6..0.9 V, at 2.41 uA. The window is lower than SKY130's 0.6..1.0 V
  because the low supply is 1.08 V.
- **Off current.** The NMOS unit mirror with its gates on VSS and its output on VDD. The figure is the
  current of the output side (MOB and MOT in series). A single 2/6 um device is placed beside it for
  comparison with the design review.

The schematic models compute the drain and source junctions from w when no areas are given
(pre_layout), so junction capacitance and leakage are in the study run, unlike in the SKY130 study.
Wiring is not.

The candidates (e) and (f) have the same benches in benches_compact.spice and run in decks of their
own. When they shared the decks of (a) to (d), one figure of (c) moved in the last digit (+0.684 % to
+0.685 % worst at ss_cold), so the first decks were kept as they were.

## 3. What SG13G2 does to the self-cascode

The self-cascode theory is that of the SKY130 unit-mirror study, section 3.3. The output sensitivity
is S_3/A with A = 1/(1/m + U_T S_1), and the mid node sits near V_x = U_T ln(1 + m) in weak inversion.
Two device properties of sg13_lv_nmos set the sizes.

**Output sensitivity.** The probe run (tt, 27 C, 1 uA, w = 0.3 um, 4 fingers, drain 0.4 to 0.8 V):

| L (um) | 0.13 | 0.5 | 1 | 3 | 8 | 24 |
|---|---|---|---|---|---|---|
| S (%/V) | 125.645 | 64.8129 | 44.4607 | 23.111 | 12.5728 | 6.64827 |

A 1 um device moves about 2.4 times as much as the SKY130 2/1 top, whose gds/I was 18.5 %/V (the
SKY130 unit-mirror study, section 3.4). The drain difference dV at 1 uA is +0.221 V at tt and
+0.477 V at ff_hot for (c), so the NMOS needs long devices and a large m.

**Off current.** The probe run (ff, 125 C, w = 0.3 um, 4 fingers, VGS = 0, VDS = 1.32 V) and the diode
voltage of the same device at 10 nA:

| L (um) | 0.13 | 0.5 | 1 | 3 | 8 | 24 |
|---|---|---|---|---|---|---|
| Ioff (nA) | 8.22599 | 77.8555 | 72.787 | 39.1904 | 18.6978 | 7.65353 |
| VGS at 10 nA (V) | 0.0718049 | 0.00902534 | 0.00842831 | 0.0129687 | 0.0230051 | 0.0447624 |

The leakage per square is lowest at the shortest L and rises steeply up to about 1 um. None of these
lengths keeps a 10 nA diode above 0.072 V at ff_hot, against U_T = 34.3 mV. The shortest L loses the
1 uA rows to the sensitivity above. We therefore took long bottom devices, which trade the hot low
end for the 1 uA accuracy.

**PMOS.** The sg13_lv_pmos leaks less, and its low end at 125 C is set mostly by the drain junction of
the top output device. In a scouting probe (bottom 0.3/8, top 0.3/1 with 40 fingers, ss, 125 C,
10 nA) the drain junction of the output top device carried 0.967 nA. In scouting grids with an NMOS
of bottom 0.3/20 and top 0.3/2 (nf 20), the PMOS worst error at ss_hot grew with the top's drawn
width: +2.09 % at 8 fingers of 0.3 um, +3.04 % at 8 of 0.5 um, +5.33 % at 16 of 0.5 um. The narrowest
of these gave +1.22 % at 1 uA at ff_cold, over the row.

**Headroom.** The PMOS diode voltage is low on this kit, 0.587 V for (c) at 2.41 uA and ss_cold. The
NMOS knee is the larger term, because the long bottom device is in strong inversion at 2.41 uA. V_x
of (c) at 1 uA is 0.2555 to 0.4261 V over the corners, against U_T ln(241) of 0.1102 to 0.1882 V.

## 4. Candidates

cells.spice holds the candidates in the instance form of the library's netlist (XMIB, XMIT, XMOB,
XMOT, w the finger width, m the finger count, ng=1).

| cand | NMOS bottom | NMOS top | m | NMOS row | PMOS bottom | PMOS top | m |
|---|---|---|---|---|---|---|---|
| (a) minimum L | 0.3/0.13 x 4 | 0.3/0.13 x 80 (nf 20) | 20 | 87.0 um | 0.8/2 x 4 | 0.8/0.5 x 16 (nf 4) | 16 |
| (b) first cut | 0.3/8 x 4 | 0.3/1 x 20 (nf 5) | 40 | 139.3 um | 1/2 x 4 | 1/0.5 x 20 (nf 5) | 20 |
| (c) 1 mm row, PMOS chosen | 0.3/24 x 4 | 0.3/3 x 120 (nf 30) | 240 | 1055.3 um | 0.8/2 x 4 | 0.8/0.5 x 16 (nf 4) | 16 |
| (d) first drawing sizes | 2/6 x 4 | 2/1 x 20 (nf 5) | 30 | 119.3 um | 4/3 x 4 | 4/0.75 x 20 (nf 5) | 20 |
| (e) 200 um row | 0.3/11 x 4 | 0.3/0.8 x 36 (nf 9) | 123.75 | 199.1 um | 0.8/2 x 4 | 0.8/0.5 x 16 (nf 4) | 16 |
| (f) 300 um row, NMOS chosen | 0.3/15 x 4 | 0.3/0.9 x 56 (nf 14) | 233.3 | 297.5 um | 0.8/2 x 4 | 0.8/0.5 x 16 (nf 4) | 16 |

- (a) puts the NMOS where it leaks least per square. Its PMOS is that of (c).
- (b) keeps the SKY130 ratios (m = 40 and 20, top nf 5) at SG13G2 lengths.
- (c) came from scouting grids over w, both lengths and nf for each polarity, ranked by the 1 uA
  error, the range at tt, ss_cold and ff_cold, the headroom margin at ss_cold, and then the hot low
  end. It was the first choice for both polarities.
- (d) is the size the cells were first drawn at.
- (e) and (f) are the NMOS resize of section 7, with the PMOS of (c). (e) has a row of about
  200 um, and (f) a row of about 300 um that keeps the 1 uA error within 0.5 %. The NMOS of (f) is
  the one drawn.

## 5. Results of (c) (the study run, 2026-12-19, ngspice-45)

Candidate (c). Errors are in %, settling in us.

| corner | n err@1uA | n worst 10 nA..1 uA | n settle | p err@1uA | p worst 10 nA..1 uA | p settle |
|---|---|---|---|---|---|---|
| tt | +0.063 | +0.880 | 2.81 | +0.170 | +0.373 | 0.85 |
| ss_cold | -0.014 | +0.684 | 2.32 | -0.014 | +0.244 | 0.73 |
| ss_hot | -0.010 | **+5.180** | 3.73 | +0.017 | **+8.902** | 1.08 |
| ff_cold | +0.096 | +0.873 | 2.32 | +0.443 | +0.602 | 0.68 |
| ff_hot | +0.058 | **+47.695** | 3.58 | +0.345 | **+15.503** | 0.82 |

Headroom of (c) at 2.41 uA. Voltages are in V, err@2.41uA is the NMOS DUT into the PMOS diode, in %.

| corner | VSG_p | VGS_n | VDS_n,min | margin | err@2.41uA |
|---|---|---|---|---|---|
| tt | 0.524 | 0.722 | 0.445 | +0.131 | -0.060 |
| **ss_cold** | **0.587** | 0.729 | **0.365** | **+0.028** | -0.118 |
| ss_hot | 0.539 | 0.871 | 0.575 | -0.134 | -2.163 |
| ff_cold | 0.484 | 0.617 | 0.355 | +0.381 | +0.009 |
| ff_hot | 0.428 | 0.752 | 0.565 | +0.227 | -0.266 |

All candidates, worst over the five corners and both polarities ((e) and (f) in section 7):

| cand | max abs err@1uA | max abs worst | max abs worst, tt and cold corners | max settle | margin at ss_cold |
|---|---|---|---|---|---|
| (a) | 6.707 % | 32.973 % | 6.821 % | 0.42 us | 58 mV |
| (b) | 1.859 % | 92.229 % | 7.664 % | 0.57 us | 166 mV |
| (c) | 0.443 % | 47.695 % | 0.880 % | 3.73 us | 28 mV |
| (d) | 7.738 % | 225.183 % | 13.580 % | 2.24 us | 75 mV |
| (e) | 0.967 % | 82.523 % | 6.034 % | 0.74 us | 133 mV |
| (f) | 0.482 % | 65.801 % | 3.657 % | 1.19 us | 103 mV |

The worst errors at 1 uA of (a), (b) and (d) are NMOS figures at ff_hot. (d), the first drawing
sizes, gives +4.994 % at 1 uA at tt. Its NMOS top of 2/1 um is too sensitive to the drain, and its
unit (bottom W/L 1.33) leaks 59.177 nA at ff_hot.

Pelgrom sigma of the 1:1 ratio (weak inversion, 27 C, n = 1.3, A_VT of 3.9 mV um NMOS and 2.2 mV um
PMOS from the kit's mismatch library) for (c) is 3.06 % NMOS and 3.66 % PMOS. These are upper bounds
and are not backed by Monte Carlo.

## 6. R1 record: the NMOS unit mirror at 10 nA

The design review of the architecture, finding R1, says that sg13_lv_nmos cannot mirror 10 nA at
125 C. The study run gives, at the 10 nA drive, for the drawn NMOS (f) and for (c), the earlier record:

| corner | VGS_n (V), (f) | gain error (%), (f) | off current (nA), (f) | VGS_n (V), (c) | gain error (%), (c) | off current (nA), (c) |
|---|---|---|---|---|---|---|
| tt | 0.1516 | +2.275 | 0.111 | 0.1604 | +0.880 | 0.115 |
| ss_cold | 0.2598 | +3.657 | 0.002 | 0.2608 | +0.684 | 0.004 |
| ss_hot | 0.1126 | +7.714 | 0.950 | 0.1238 | +5.180 | 0.803 |
| ff_cold | 0.1591 | +1.907 | 0.070 | 0.1669 | +0.873 | 0.127 |
| ff_hot | 0.0412 | +65.801 | 9.297 | 0.0541 | +47.695 | 6.924 |

VGS_n is the voltage of the input node. The off current is that of the unit's output side at VGS = 0
with the output on VDD. At ff, 125 C it is 9.297 nA for (f) and 6.924 nA for (c), against the 0.15 nA
budget of the architecture, section 2.3. The single 2/6 um device of the finding gives 23.602 nA in
the same run at VDS = 1.32 V. The finding quotes 18 nA and does not give its drain voltage.

No size met the 10 nA end at ff_hot:

- In the study run, the lowest NMOS error at 10 nA, ff_hot, is +32.973 % for (a), which misses the
  1 uA row at four corners (up to +6.707 %). Among the candidates that meet the 1 uA row it is
  +47.695 % for (c).
- In the scouting grids, the lowest figure from an NMOS that met the 1 uA row was +30.19 % (bottom
  0.3/32, top 0.3/4 with nf 5). It gave +2.43 % worst at tt and +2.84 % at ss_cold.

The architecture moves the NMOS mirrors to stage 2, where each wire carries 24 nA or more (the
architecture, section 2.1). That does not rescue the NMOS at the hot corners. The error of (f)
against the drive is:

| drive (nA) | 10.0 | 21.5 | 31.6 | 46.4 | 100.0 | 215.4 | 316.2 | 464.2 | 1000.0 |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot, NMOS (%) | +7.714 | +4.052 | +3.004 | +2.281 | +1.407 | +0.897 | +0.696 | +0.510 | +0.156 |
| ff_hot, NMOS (%) | +65.801 | +32.590 | +21.973 | +14.451 | +5.812 | +2.223 | +1.416 | +0.938 | +0.442 |
| ss_hot, PMOS (%) | +8.785 | +3.983 | +2.669 | +1.792 | +0.829 | +0.408 | +0.295 | +0.213 | +0.081 |
| ff_hot, PMOS (%) | +13.510 | +8.052 | +5.882 | +4.185 | +2.045 | +1.031 | +0.763 | +0.587 | +0.387 |

At ff_hot the NMOS of (f) is within 1 % only from 464.2 nA up, and the PMOS from 316.2 nA up. For (c)
both were within 1 % there from 316.2 nA up. Note that the PMOS, which the architecture takes as the
safe polarity, also misses the range row at both hot corners.

## 7. Resize of the NMOS for a compact row

The library draws a unit mirror as one row of fingers (pattern ABBA, a dummy at each end). The NMOS
of (c) gives a row of 248 fingers, and its drawn cell is 1057.46 um by 6.08 um (6429.4 um2). The
signoff run of that layout (`signoff run signoff/butterfly_sg13g2.toml -j 4`, 2026-12-19, extracted
RC netlists) showed:

- nmirror_settle of 5.7687 us at ss_hot, over the 5 us row, against 3.73 us on the schematic. The
  extraction added about 50 %.
- 125 s for Magic's RC extraction of the cell, too slow for CI.
- nmirror_gain_err_range missed at ff_hot (46.4427 %) and ss_hot, as section 6 expects. No size
  tried here meets them, so they stay open.

We therefore looked for an NMOS of the same topology in a shorter row, aiming at about 200 um, with
the PMOS of (c) unchanged. The drawing takes one finger width w for all four devices (w >= 0.30 um on
the 0.005 um grid), l >= 0.13 um, an odd bottom nf (we kept 1) and any top nf. A row then holds
8 + 8 nf fingers, and its estimate is 10 L_b + 8 nf L_t + 0.38 (8 nf + 9) + 0.68 um. The targets were the 1 uA gain
rows within 1 % (aim 0.5 %) and 1 % settling within 3.3 us on the schematic at every corner, the range
rows at tt, ss_cold and ff_cold if a compact size could meet them, and the headroom budget at
ss_cold.

### 7.1 What the scouting grids showed

- **Width.** Every w above 0.3 um was worse. With bottom l = 6 and top l = 1 (nf 12), the NMOS error at
  1 uA at tt was +0.947 % at w = 0.3, +1.377 % at 0.5, +1.907 % at 1 and +2.841 % at 4. A wider
  finger lowers the NMOS input voltage, and the drain difference at 1 uA grew from 0.373 V to 0.540 V
  over the same widths.
- **Top length.** Short tops lose. With bottom l = 8 and rows of 195 to 199 um, the 1 uA error at ff_cold
  was +10.447 % at top l = 0.13 (nf 28), +1.941 % at 0.35 (nf 19) and +1.049 % at 0.8 (nf 12).
- **1 uA error in 200 um.** The ff_cold error did not come below +0.963 % (bottom 0.3/11.5, top
  0.3/0.75 with nf 9, row 200.5 um). Seven sizes with bottom l of 10 to 12 and top l of 0.75 to 0.85
  came within +0.963 % to +0.981 %, (e) among them.
- **Range.** The low end needs long rows. For the size of (e) at tt, the drain difference across the
  mirror is 0.80 V at 10 nA against 0.318 V at 1 uA. Within 200 um the lowest tt range figure was
  +3.700 % (bottom 0.3/8, top 0.3/0.9 with nf 11), which gave +1.047 % at 1 uA at ff_cold. The best
  tt figures at longer rows were +2.245 % at 297.9 um (bottom 0.3/13, top 0.3/0.9 with nf 16),
  +1.537 % at 393.9 um (bottom 0.3/18, top 0.3/1 with nf 19) and +0.913 % at 591.1 um (bottom 0.3/30,
  top 0.3/1 with nf 26, +1.713 % at ss_cold). In the first study's scouting, 128 fingers (bottom
  0.3/24 with top 0.3/6, nf 15) gave +1.321 % worst at tt. No compact size meets the range rows at
  tt, ss_cold or ff_cold.
- **Headroom.** A shorter bottom lowers the NMOS knee. In the first study's scouting with the PMOS of
  (c), a bottom of 0.3/16 (top 0.3/3, nf 30) gave -0.447 % at 2.41 uA at ss_hot, but +1.142 % worst at
  tt.

### 7.2 Schematic figures of (f) and (e) (the study run, 2026-12-19, ngspice-45)

Candidate (f), the drawn NMOS. Errors are in %, settling in us. The PMOS figures are those of the PMOS
of (c) with the NMOS of (f) as its driver and load.

| corner | n err@1uA | n worst 10 nA..1 uA | n settle | p err@1uA | p worst 10 nA..1 uA | p settle |
|---|---|---|---|---|---|---|
| tt | +0.349 | **+2.275** | 0.91 | +0.210 | +0.376 | 0.52 |
| ss_cold | +0.092 | **+3.657** | 0.79 | +0.042 | +0.244 | 0.45 |
| ss_hot | +0.156 | **+7.714** | 1.19 | +0.081 | **+8.785** | 0.68 |
| ff_cold | +0.458 | **+1.907** | 0.77 | +0.482 | +0.606 | 0.43 |
| ff_hot | +0.442 | **+65.801** | 1.11 | +0.387 | **+13.510** | 0.59 |

Headroom of (f) at 2.41 uA, in V, with err@2.41uA in %:

| corner | VSG_p | VGS_n | VDS_n,min | margin | err@2.41uA |
|---|---|---|---|---|---|
| tt | 0.524 | 0.619 | 0.360 | +0.216 | +0.044 |
| **ss_cold** | **0.587** | 0.648 | **0.290** | **+0.103** | -0.260 |
| ss_hot | 0.539 | 0.730 | 0.475 | -0.034 | -0.367 |
| ff_cold | 0.484 | 0.534 | 0.290 | +0.446 | +0.205 |
| ff_hot | 0.428 | 0.612 | 0.470 | +0.322 | +0.114 |

The off current of the (f) unit at ff, 125 C is 9.297 nA. The Pelgrom sigma of its 1:1 ratio is
3.87 %, against 3.06 % for (c).

Candidate (e), not chosen, in the same form:

| corner | n err@1uA | n worst 10 nA..1 uA | n settle | p err@1uA | p worst 10 nA..1 uA | p settle |
|---|---|---|---|---|---|---|
| tt | +0.739 | **+3.920** | 0.57 | +0.229 | +0.376 | 0.42 |
| ss_cold | +0.262 | **+6.034** | 0.51 | +0.068 | +0.244 | 0.36 |
| ss_hot | +0.405 | **+9.772** | 0.74 | +0.109 | **+8.661** | 0.54 |
| ff_cold | +0.967 | **+3.597** | 0.48 | +0.501 | +0.607 | 0.34 |
| ff_hot | +0.885 | **+82.523** | 0.67 | +0.408 | **+12.042** | 0.47 |

The headroom margin of (e) is +0.133 V at ss_cold and +0.021 V at ss_hot. Its unit leaks 11.427 nA at
ff, 125 C, and the Pelgrom sigma of its 1:1 ratio is 4.52 %.

### 7.3 Extracted figures (runs E and F, 2026-12-19)

Run E, the NMOS of (e) with the PMOS of (c), as printed by `signoff sim`. Errors are in %, settling in
us.

| corner | nmirror_gain_err | nmirror_gain_err_range | nmirror_settle | pmirror_gain_err | pmirror_gain_err_range | pmirror_settle |
|---|---|---|---|---|---|---|
| tt | 0.73712 | 3.905 | 0.79861 | 0.22761 | 0.35406 | 0.52263 |
| ss_cold | 0.25925 | 6.0355 | 0.69379 | 0.066217 | 0.24442 | 0.44782 |
| ss_hot | 0.40366 | 9.7511 | 1.0376 | 0.10798 | 8.6513 | 0.67234 |
| ff_cold | 0.96466 | 3.552 | 0.66304 | 0.49955 | 0.54804 | 0.43038 |
| ff_hot | 0.88325 | 82.472 | 0.93713 | 0.40658 | 11.838 | 0.58189 |

The 1 uA errors of run E are within 0.01 % of the study run's figures. Extraction raised the NMOS
settling by about 40 % (0.74 to 1.0376 us at ss_hot). Magic's RC extraction of the (e) cell took about
1 s (file times in run E's folder), against 125 s for (c). The drawn cell of (e) is 201.22 um by
6.08 um (1223 um2).

Run F, the NMOS of (f), printed the three NMOS rows with up to five significant digits. Each of its
15 figures agrees with the signoff run of the SG13G2 unit mirrors (the table at the top of this note)
to within one unit of its last printed digit, so the table is not repeated here.

### 7.4 Choice

We chose (f) for the NMOS. It keeps the 1 uA gain error within the 0.5 % allocation at every corner
on both polarities, with margin to the 1 % row, which is the binding limit. The worst figure is
+0.482 % (PMOS, ff_cold) on the schematic and 0.480089 % in the signoff run of the SG13G2 unit
mirrors. (e), whose 1 uA error ties with the lowest found within 200 um, reached 0.96466 % at
ff_cold in run E, only 0.035 % inside the row. The range error of (f) at tt is also lower, +2.275 %
against +3.920 % for (e) on the schematic and 2.2508 % against 3.905 % after extraction.

The price is the row and the headroom. The row estimate is 297.5 um against 199.1 um for (e). The
headroom budget holds at ss_cold with 103 mV, but at ss_hot it is 34 mV short on the schematic, where
(e) kept 21 mV. Stage 2 carries up to 2.41 uA, so the sizing step (step 3 of the build order in
the architecture, section 6) must take up this shortfall. The settling rows keep a wide margin. The
slowest figure of (f) is 1.66382 us (NMOS, ss_hot) in the signoff run, against 1.19 us on the
schematic.

## 8. What was not met

For the drawn sizes, NMOS (f) and PMOS (c), on the schematic (the study run) and in the signoff run of
the SG13G2 unit mirrors:

- nmirror_gain_err_range at every corner: +2.275 % (tt), +3.657 % (ss_cold), +7.714 % (ss_hot),
  +1.907 % (ff_cold) and +65.801 % (ff_hot) on the schematic, 2.2508, 3.65687, 7.68161, 1.83173 and
  65.4144 % in the signoff run. No size in the scouting grids met it at tt, ss_cold and ff_cold
  together (section 7.1).
- pmirror_gain_err_range at ss_hot (+8.785 %, 8.77653 % in the signoff run) and ff_hot (+13.510 %,
  13.3135 % in the signoff run). Both failures sit at the low end of the range, as in section 6.
- The 0.5 % allocation over the range. Besides the failures above, the PMOS reaches +0.606 % at
  ff_cold on the schematic and 0.547677 % in the signoff run.
- The headroom at ss_hot, 34 mV short on the schematic (VDS_n,min of 0.475 V). The budget itself is
  set at ss_cold, where 103 mV remain.
- The off-current budget at ff, 125 C (9.297 nA against 0.15 nA).
- The row target of about 200 um. The NMOS row estimate is 297.5 um.
- Margins. There is no Monte Carlo. The Pelgrom sigmas (3.87 % NMOS, 3.66 % PMOS) are above those of
  the SKY130 cells (1.89 % and 3.07 %).

## 9. What was run, and what was not

Run:

- The study run, schematic ngspice of (a) to (f), both polarities, five corners, covering the gain at
  13 currents and at 2.41 uA, the step, the headroom sweep, the mid node and the off current.
- The probe run, for the device tables of section 3.
- Scouting grids and probes, for the choice of (c) and for the resize. Their decks are not kept.
- Extracted runs E and F with `signoff sim`, for (e) and (f).
- The signoff run of the SG13G2 unit mirrors on the drawn cells, with DRC, LVS, extraction and the
  kit's KLayout LVS.
- The signoff run of 2026-12-20, with the step benches driven through the complementary unit mirror
  (the opening of this note).

Not run:

- Extraction of (a), (b) and (d).
- Monte Carlo. The sigmas are Pelgrom estimates only.
- The operating-point hand calculation of the SKY130 unit-mirror study, section 5, on SG13G2.
- Settling for steps to and from 1 uA. The study's own step decks keep the ideal source on the DUT
  pin.
- Any topology other than the self-cascode, such as the buffered-gate mirror of the architecture,
  section 2.1, which holds an NMOS input near VGS = 0 saturated.
