from collections import Counter

import pytest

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
