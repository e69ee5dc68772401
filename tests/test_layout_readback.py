from collections import Counter

import klayout.db as kdb
import pytest

from sutmirrorlib import describe
from sutmirrorlib.blocks import mirror


def gates_of(layout, cell, kit):
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[kit.ROLES["gate"]])))
    diff = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[kit.ROLES["active"]])))
    return (poly & diff).merged()


KITS = ("sky130", "sg13g2")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", describe.cell_names())
def test_gates_match_description(name, kit, tmp_path):
    desc = describe.load_cell(name, kit)
    layout, cell, _ = mirror.build(desc)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    back = kdb.Layout()
    back.read(str(path))
    top = back.top_cell()
    assert top.name == name
    gates = gates_of(back, top, desc.kit)
    dbu = back.dbu
    found = Counter()
    area = 0.0
    for p in gates.each():
        b = p.bbox()
        assert p.is_box(), "a gate is a rectangle"
        w, l = round(b.height() * dbu, 3), round(b.width() * dbu, 3)
        found[(w, l)] += 1
        area += w * l
    want = Counter()
    for dev in desc.devices.values():
        want[(dev.w, dev.l)] += dev.m
    first = desc.devices[next(iter(desc.groups.values())).chain[0]]
    want[(first.w, first.l)] += 2      # one dummy at each end of the one row
    assert found == want
    want_area = sum(w * l * n for (w, l), n in want.items())
    assert area == pytest.approx(want_area, rel=1e-9)


@pytest.mark.parametrize("kit", KITS)
def test_segments_per_device(kit):
    for name in describe.cell_names():
        desc = describe.load_cell(name, kit)
        _, _, arr = mirror.build(desc)
        seen = {dn: 0 for dn in desc.devices}
        for plan, row in zip(arr.plans, arr.arrangement.grid if len(arr.plans) == 1 else [None] + arr.arrangement.grid + [None]):
            strips, gates = plan.strips, plan.gates
            assert gates[0][0] == "DUMMY" and gates[-1][0] == "DUMMY"
            if plan.dummy_row:
                assert {g[0] for g in gates} == {"DUMMY"}
                continue
            pos = 1
            for group in row:
                chain = desc.groups[group].chain
                half = [dn for dn in chain for _ in range(desc.devices[dn].nf)]
                seg = gates[pos:pos + 2 * len(half)]
                assert [g[0] for g in seg] == half + half[::-1]
                assert strips[pos] == desc.rail and strips[pos + len(seg)] == desc.rail
                for dn in chain:
                    seen[dn] += 1
                pos += len(seg)
            assert pos == len(gates) - 1
        for dn, n in seen.items():
            assert n >= 2, f"{name}.{dn} sits in {n} segment(s)"
            assert desc.devices[dn].m == 2 * desc.devices[dn].nf * n


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", describe.cell_names())
def test_every_drawn_layer_is_in_the_kit_table(name, kit):
    desc = describe.load_cell(name, kit)
    layout, cell, _ = mirror.build(desc)
    known = set(desc.kit.LAYERS.values())
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if cell.begin_shapes_rec(li).at_end():
            continue
        assert (info.layer, info.datatype) in known, f"{name} draws {info.layer}/{info.datatype}"


def test_draw_mos_terminals():
    from sutmirrorlib.kits import sky130
    from sutmirrorlib.mos import draw_mos
    for fingers in (1, 2, 3):
        layout, cell, row = draw_mos(sky130, "nmos", 1.0, 0.5, fingers)
        assert [s.net for s in row.strips] == ["S" if i % 2 == 0 else "D" for i in range(fingers + 1)]
        assert len(row.gates) == fingers and all(g.x2 - g.x1 == 500 for g in row.gates)
        gates = gates_of(layout, cell, sky130)
        assert gates.count() == fingers
        assert gates.area() == fingers * 1000 * 500
        assert row.bar is not None and row.bar_local is not None


# every port is a label on first or second routing metal, over a pin shape of the same metal
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", describe.cell_names())
def test_port_labels_on_pins(name, kit):
    desc = describe.load_cell(name, kit)
    layout, cell, _ = mirror.build(desc)
    roles = desc.kit.ROLES
    found = {}
    for metal in ("m1", "m2"):
        label = layout.layer(*desc.kit.LAYERS[roles[f"{metal}_label"]])
        pins = kdb.Region(cell.begin_shapes_rec(layout.layer(*desc.kit.LAYERS[roles[f"{metal}_pin"]])))
        drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(*desc.kit.LAYERS[roles[metal]])))
        assert (pins - drawn).is_empty(), f"{metal} pin shape off its metal"
        for shape in cell.shapes(label).each():
            if shape.text.string not in desc.ports:
                continue        # an inner net's name, on SKY130's first-metal label layer
            point = shape.text.trans.disp
            assert pins.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() == 1
            found[shape.text.string] = metal
    assert sorted(found) == sorted(desc.ports)


# every inner net carries its name on the net-label layer, over first metal, and no port does
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", describe.cell_names())
def test_inner_net_labels(name, kit):
    desc = describe.load_cell(name, kit)
    layout, cell, _ = mirror.build(desc)
    roles = desc.kit.ROLES
    label = layout.layer(*desc.kit.LAYERS[roles["net_label"]])
    metal = kdb.Region(cell.begin_shapes_rec(layout.layer(*desc.kit.LAYERS[roles["m1"]])))
    inner = {}
    for shape in cell.shapes(label).each():
        point = shape.text.trans.disp
        if shape.text.string in desc.ports:
            continue
        assert metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() == 1
        inner[shape.text.string] = inner.get(shape.text.string, 0) + 1
    want = sorted(n for n in desc.nets() if n not in desc.ports)
    assert sorted(inner) == want and all(count == 1 for count in inner.values())


def test_draw_mos_sg13g2_and_minimum():
    from sutmirrorlib.kits import sg13g2
    from sutmirrorlib.mos import draw_mos
    layout, cell, row = draw_mos(sg13g2, "pmos", 2.0, 0.5, 3)
    assert gates_of(layout, cell, sg13g2).count() == 3
    assert row.bar is not None and row.bar_local is not None
    with pytest.raises(ValueError, match="under the kit's minimum"):
        draw_mos(sg13g2, "nmos", 0.295, 0.5, 1)
