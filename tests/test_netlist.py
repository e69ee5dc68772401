from conftest import CASES
from sutmirrorlib import describe, netlist


# expected m: 2 x nf x 2 segments, so 4 for the bottom devices and 20 for the top
def test_unit_nmirror_netlist():
    want = (CASES / "unit_nmirror.sky130.spice").read_text()
    got = netlist.subckt(describe.load_cell("unit_nmirror", "sky130"))
    assert got == want


def test_pmirror_uses_pfet_and_vdd_rail():
    text = netlist.subckt(describe.load_cell("unit_pmirror", "sky130"))
    devs = [l for l in text.splitlines() if l.startswith("X")]
    assert len(devs) == 4
    assert all("sky130_fd_pr__pfet_01v8" in l for l in devs)
    assert all(l.split()[4] == "VDD" for l in devs), "bulk of every PMOS on VDD"
    assert ".subckt unit_pmirror in out VDD VSS" in text
