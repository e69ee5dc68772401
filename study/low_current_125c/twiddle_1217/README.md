## The 12:17 at 0.59 nA a unit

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

SKY130 needed three changes against a plain copy of the SG13G2 cell:
- The pair is narrow and long (0.42/8 um) and the load wide and short (8/0.5 um). With a 0.5/4
  pair and a 2/1 load the pair fell into triode at -40 C, because the pfet_01v8 load's VSG nearly
  equals the 1.6 V supply minus the pair's headroom, and the loop latched with xi at VDD (+4.3 %
  at 10 nA, ff_cold).
- The cascodes are 1.5/0.5 um instead of the unit mirror's 6/0.75 um top device. 65 cascode gates
  of 4.5 um2 sit on the input node, and the smaller device raised the loop's phase margin at 10 nA
  only a little (27 to 20 deg moved the other way, see below), so this is kept for headroom only.
- The amplifier's bias stays at 4 x 0.1 uA. A 16 x tail did not improve the phase margin at 10 nA.

### Benches

The benches follow study/low_current_125c/harness. On SG13G2 the driver is the attempt's
lc_nmirror fed by an ideal 10 nA to 1 uA reference, each branch goes into its own lc_nmirror input
whose output is parked at VDD/2, and every ibias pin is fed by a copy of the drawn unit_pmirror_c
from an ideal 0.1 uA reference. On SKY130 no lc_nmirror exists, so the driver and the four loads are
the library's drawn unit_nmirror, and ibias comes from a drawn unit_pmirror copy.

- Weight: w(I)/0.70711 - 1 at 13 currents 10 nA x 10^(k/6), every branch.
- Settling: the harness's steps (10 -> 100 nA, 100 nA -> 1 uA, 900 nA -> 1 uA, 1 uA -> 100 nA)
  into the driver's reference, 1 % of each branch's own step, the slowest branch.
- Monte Carlo: 40 benches in one deck at 100 nA, `.option seed=1`, mos_*_mismatch (SG13G2) or
  tt_mm / ss_mm / ff_mm (SKY130), ratio of branch 1.
- Loop gain of the input amplifier, opened between xi and the sense gate as in the attempt.

RESULTS
