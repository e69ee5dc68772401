# Primitives and the unit mirrors rebuilt from them

Every cell of the library is now drawn by one chain of primitives. The description names device
groups and their unit counts, never positions. The placement generator turns the counts into a
common-centroid arrangement, the array primitive draws that arrangement as rows of segments with
their dummies, bars, buses and ring, and a cell primitive (the m:n mirror or the matched pair) checks
that the description suits it and labels the ports. blocks/ holds no drawing of its own.

## Placement generator

`sutmirrorlib.primitives.placement.arrange(units, rows)` takes named groups with unit counts (1:1,
1:1:1, 12:17, 17:12:12:12:12 or any m:n) and a row count, and returns a grid of rows from the bottom,
its largest centroid offset in unit pitches and whether it is exact.

- Every group gets k times its units as segments, with k the least integer that gives every group two
  or more (the architecture, section 2.2). 1:1 becomes 2:2, 12:17 stays 12:17.
- The grid has rows x ceil(S / rows) slots for S segments. Slot i of the row-major order and slot
  N - 1 - i are images under a half turn about the grid's centre, so a group placed in such pairs has
  its centroid exactly at the centre, in one row and in two dimensions alike.
- A group with an odd count leaves one single segment. Singles go to the slots nearest the centre
  (the centre slot itself when N is odd), and every assignment of singles to those slots is tried
  (up to eight singles, above that the largest groups take the outer slots). With at most one odd
  group the arrangement is exact.
- Unused slots of a short grid become dummy slots, placed first, so they sit at the corners.
- The groups' pairs are dealt out in proportion, each slot to the group furthest behind its share,
  which interleaves them (12:17 in one row reads BABABABBABABABBBABABABBABABAB).

`least_offset(units, rows)` gives the smallest largest-offset the counts allow in that shape. It is
computed from the singles alone and never looks at the grid that `arrange` returns, so the layout
check can hold a drawing to it even when the generator has been broken (the planted fault
side_by_side).

| counts | rows | arrangement (bottom row first) | offset (pitches) |
|---|---|---|---|
| 1:1 | 1 | ABBA | 0 |
| 1:1 | 2 | AB, BA | 0 |
| 1:1:1 | 1 | ABCCBA | 0 |
| 12:17 | 1 | BABABABBABABABBBABABABBABABAB | 0 |
| 17:12:12:12:12 | 5 | 5 rows of 13 | 0 |
| 12:17 | 3 | 3 rows of 10, one dummy slot | 0.029 (x) |
| 3:3 | 1 | ABABBA | 1/3 (x) |
| 5:3 | 1 | ABAABABA | 4/15 (x) |

tests/test_placement.py holds each of these, the odd counts against a hand calculation, and seven small
cases against an exhaustive search over every arrangement.

## Array

`sutmirrorlib.primitives.array.draw` draws an arrangement. Each slot is one segment of its group's
chain, drawn up from the rail and mirrored back down (rail, bottom, inner node, top, terminal, top,
inner node, bottom, rail), so neighbouring segments share a rail strip.

- Every row has one dummy gate at each end, as long as its neighbour. With more than one row, a row
  of dummies lies below and above the active rows. Dummy slots inside a row are dummy segments.
- Active rows are spaced evenly, each as deep and as tall as the largest with the same number of bus
  tracks, so that a common centroid in the grid stays one in the drawing. An earlier draw spaced the
  rows by their own bus counts, and the unit mirrors in four rows then missed the check by 0.03 to
  0.08 pitches in y.
- The first gate net of a row meets in a poly bar above it, a second one (a pair's other input) in a
  bar below the dummy pads.
- Every row above the first has a tap line under it, of the ring's own kind and joined to its
  sides, so that no diffusion lies beyond the kits' latch-up reach from a tap (15 um on SKY130, rules
  LU.2 and LU.3; 20 um on SG13G2, LU.a). Without them a PMOS 17:12:12:12:12 in five rows failed LU.3
  on SKY130 in 17 places.
- Strips on the ring's supply run down into the ring (first row) or into the tap line under their
  row. Every other strip rises in first metal to its net's bus in second metal above the row. A net
  with buses in several rows, and a gate net whose row holds no strip of that net, gets a
  first-metal strap left of the rows.
- A gate bar that spans gates it does not join (a dummy slot, a pair's other input) is lifted to
  clear their end caps by the poly spacing. Without the lift a dummy slot under the bar failed poly.2
  (SKY130) and Gat.b (SG13G2).
- Dummies sit on the rail. A pair's rail is its common source, and its dummy rows sit on the ring's
  supply.
- Every net carries its name: ports on their pin and label layers, inner nets (such as the
  self-cascode nodes xi and xo) as a text on the kit's net-label layer over first metal (met1.label on
  SKY130, TEXT 63/0 on SG13G2). The kit's KLayout LVS makes every text on a metal's own text layer a
  pin, which is why SG13G2 uses TEXT.
- The placement record lists every finger with its device, group, gate, drain and source nets,
  centre, length, row, column and whether it is a dummy. The gradient study reads positions from it.

The netlist takes its junction values from the same row plans. A dummy whose gate and diffusion sit
on the bulk is left out, as before. A dummy tied to another net (a pair's end dummies on its common
source) is written as a device, because the kit's KLayout LVS keeps it.

## Cell primitives

| primitive | description it takes | refuses |
|---|---|---|
| m:n mirror (`primitives/mirror.py`) | any number of groups, each a chain from the rail, all on one gate net | two gate nets |
| matched pair (`primitives/pair.py`) | two groups of one device each, one size and one unit count, different gates, a common source as the rail | one gate net, unequal sizes, a third group, a common source on the ring's supply |
| ring (`primitives/ring.py`) | a closed p+ tap ring (NMOS, on VSS) or n+ tap ring in the n well (PMOS, on VDD), contacted and strapped in local and first metal | |

A description names its primitive (`primitive = "pair"`, default mirror) and its rows (a count, or
`"smallest"` for the count of one to four that gives the least cell area).

The library's matched pair is pair_nmos, two NMOS of 2/1 um on both kits. It is a drawing sample
of the primitive: the comparator of the second ring will size its own, and no bench measures it yet.

## The unit mirrors rebuilt

Both unit mirrors ask for the smallest cell, and on both kits that is one row. Their drawing is the
one of before: the GDS of the rebuilt cells, shifted to a common origin, equals the earlier one on
every layer (klayout.db, layer by layer XOR against the build of 5af7644), and only the texts of the
inner nets are new. Gate area per device is as sized.

Cell area (um2) by rows. The one-row figures come from the signoff runs below, the others from
`signoff run --only drc,lvs` on a scratch copy of the tree of 2b56096 with the cells built at that
row count (2026-12-20), where every cell passed DRC and LVS on both kits and the layout check.
mirror_17_12x4 is a test case of the m:n primitive (tests/cases/descriptions/), a PMOS mirror in the
twiddle's unit ratio with four branches, listed for the scratch runs only.

| kit | cell | 1 row | 2 rows | 3 rows | 4 rows | 5 rows |
|---|---|---|---|---|---|---|
| SKY130 | unit_nmirror | 1340 | 2159.2 | 2573 | 2093.9 | |
| SKY130 | unit_pmirror | 539.94 | 1156.2 | 1360.3 | 1213.6 | |
| SKY130 | pair_nmos | 149.81 | 342.79 | 385.57 | | |
| SKY130 | mirror_17_12x4 | 2413.9 | | 3006.3 | | 2752.9 |
| SG13G2 | unit_nmirror | 1821.7 | 2572.4 | 3036.7 | 2277.3 | |
| SG13G2 | unit_pmirror | 375.24 | 593.97 | 683.05 | 564.26 | |
| SG13G2 | pair_nmos | 151.51 | 340.76 | 380.74 | | |
| SG13G2 | mirror_17_12x4 | 2277.4 | | 2700.7 | | 2479.8 |

Two rows cost more than they save, because each row keeps its own end dummies (15 um long on the
NMOS mirrors) and bus tracks, and the dummy rows above and below are as long as the active rows.
The same holds for the 65 segments of mirror_17_12x4, whose one row is about 300 um long. The
layout check passes every one of these drawings (tests/test_array.py draws one to four rows of
every cell, and one, three and five rows of mirror_17_12x4, and runs it).

Sign-off figures after extraction, worst over the five corners, with the corner:

| kit | row | before | after |
|---|---|---|---|
| SKY130 | nmirror_gain_err | -0.536691 % (ss_cold) | -0.536691 % (ss_cold) |
| SKY130 | pmirror_gain_err | -0.259749 % (ss_cold) | -0.259749 % (ss_cold) |
| SKY130 | nmirror_settle | 3.57584 us (ss_hot) | 3.57584 us (ss_hot) |
| SKY130 | pmirror_settle | 3.51147 us (ss_hot) | 3.51147 us (ss_hot) |
| SKY130 | nmirror_gain_err_range | -0.536691 % (ss_cold) | -0.536691 % (ss_cold) |
| SKY130 | pmirror_gain_err_range | +0.345406 % (ff_hot) | +0.345402 % (ff_hot) |
| SG13G2 | nmirror_gain_err | +0.455573 % (ff_cold) | +0.455573 % (ff_cold) |
| SG13G2 | pmirror_gain_err | +0.480088 % (ff_cold) | +0.480088 % (ff_cold) |
| SG13G2 | nmirror_settle | 1.85425 us (ss_hot) | 1.85425 us (ss_hot) |
| SG13G2 | pmirror_settle | 1.8417 us (ss_hot) | 1.84171 us (ss_hot) |
| SG13G2 | nmirror_gain_err_range | +65.4143 % (ff_hot), unmet | +65.4144 % (ff_hot), unmet |
| SG13G2 | pmirror_gain_err_range | +13.3135 % (ff_hot), unmet | +13.3136 % (ff_hot), unmet |

The two SG13G2 range rows stay unmet, as the note "Low-current end at 125 C" records. The last digits
move because the extracted netlists now carry the inner nets' names.

## Runs

- **Before:** `signoff run signoff/butterfly_KIT.toml -v` on both kits, in a clone at 5af7644, after
  `make build`, 2026-12-20. Both end SIGNOFF OPEN.
- **After:** the same on the working tree of 28d4faf (three cells, the two planted faults), 2026-12-20.
  DRC, LVS and extraction pass on all three cells of both kits, and both faults are caught (the
  layout check prints `CHECK FAIL unit_nmirror: centroid` and `CHECK FAIL unit_nmirror: ring`). Both
  end SIGNOFF OPEN. `make lvs-kit` matches all three SG13G2 cells, and `make check` passes all six
  cells.

Not run: extraction and benches of the drawings in more than one row, and any bench of pair_nmos
or mirror_17_12x4.
