# Layout check

Extraction carries neither a gradient nor a guard ring, so LVS passes a mirror whose halves sit side
by side or whose ring has been dropped. The layout check closes that gap (the architecture, section
4.2). It reads the drawn GDS back with klayout.db, rebuilds connectivity from the layout alone, and
compares the drawn segments with the cell's description. It never reads the builder's own record of
where it placed things.

    python -m sutmirrorlib check --kit sky130 --gds build/sky130/gds/unit_nmirror.gds --cell unit_nmirror

`make check` runs it on every built cell of every kit, and `make test` runs `check` after `lvs-kit`.

## How it works

We take every layer through its role in the kit table, never by a layer number. The check cuts the
diffusion at every gate and connects diffusion and gate through contacts to local interconnect,
first metal and second metal (on SG13G2 these roles are Metal1, Metal2 and Metal3). Net names come
from texts: the first-metal label layer and the net-label layer name first metal, and the
second-metal label layer names second metal. On SG13G2 a tap is Activ that no gate crosses. Implant
and well tell n from p.

Every gate over diffusion is one segment, with its gate net, the nets on its two sides, its centre
and its area. A segment is matched to the description's device with the same gate net and the same
pair of drain and source nets, in either order. A segment whose gate and both sides are on the
rail, or all on the supply of its own ring (a pair's dummy rows), is a dummy. Segments are grouped
by gate net and drain net, because a group keyed by drain alone would merge devices whose drains
are summed (the design review table, row R8).

For each group we take the area-weighted centroid of its segments and compare it with every other
group that shares its gate net or its source net. The source rule is what covers a matched pair,
whose gates differ. The worst offset on each axis is reported with the group it comes from.

The check also looks at the following:

- Every row of diffusion with gates has a dummy as its first and last gate along x.
- With more than one active row, a row of dummies lies only below the lowest or above the highest
  active row of its region.
- Every NMOS row lies in the hole of a closed p+ ring outside any well, every PMOS row in the hole
  of a closed n+ ring inside the n well. Closed means that the merged tap is one polygon with a hole
  holding the row.
- A ring carries contacts, reaches first metal, and is on its supply net.

## Limits

| item | limit |
|---|---|
| centroid offset, x and y | 1 % of a unit pitch, added to the placement generator's least offset for the group counts and the drawn number of rows |
| p+ ring (ptap) | net VSS |
| n+ ring (ntap) | net VDD |

Both are kept in one table at the top of `sutmirrorlib/checks/layout.py`. The 1 % is the
architecture's figure (section 4.2). Where the counts allow an exact common centroid the generator's
least offset is zero, and the 1 % only absorbs rounding to the drawing grid. Where they forbid it (two
or more groups with an odd segment count), the least offset comes from
`sutmirrorlib.primitives.placement.least_offset`, which places the odd groups' single segments on the
central slots and never looks at the arrangement the generator returns, so a generator that draws
side by side is still held to the least offset. The gradient study gives the reason for 1 % in
numbers: at 0.1 mV/um, half a segment pitch costs 3.8 % (SKY130) and 5.7 % (SG13G2) of gain at
100 nA, and 1 % of a pitch about a fiftieth of that.

## Unit pitch

The description gives the number of segments of each group, S in total. R is the number of active
rows (rows holding a segment that is not a dummy), and the layout holds cols = ceil(S / R) columns.

- pitch x is the span of the widest active row, from the left edge of its second gate to the right
  edge of its second-last gate, divided by cols.
- pitch y is the mean centre distance between neighbouring active rows. With one active row it is
  the row's diffusion height, and y offsets are then zero by construction.

Note that the span leaves out one rail strip of the cols that it covers, so a measured pitch is a
little short of the segment pitch and offsets in pitches read slightly high. In the test cell of
two single-finger groups drawn AABB, the offset is exactly two segment pitches but reads 2.094
pitches on SKY130 and 2.114 on SG13G2. The tests compare this with a hand calculation from the
kit's contact rules.

## Output

The check prints one table of groups, one of rows and one of rings, and ends with `CHECK PASS cell`
or `CHECK FAIL cell:` followed by every failed item. A centroid miss names the word centroid, a ring
miss ring, a missing end dummy or a misplaced dummy row dummy.

| exit | meaning |
|---|---|
| 0 | every item passed |
| 1 | at least one item failed |
| 2 | the check could not run: missing, empty or garbled GDS, missing cell, unknown kit, bad description, a device net without a text, no gate to check, no row to measure a pitch on, counts the placement generator refuses, or a crash |

A device net without a text stops the check, because an unnamed net cannot be matched to the
description.

## Test cases

The cases are drawn at test time by `tests/cases/layout_check/draw.py` from `cases.toml` beside it,
with the library's own row and ring primitives, a first-metal riser and a text on every net. The
cases near the limit use four segments of long units (L = 20 um) with one dummy gate of a chosen
length after the first segment, which moves the other three and leaves A half that shift from B.
Two older cases near half a pitch stay in as failing cases.

| case | rows | SKY130 | SG13G2 |
|---|---|---|---|
| past_limit | A, spacer, B, B, A | 0.0110 (fails) | 0.0110 (fails) |
| inside_limit | A, spacer, B, B, A | 0.0090 (passes) | 0.0090 (passes) |
| past_half | A at 0, 1, 5, 7 and B at 2, 3, 4, 6 | 0.511 (fails) | 0.514 (fails) |
| inside_half | A at 0, 1, 3, 7, 8 and B at 2, 4, 5, 6 | 0.459 (fails) | 0.461 (fails) |

The last two columns are offsets in unit pitches. The spacer is 0.615 um and 0.45 um on SKY130, and
0.52 um and 0.355 um on SG13G2. The figures are the check's own readings, which
tests/test_layout_check.py holds to their hand calculations from the kit's contact rules (that test
passed in the CI runs of 73aa810 and 91c9c86 on 2026-12-20).

## Library cells

`make check` passes on the six built cells (unit_nmirror, unit_pmirror and pair_nmos on both kits),
each in one row with every group's centroid at the array's centre (offset 0.000) and its end
dummies and ring in place. The same cells drawn in two to four rows, with a dummy row above and
below, pass as well (tests/test_array.py, and the note "Primitives and the unit mirrors rebuilt from
them").

## What it does not see

- Opens and shorts that the texts hide. Two pieces that carry the same text count as one net, which
  LVS judges instead.
- Device size, finger count and gate length. These are left to LVS.
- Devices drawn at any angle other than with the gates across x. Rows and end dummies are read along
  x.
- Spacing rules, well ties beyond the ring, and anything below the drawn layers. DRC covers these.
