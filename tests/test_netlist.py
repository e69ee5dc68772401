import re

import pytest

from conftest import CASES
from sutmirrorlib import describe, netlist

MODELS = {"sky130": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", ""),
          "sg13g2": ("sg13_lv_nmos", "sg13_lv_pmos", "u")}


# expected m: 2 x nf x 2 segments, so 4 for the bottom devices and 4 nf for the top
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_unit_nmirror_netlist(kit):
    want = (CASES / f"unit_nmirror.{kit}.spice").read_text()
    got = netlist.subckt(describe.load_cell("unit_nmirror", kit))
    assert got == want


# one description, both kits: the same devices and nets, each kit's own device names and units
@pytest.mark.parametrize("cell,kind", [("unit_nmirror", 0), ("unit_pmirror", 1)])
def test_one_description_both_kits(cell, kind):
    seen = {}
    for kit, names in MODELS.items():
        text = netlist.subckt(describe.load_cell(cell, kit))
        devs = [line.split() for line in text.splitlines() if line.startswith("X")]
        assert len(devs) == 4
        assert all(d[5] == names[kind] for d in devs), text
        other = names[1 - kind]
        assert other not in text
        for d in devs:
            assert re.fullmatch(rf"w=[0-9.]+{names[2]}", d[6]) and re.fullmatch(rf"l=[0-9.]+{names[2]}", d[7])
        seen[kit] = [(d[0], d[1:5]) for d in devs]
    assert seen["sky130"] == seen["sg13g2"]


def test_pmirror_uses_pfet_and_vdd_rail():
    text = netlist.subckt(describe.load_cell("unit_pmirror", "sky130"))
    devs = [l for l in text.splitlines() if l.startswith("X")]
    assert len(devs) == 4
    assert all("sky130_fd_pr__pfet_01v8" in l for l in devs)
    assert all(l.split()[4] == "VDD" for l in devs), "bulk of every PMOS on VDD"
    assert ".subckt unit_pmirror in out VDD VSS" in text
