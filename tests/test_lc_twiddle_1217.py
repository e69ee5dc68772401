import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

FOLDER = ROOT / "study" / "low_current_125c" / "twiddle_1217"
sys.path.insert(0, str(FOLDER))
import sky130  # noqa: E402
import twiddle  # noqa: E402

CELLS = ROOT / "study" / "low_current_125c" / "regulated_input" / "cells.spice"
EXPECTED = {"MI": 17, "MCI": 17, **{f"{g}{b}": 12 for g in ("MO", "MCO") for b in range(1, 5)}}


# DEVICE COUNTS

def test_sg13g2_counts():
    _, _, parts = twiddle.unit_parts(str(CELLS))
    lines = twiddle.twiddle_cell(parts)
    assert twiddle.count_units(lines) == EXPECTED
    assert lines[0].split()[2:] == twiddle.TWIDDLE_PORTS


def test_sg13g2_counts_with_the_whole_unit_mirror_as_unit():
    _, _, parts = twiddle.unit_parts(str(CELLS))
    counts = twiddle.count_units(twiddle.twiddle_cell(parts, unit="mirror"))
    assert counts["MI"] == 17 * 4 and counts["MCI"] == 17
    assert all(counts[f"MO{b}"] == 12 * 4 and counts[f"MCO{b}"] == 12 for b in range(1, 5))


def test_sky130_counts_and_junctions():
    lines = sky130.twiddle_cell()
    assert twiddle.count_units(lines) == EXPECTED
    # an inner 6 um finger has the drawn unit_pmirror's junctions
    assert sky130.junction(6.0, 3.0) == "ad=0.84 as=0.84 pd=6.28 ps=6.28"
    assert all(" ad=" in line and " ps=" in line for line in lines if line.startswith("XM"))


def test_loop_variant_cuts_the_sense_gate():
    _, _, parts = twiddle.unit_parts(str(CELLS))
    lines = twiddle.twiddle_cell(parts, "cut", loop=True)
    signal = [line for line in lines if line.startswith(("XMI", "XMCI"))]
    sense = [line for line in lines if line.startswith("XMA1 ")]
    assert signal and all(" lb " in line and " xi " not in line for line in signal)
    assert sense == [line for line in sense if line.split()[2] == "lf"] and len(sense) == 1


def test_compensation_area_scales():
    _, _, parts = twiddle.unit_parts(str(CELLS))
    line = next(l for l in twiddle.twiddle_cell(parts, cap_scale=4.0) if l.startswith("XCC "))
    assert "w=64.000u" in line and "l=64.000u" in line


# BAD CELLS FILES

def test_missing_cells_file_fails(tmp_path):
    with pytest.raises(twiddle.HarnessError, match="no cells file"):
        twiddle.unit_parts(str(tmp_path / "nothing.spice"))


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace(".ends lc_pmirror", "", 1), "opens inside"),
    (lambda t: t.replace("XMO", "XQO"), "no XMO"),
    (lambda t: t.replace(".subckt lc_pmirror in out", ".subckt lc_pmirror in", 1), "has ports"),
    (lambda t: t.replace("XMI1 xi g VDD VDD sg13_lv_pmos w=1.5u", "XMI1 xi g VDD VDD sg13_lv_pmos w=2u", 1),
     "differ in size"),
    (lambda t: t.replace("sg13_lv_pmos w=1.5u l=4u", "nokit_pmos w=1.5u l=4u", 1), "neither a kit device"),
])
def test_garbled_cells_file_fails(tmp_path, edit, message):
    text = CELLS.read_text()
    bad = edit(text)
    assert bad != text
    path = tmp_path / "cells.spice"
    path.write_text(bad)
    with pytest.raises(twiddle.HarnessError, match=message):
        _, _, parts = twiddle.unit_parts(str(path))
        twiddle.twiddle_cell(parts)


# RATIO AGAINST 12/17
# At tt and 1 uA the regulated input holds every drain, so each branch carries 12/17 of the input
# within a fraction of a percent. A wrong unit count or a lost branch moves it by 8 % or more.

def test_sg13g2_op_ratio_at_1u(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the comparison cannot run")
    root = twiddle.lc.pdk_root()
    twiddle.build(str(tmp_path), str(CELLS), 1.0)
    name, lib, temp, vdd = twiddle.lc.CORNERS[0]
    twiddle.lc.write_deck(str(tmp_path), "op.sp", twiddle.op_deck(name, lib, temp, vdd, 0.1, "1u"), root)
    r = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                       env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert r.returncode == 0, r.stdout[-1500:]
    data, _ = twiddle.lc.vectors(str(tmp_path / f"{name}_op.txt"), "op.sp")
    i_in = data["i(vwi)"][0]
    assert i_in == pytest.approx(1e-6, rel=0.01)
    ratios = np.array([data[f"i(vwo{b})"][0] / i_in for b in range(1, 5)])
    print(f"\ntt, 1 uA: branch ratios {ratios}, against {12 / 17:.5f}")
    assert np.all(np.abs(ratios / (12 / 17) - 1) < 0.005)


# WORST PICK

def test_worst_weight_picks_signed_largest_in_either_order():
    ctl = np.arange(13.0)
    base = {"i(vwi)": 1e-8 * 10 ** (ctl / 6)}
    for first, second in ((0.02, -0.03), (-0.03, 0.02)):
        dc = dict(base)
        for b in range(1, 5):
            dc[f"i(vwo{b})"] = base["i(vwi)"] * twiddle.TARGET
        dc["i(vwo2)"] = dc["i(vwo2)"] * np.where(ctl == 3, 1 + first, 1.0)
        dc["i(vwo4)"] = dc["i(vwo4)"] * np.where(ctl == 9, 1 + second, 1.0)
        value, branch, at = twiddle.worst_weight(twiddle.weights(dc), base["i(vwi)"])
        assert value == pytest.approx(-300 * 0.01) and branch == (4 if first > 0 else 2)
        assert at == pytest.approx(1e-8 * 10 ** ((9 if first > 0 else 3) / 6) * 1e9)


# SPLIT MONTE CARLO

def split_run(folder, log_text, drop_log=None):
    for s in range(twiddle.lc.SAMPLES):
        (folder / f"tt_{s}_mc.txt").write_text(" i(vm0i) i(vm0o1)\n 1e-7 7.06e-8\n")
        if s != drop_log:
            (folder / f"mcs_tt_{s}.log").write_text(log_text)


def test_split_monte_carlo_is_collected(tmp_path):
    split_run(tmp_path, "Note: Simulation executed from .control section\n")
    kinds, fallback = twiddle.available(str(tmp_path), "tt")
    assert kinds == {"mc"} and not fallback
    assert twiddle.measure(str(tmp_path), "tt", kinds)["mc_mean"] == pytest.approx(0.706)


def test_split_monte_carlo_fallback_or_missing_log(tmp_path):
    (tmp_path / "a").mkdir()
    split_run(tmp_path / "a", "Transient op started\n")
    assert twiddle.available(str(tmp_path / "a"), "tt") == (set(), True)
    (tmp_path / "b").mkdir()
    split_run(tmp_path / "b", "fine\n", drop_log=7)
    with pytest.raises(twiddle.HarnessError, match="no log mcs_tt_7.log"):
        twiddle.available(str(tmp_path / "b"), "tt")
