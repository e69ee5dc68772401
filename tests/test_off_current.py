import re

import pytest

from conftest import ROOT, run_ngspice
from sutmirrorlib import describe, netlist

RESULTS = ROOT / "study" / "sg13g2_unit_mirror" / "results.txt"


# Ioff of candidate (f) at ff_hot, from the R1 table of the study's results
def study_figure(text):
    if "Ioff_n_nA" not in text:
        raise ValueError("the study's results hold no R1 table")
    rows = []
    for line in text.split("Ioff_n_nA", 1)[1].splitlines()[1:]:
        if not line.strip() or line.startswith("#"):
            break
        if re.match(r"ff_hot\s+f\s", line):
            rows.append(line)
    if len(rows) != 1:
        raise ValueError(f"expected one R1 row of candidate (f) at ff_hot, found {len(rows)}")
    return float(rows[0].split()[-1])


def run_deck(tmp_path):
    cells = netlist.subckt(describe.load_cell("unit_nmirror", "sg13g2"))
    out = run_ngspice(tmp_path, "sg13g2_unit_off_ff_hot.sp", cells, "ihp-sg13g2")
    m = re.search(r"^ioff_na = (\S+)$", out, re.M)
    if not m:
        pytest.fail("ngspice printed no ioff_na")
    return float(m.group(1))


def test_study_figure_reading():
    head = "corner   cand   VGS_n@10nA n err@10nA% VSG_p@10nA p err@10nA% Ioff_n_nA\n"
    assert study_figure(head + "ff_hot   f 300 um row   0.0412  65.801  0.1143  13.510  9.297\n") == 9.297
    with pytest.raises(ValueError, match="no R1 table"):
        study_figure("ff_hot   f 300 um row   0.0412  65.801  0.1143  13.510  9.297\n")
    with pytest.raises(ValueError, match="found 0"):
        study_figure(head + "ff_cold   f 300 um row   0.0412  65.801  0.1143  13.510  9.297\n")


# The study's deck builds the unit from its own cells file, this one from the library's netlist.
def test_study_off_current_against_library_netlist(tmp_path):
    study = study_figure(RESULTS.read_text())
    library = run_deck(tmp_path)
    print(f"study {study:.3f} nA, library netlist {library:.3f} nA")
    assert library == pytest.approx(study, rel=0.02)
