from collections import Counter

import klayout.db as kdb
import pytest

from conftest import CASES
from sutmirrorlib import describe, netlist
from sutmirrorlib.blocks import mirror as blocks
from sutmirrorlib.checks import layout as layout_check
from sutmirrorlib.primitives import array, mirror, pair

KITS = ("sky130", "sg13g2")
CELLS = ("unit_nmirror", "unit_pmirror", "pair_nmos")


def drawn(kit, name, rows):
    desc = describe.load_cell(name, kit)
    desc.rows = rows
    layout, cell, arr = blocks.build(desc)
    return desc, layout, cell, arr


# EVERY ROW COUNT
# The layout check reads each drawing back: a gate bar left unconnected would leave its gate net
# without a name and stop the check, and uneven rows would move the centroids in y.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("rows", [1, 2, 3, 4])
def test_rows_pass_the_layout_check(kit, name, rows, tmp_path):
    desc, layout, _, arr = drawn(kit, name, rows)
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    code, text = layout_check.run(kit, gds, name)
    assert code == 0, text
    assert len(arr.plans) == (1 if rows == 1 else rows + 2)


# The twiddle's unit ratio with four branches: 65 segments, one odd group, in one, three and five
# rows (three rows leave a dummy slot and 0.029 of a pitch that the counts cannot avoid).
MN = CASES / "descriptions" / "mirror_17_12x4.toml"


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("rows, offset", [(1, 0.0), (3, 0.5 / 17), (5, 0.0)])
def test_m_to_n_mirror_rows(kit, rows, offset, tmp_path):
    desc = describe.load(MN, kit)
    desc.rows = rows
    layout, _, arr = blocks.build(desc)
    assert arr.arrangement.offset[0] == pytest.approx(offset, abs=1e-12)
    gds = tmp_path / "mn.gds"
    layout.write(str(gds))
    code, text = layout_check.run(kit, gds, desc.cell, str(MN))
    assert code == 0, text
    counts = Counter(f.device for f in arr.fingers if not f.dummy)
    assert counts == {"MI": 34, "M1": 24, "M2": 24, "M3": 24, "M4": 24}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("rows", [1, 2, 3])
def test_record_holds_every_finger(kit, name, rows):
    desc, _, _, arr = drawn(kit, name, rows)
    counts = Counter(f.device for f in arr.fingers if not f.dummy)
    assert counts == {dev.name: dev.m for dev in desc.devices.values()}
    for f in arr.fingers:
        if f.dummy:
            assert f.gate == f.drain == f.source
        else:
            dev = desc.devices[f.device]
            assert (f.gate, f.drain, f.source) == (dev.g, dev.d, dev.s)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", ["unit_nmirror", "pair_nmos"])
def test_active_rows_evenly_spaced(kit, name):
    _, _, _, arr = drawn(kit, name, 4)
    centres = sorted({f.y for f in arr.fingers if not arr.plans[f.row].dummy_row})
    steps = {round(b - a, 6) for a, b in zip(centres, centres[1:])}
    assert len(centres) == 4 and len(steps) == 1


# Every row above the first has a tap line under it, so that all diffusion lies within the kits'
# latch-up reach of a tap (15 um on SKY130, LU.2 and LU.3; 20 um on SG13G2, LU.a).
@pytest.mark.parametrize("kit, reach", [("sky130", 15.0), ("sg13g2", 20.0)])
def test_tap_lines_within_reach(kit, reach):
    desc = describe.load(MN, kit)
    desc.rows = 5
    layout, cell, arr = blocks.build(desc)
    table = desc.kit
    taps = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*table.LAYERS[table.ROLES["tap"]])))
    if table.ROLES["tap"] == table.ROLES["active"]:
        taps = taps.not_interacting(kdb.Region(cell.begin_shapes_rec(
            layout.find_layer(*table.LAYERS[table.ROLES["gate"]]))))
    assert taps.merged().count() == 1          # the ring and its tap lines are one piece
    covered = taps.sized(int(reach / layout.dbu))
    for row in arr.rows:
        assert (kdb.Region(kdb.Box(row.x1, row.y1, row.x2, row.y2)) - covered).is_empty()
    # a single row of the same cell has no tap line and does not need one
    desc.rows = 1
    assert len(blocks.build(desc)[2].rows) == 1


# The unit mirrors are smaller in one row on both kits (the note on the primitives).
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", CELLS)
def test_smallest_is_least_area(kit, name):
    areas = {}
    for rows in (1, 2, 3, 4):
        _, layout, cell, _ = drawn(kit, name, rows)
        areas[rows] = cell.bbox().area()
    _, layout, cell, arr = drawn(kit, name, "smallest")
    assert cell.bbox().area() == min(areas.values())
    assert arr.arrangement.rows == min(areas, key=lambda r: (areas[r], r))


# PAIR
def test_pair_netlist_carries_its_tied_dummies():
    desc = describe.load_cell("pair_nmos", "sky130")
    lines = netlist.subckt(desc).splitlines()
    dummies = [line for line in lines if line.startswith("XDUMMY")]
    assert dummies == ["XDUMMY0 tail tail tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2"]
    desc.rows = 2
    lines = netlist.subckt(desc).splitlines()
    # two end dummies a row on the common source; the dummy rows sit on VSS and are left out
    assert [line.split()[-1] for line in lines if line.startswith("XDUMMY")] == ["m=4"]


def test_mirror_netlist_has_no_dummy():
    text = netlist.subckt(describe.load_cell("unit_nmirror", "sky130"))
    assert "DUMMY" not in text


def _pair(**change):
    desc = describe.load_cell("pair_nmos", "sky130")
    for key, value in change.items():
        obj, attr = key.split("__")
        setattr(desc.devices[obj] if obj in desc.devices else desc, attr, value)
    return desc


@pytest.mark.parametrize("change, words", [
    ({"MN__g": "inp"}, "gates are one net"),
    ({"MN__l": 2.0}, "one size"),
    ({"MN__w": 4.0}, "one size"),
])
def test_pair_refuses(change, words):
    with pytest.raises(array.ArrayError, match=words):
        pair.draw(_pair(**change))


def test_pair_refuses_a_third_group():
    desc = describe.load_cell("pair_nmos", "sky130")
    extra = describe.Group(name="C", chain=["MN"], units=1, segments=2)
    desc.groups["C"] = extra
    with pytest.raises(array.ArrayError, match="two groups"):
        pair.draw(desc)


def test_pair_refuses_a_source_on_the_ring_supply():
    desc = describe.load_cell("pair_nmos", "sky130")
    desc.rail = "VSS"
    with pytest.raises(array.ArrayError, match="not the ring's supply"):
        pair.draw(desc)


def test_mirror_refuses_two_gate_nets():
    with pytest.raises(array.ArrayError, match="share one gate net"):
        mirror.draw(describe.load_cell("pair_nmos", "sky130"))


def test_unknown_primitive_fails():
    text = (describe.CELL_DIR / "pair_nmos.toml").read_text().replace('primitive = "pair"', 'primitive = "quad"')
    with pytest.raises(describe.DescriptionError, match="primitive 'quad'"):
        describe.parse(text, "sky130")


# A bar clears the end caps of the gates it spans but does not join by the kit's poly spacing.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("source, rows, spans", [("mn", 3, True), ("pair_nmos", 1, True), ("pair_nmos", 2, False)])
def test_bar_clears_gates_it_does_not_join(kit, source, rows, spans):
    desc = describe.load(MN, kit) if source == "mn" else describe.load_cell(source, kit)
    desc.rows = rows
    _, _, arr = blocks.build(desc)
    table = desc.kit
    space = round(table.RULES["poly_space"][0] * 1000)
    endcap = round(table.RULES["poly_endcap"][0] * 1000)
    spanned = 0
    for row in arr.rows:
        if row.bar is None:
            continue
        for g in row.gates:
            if g.contact != "bar" and g.x1 < row.bar.right and row.bar.left < g.x2:
                spanned += 1
                assert row.bar.bottom - (row.y2 + endcap) >= space
    assert (spanned > 0) == spans        # in AB over BA no bar spans the other input
