# Shifted diode (candidate 3)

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

## Ports

| port | direction | notes |
|---|---|---|
| in | signal input | into lc_nmirror, out of lc_pmirror |
| out | signal output | |
| ibias | bias input, 0.1 uA | sunk into an NMOS diode in both cells |
| VDD, VSS | supply | |
| lf, lb | loop break (lc_nmirror_shift, lc_pmirror_shift) | lf is the gate of MI, lb the node g |

## Devices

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

## Loop and compensation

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

## Results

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

## Cost

| cell | gate area (um2) | MOS count | MIM (um2) | ibias (uA) | own draw beyond the signal at 1 uA (uA) |
|---|---|---|---|---|---|
| lc_nmirror | 135.8 | 33 | 333 | 0.1 | 0.28 to 0.40 |
| lc_pmirror | 43.0 | 31 | 333 | 0.1 | 0.51 to 0.85 |

## Iterations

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

## Verdict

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
