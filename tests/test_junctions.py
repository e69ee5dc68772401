import re

import klayout.db as kdb
import pytest

from sutmirrorlib import cli, describe, netlist
from sutmirrorlib.kits import sky130
from sutmirrorlib.mos import draw_mos, mos_strips

GOOD = (describe.CELL_DIR / "unit_nmirror.toml").read_text()


# DRAWN STRIPS
# Diffusion minus poly, read back from the GDS, left to right. Region perimeters run along the
# gate edges too, which is how the SKY130 models count pd and ps (permod = 1).
def drawn_strips(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*sky130.LAYERS["diff"])))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*sky130.LAYERS["poly"])))
    dbu = layout.dbu
    strips = sorted((diff - poly).each(), key=lambda p: p.bbox().left)
    return [(p.area() * dbu * dbu, p.perimeter() * dbu) for p in strips]


# One finger owns both end strips; a pair shares its middle (drain) strip in halves.
@pytest.mark.parametrize("kind, w, l, fingers", [("nmos", 1.0, 0.75, 1), ("pmos", 6.0, 3.0, 2)])
def test_junctions_against_drawn_strips(kind, w, l, fingers, tmp_path):
    layout, _, _ = draw_mos(sky130, kind, w, l, fingers, name="dut")
    layout.write(str(tmp_path / "dut.gds"))
    strips = drawn_strips(tmp_path / "dut.gds")
    assert len(strips) == fingers + 1

    if fingers == 1:
        hand = {"as": strips[0][0], "ps": strips[0][1], "ad": strips[1][0], "pd": strips[1][1]}
    else:
        hand = {"as": (strips[0][0] + strips[2][0]) / 2, "ps": (strips[0][1] + strips[2][1]) / 2,
                "ad": strips[1][0] / 2, "pd": strips[1][1] / 2}

    dev = describe.Device(name="M1", kind=kind, d="D", g="G", s="S", b="B", size="x",
                          w=w, l=l, m=fingers)
    gates = [("M1", l, "G", "bar")] * fingers
    got = netlist.junctions(sky130, w, [(mos_strips(fingers), gates)], {"M1": dev})["M1"]
    print(f"{kind} {fingers} finger(s): writer {got}, drawn {hand}")
    assert got == pytest.approx(hand, abs=1e-9)


# the values Magic's extraction gives every finger of the drawn cell
def test_unit_cell_lines_carry_junctions():
    text = netlist.subckt(describe.load_cell("unit_pmirror", "sky130"))
    lines = [l for l in text.splitlines() if l.startswith("X")]
    assert len(lines) == 4
    assert all(re.search(r" m=\d+ ad=0.84 as=0.84 pd=6.28 ps=6.28$", l) for l in lines), text


# SIZES AND ROW
def test_garbled_or_missing_size_fails(tmp_path):
    garbled = GOOD.replace("top = { w = 1.0,", 'top = { w = "one",')
    missing = GOOD.replace('size = "top"', 'size = "upper"', 1)
    assert garbled != GOOD and missing != GOOD
    with pytest.raises(describe.DescriptionError, match="needs numbers w and l"):
        describe.parse(garbled, "sky130")
    with pytest.raises(describe.DescriptionError, match="size 'upper' missing"):
        describe.parse(missing, "sky130")
    path = tmp_path / "garbled.toml"
    path.write_text(garbled)
    assert cli.main(["build", "--kit", "sky130", "--out", str(tmp_path / "out"),
                     "--description", str(path)]) == 2
    assert not (tmp_path / "out").exists()


def test_row_disagreeing_with_device_fails():
    dev = describe.Device(name="M1", kind="nmos", d="D", g="G", s="S", b="B", size="x",
                          w=1.0, l=0.5, m=2)
    gates = [("M1", 0.5, "G", "bar")] * 2
    with pytest.raises(ValueError, match="neither its drain nor its source"):
        netlist.junctions(sky130, 1.0, [(["S", "D", "X"], gates)], {"M1": dev})
    with pytest.raises(ValueError, match="the array draws 1 fingers, the description 2"):
        netlist.junctions(sky130, 1.0, [(["S", "D"], gates[:1])], {"M1": dev})
