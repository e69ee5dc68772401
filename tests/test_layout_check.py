import importlib.util
import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT
from sutmirrorlib import cli, describe, kits
from sutmirrorlib.blocks import mirror
from sutmirrorlib.checks import layout as layout_check

KITS = ("sky130", "sg13g2")
HERE = CASES / "layout_check"
_spec = importlib.util.spec_from_file_location("layout_check_cases", HERE / "draw.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def drawn(kit, case, tmp_path):
    return cases.draw(kit, case, tmp_path)


def run_cli(capsys, *args):
    code = cli.main(["check", *args])
    out = capsys.readouterr()
    return code, out.out + out.err


def check_case(kit, case, tmp_path, capsys):
    gds, desc, cell = drawn(kit, case, tmp_path)
    code, text = run_cli(capsys, "--kit", kit, "--gds", str(gds), "--cell", cell, "--description", str(desc))
    return code, text.strip().splitlines()[-1]


def result_of(kit, case, tmp_path):
    gds, desc, cell = drawn(kit, case, tmp_path)
    return layout_check.check(kit, gds, cell, desc)


def group(result, name):
    return next(g for g in result.groups if g.name == name)


# HAND CALCULATION
# A single-device segment is rail | gate | drain | gate | rail, and neighbouring segments share
# their rail strip, so segments repeat every 2 L + 2 s with s the width of an inner strip. The
# measured span runs from the first active gate to the last and holds one rail strip less.
def segment_pitch(kit_name):
    kit = kits.get(kit_name)
    s = kit.RULES["cont_size"][0] + 2 * kit.RULES["cont_space_gate"][0]
    return 2 * 0.5 + 2 * s, s


def unit_pitch(kit_name, cols):
    p, s = segment_pitch(kit_name)
    return (cols * p - s) / cols


# PASSING CASES
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("case,cell", [("abba", "pair"), ("inside_limit", "pair_long"), ("crossed", "pair"),
                                       ("pmos_abba", "ppair"), ("dummy_rows_on_supply", "pair")])
def test_passes(kit, case, cell, tmp_path, capsys):
    code, last = check_case(kit, case, tmp_path, capsys)
    assert code == 0, last
    assert last == f"CHECK PASS {cell}"


# FAILING CASES
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("case,word", [
    ("aabb", "centroid"),
    ("past_limit", "centroid"),
    ("past_half", "centroid"),
    ("inside_half", "centroid"),
    ("worst_last", "centroid"),
    ("worst_first", "centroid"),
    ("stacked", "centroid"),
    ("no_end_dummy", "dummy"),
    ("dummy_rows_on_other_net", "match no device"),
    ("dummy_between", "dummy"),
    ("ring_gap", "ring"),
    ("ring_implant", "ring"),
    ("n_ring", "ring"),
    ("no_ring", "ring"),
    ("ring_net", "ring"),
    ("ring_uncontacted", "ring"),
    ("short", "short"),
])
def test_fails(kit, case, word, tmp_path, capsys):
    code, last = check_case(kit, case, tmp_path, capsys)
    assert code == 1, last
    assert last.startswith("CHECK FAIL ") and word in last


# FIGURES AGAINST THE HAND CALCULATION
@pytest.mark.parametrize("kit", KITS)
def test_abba_offset_is_zero(kit, tmp_path):
    r = result_of(kit, "abba", tmp_path)
    assert r.pitch[0] == pytest.approx(unit_pitch(kit, 4), abs=1e-9)
    assert r.pitch[1] == pytest.approx(0.5, abs=1e-9)        # one row: its diffusion height
    for name in ("MA", "MB"):
        assert group(r, name).worst_x[0] == pytest.approx(0.0, abs=1e-9)
        assert group(r, name).worst_y[0] == pytest.approx(0.0, abs=1e-9)
    assert r.limits == (0.01, 0.01)


@pytest.mark.parametrize("kit", KITS)
def test_aabb_offset_is_two_segments(kit, tmp_path):
    r = result_of(kit, "aabb", tmp_path)
    p, _ = segment_pitch(kit)
    a, b = group(r, "MA"), group(r, "MB")
    assert b.x - a.x == pytest.approx(2 * p, abs=1e-6)
    assert a.worst_x == (pytest.approx(2 * p, abs=1e-6), "MB")
    pitches = a.worst_x[0] / r.pitch[0]
    assert pitches == pytest.approx(2 * p / unit_pitch(kit, 4), rel=1e-9)
    assert 2.0 < pitches < 2.2


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("case,cols,offset", [
    ("past_half", 8, 0.5),      # A at 0, 1, 5, 7 and B at 2, 3, 4, 6
    ("inside_half", 9, 0.45),   # A at 0, 1, 3, 7, 8 and B at 2, 4, 5, 6
])
def test_offset_near_half_a_pitch(kit, case, cols, offset, tmp_path):
    r = result_of(kit, case, tmp_path)
    p, _ = segment_pitch(kit)
    want = offset * p / unit_pitch(kit, cols)
    got = group(r, "MA").worst_x[0] / r.pitch[0]
    assert got == pytest.approx(want, rel=1e-9)
    assert abs(got - 0.5) < 0.05


# A spacer of length x after the first of four segments of L = 20 um moves the other three by
# x + s, so A sits (x + s)/2 from B, and the span grows by x + s.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("case", ["past_limit", "inside_limit"])
def test_offset_near_the_limit(kit, case, tmp_path):
    r = result_of(kit, case, tmp_path)
    spacer = cases.CASES[case]["spacer"][kit]
    kit_table = kits.get(kit)
    s = kit_table.RULES["cont_size"][0] + 2 * kit_table.RULES["cont_space_gate"][0]
    p = 2 * 20.0 + 2 * s
    shift = spacer + s
    pitch = (4 * p - s + shift) / 4
    got = group(r, "MA").worst_x[0] / r.pitch[0]
    assert r.pitch[0] == pytest.approx(pitch, abs=1e-9)
    assert got == pytest.approx(shift / 2 / pitch, rel=1e-9)
    assert (got > 0.01) == (case == "past_limit")
    assert abs(got - 0.01) < 0.002


@pytest.mark.parametrize("kit", KITS)
def test_stacked_offset_is_one_row(kit, tmp_path):
    r = result_of(kit, "stacked", tmp_path)
    a, b = group(r, "MA"), group(r, "MB")
    assert b.y > a.y
    assert a.worst_x[0] == pytest.approx(0.0, abs=1e-9)
    assert a.worst_y[0] == pytest.approx(r.pitch[1], rel=1e-9)
    assert len([row for row in r.rows if row.active]) == 2
    assert r.pitch[0] == pytest.approx(unit_pitch(kit, 2), abs=1e-9)


# The worst partner of MA is MC in one case and MB in the other, whatever the order of the groups.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("case,partner", [("worst_last", "MC"), ("worst_first", "MB")])
def test_worst_offset_in_both_orders(kit, case, partner, tmp_path):
    r = result_of(kit, case, tmp_path)
    p, _ = segment_pitch(kit)
    assert group(r, "MA").worst_x == (pytest.approx(3 * p, abs=1e-6), partner)
    text = layout_check.report(r)
    assert f"centroid MA: x offset {3 * p / r.pitch[0]:.3f} pitches from {partner}" in text


# INPUTS THAT STOP THE CHECK
@pytest.mark.parametrize("fault", ["missing", "empty", "no_shapes", "garbled", "truncated",
                                   "missing_cell", "unlabelled", "nokit"])
def test_cannot_run(fault, tmp_path, capsys):
    case = "unlabelled" if fault == "unlabelled" else "abba"
    gds, desc, cell = drawn("sky130", case, tmp_path)
    kit = "sky130"
    if fault == "missing":
        gds = tmp_path / "absent.gds"
    elif fault == "empty":
        gds.write_bytes(b"")
    elif fault == "no_shapes":
        layout = kdb.Layout()
        layout.create_cell(cell)
        layout.write(str(gds))
    elif fault == "garbled":
        gds.write_bytes(os.urandom(4096))
    elif fault == "truncated":
        gds.write_bytes(gds.read_bytes()[:700])
    elif fault == "missing_cell":
        cell = "nocell"
    elif fault == "nokit":
        kit = "nokit"
    code, text = run_cli(capsys, "--kit", kit, "--gds", str(gds), "--cell", cell, "--description", str(desc))
    assert code == 2, text
    assert "CHECK PASS" not in text and text.startswith("CHECK ERROR")


# a crash inside the check, and counts the generator refuses, stop it with exit 2
@pytest.mark.parametrize("where, error", [
    ("check", RuntimeError("boom")),
    ("least_offset", layout_check.PlacementError("4 rows for 3 segments")),
])
def test_crash_is_exit_2(where, error, tmp_path, monkeypatch):
    gds, desc, cell = drawn("sky130", "abba", tmp_path)

    def fail(*args, **kwargs):
        raise error

    monkeypatch.setattr(layout_check, where, fail)
    code, text = layout_check.run("sky130", gds, cell, desc)
    assert code == 2 and text.startswith("CHECK ERROR") and "CHECK PASS" not in text


def test_module_entry_exit_codes(tmp_path):
    gds, desc, cell = drawn("sky130", "aabb", tmp_path)
    args = [sys.executable, "-m", "sutmirrorlib", "check", "--kit", "sky130", "--cell", cell,
            "--description", str(desc)]
    r = subprocess.run(args + ["--gds", str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "centroid" in r.stdout.splitlines()[-1]
    r = subprocess.run(args + ["--gds", str(tmp_path / "absent.gds")], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2 and "CHECK ERROR" in r.stderr


# LIBRARY CELLS
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", describe.cell_names())
def test_library_cells(kit, name, tmp_path):
    desc = describe.load_cell(name, kit)
    layout, _, _ = mirror.build(desc)
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    code, text = layout_check.run(kit, gds, name)
    assert code == 0, text
