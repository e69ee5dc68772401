import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

BENCHES = ROOT / "benches"


# Assembled as signoff assembles a deck: title line, .param vdd, the cells, then the body.
def run_bench(tmp_path, bench, cells, params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the bench test cannot run")
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    head = [lines[0], ".param vdd=1.8"] + [f".param {k}={v}" for k, v in params.items()]
    head.append(".include cells.spice")
    (tmp_path / "cells.spice").write_text((CASES / "standins" / cells).read_text())
    (tmp_path / "run.sp").write_text("\n".join(head + lines[1:]) + "\n")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    out = r.stdout + r.stderr
    return r.returncode, out


def figures(out):
    vals = {}
    for line in out.splitlines():
        m = re.match(r"^([a-z0-9_]+) = (\S+)$", line.strip())
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                vals[m.group(1)] = m.group(2)
    return vals


def clean_run(tmp_path, bench, cells, params):
    rc, out = run_bench(tmp_path, bench, cells, params)
    assert rc == 0, out[-3000:]
    bad = [l for l in out.splitlines()
           if not l.startswith("Circuit:") and re.search(r"PPerror|^\s*error\b|\berror:", l, re.I)]
    assert not bad, f"ngspice reported: {bad[:5]}"
    return figures(out)


@pytest.mark.parametrize("bench", ["nmirror_dc", "pmirror_dc"])
@pytest.mark.parametrize("e_lo,e_hi", [(-0.5, 0.2), (0.2, -0.5), (-0.2, 0.5), (0.5, -0.2)])
def test_worst_over_range_picks_largest_magnitude(tmp_path, bench, e_lo, e_hi):
    # the driver's error moves the DUT's input current (iin_ua), not the figure
    v = clean_run(tmp_path, bench, "mirrors_gain.spice", {"E_LO": e_lo, "E_HI": e_hi})
    worst = e_lo if abs(e_lo) > abs(e_hi) else e_hi
    assert v["gain_err_range_pct"] == pytest.approx(worst, abs=2e-3)
    assert v["gain_err_pct"] == pytest.approx(e_hi, abs=2e-3)
    assert v["iin_ua"] == pytest.approx(1 + e_hi / 100, rel=1e-4)


# DRIVER AND DUT LAGS
# Two first-order lags in series: the output leaves the 1 % band for the last time where
# (td exp(-t/td) - tu exp(-t/tu)) / (td - tu) = 0.01, with td the driver's and tu the DUT's lag.
def two_lag_settle(t_drive, t_dut):
    def left(t):
        if abs(t_drive - t_dut) < 1e-12 * t_dut:
            return (1 + t / t_dut) * math.exp(-t / t_dut)
        return (t_drive * math.exp(-t / t_drive) - t_dut * math.exp(-t / t_dut)) / (t_drive - t_dut)
    lo, hi = 0.0, 50 * (t_drive + t_dut)
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if left(mid) > 0.01 else (lo, mid)
    return lo


def lags(bench, t_dut_us, t_drive_us):
    dut, driver = ("TAU_N", "TAU_P") if bench == "nmirror_step" else ("TAU_P", "TAU_N")
    return {dut: f"{t_dut_us}e-6", driver: f"{t_drive_us}e-6"}


def test_two_lag_settle_by_hand():
    assert two_lag_settle(1e-9, 1.0) == pytest.approx(math.log(100.0), rel=1e-3)
    assert two_lag_settle(1.0, 1.0) == pytest.approx(6.6384, rel=1e-3)
    assert two_lag_settle(0.5, 1.0) == pytest.approx(two_lag_settle(1.0, 0.5), rel=1e-9)


# tau ln(100): 1.0 us and 1.1 us give 4.61 us and 5.07 us, either side of the 5 us limit, with a
# fast driver; a slow driver alone, and equal lags, show that the driver's delay is counted.
@pytest.mark.parametrize("bench", ["nmirror_step", "pmirror_step"])
@pytest.mark.parametrize("t_dut_us,t_drive_us", [(0.5, 0.001), (1.0, 0.001), (1.1, 0.001),
                                                 (0.001, 1.0), (1.0, 1.0), (0.4, 0.8)])
def test_settling_against_hand_calculation(tmp_path, bench, t_dut_us, t_drive_us):
    v = clean_run(tmp_path, bench, "mirrors_lag.spice", lags(bench, t_dut_us, t_drive_us))
    hand = two_lag_settle(t_drive_us, t_dut_us)
    assert v["settle_us"] == pytest.approx(hand, rel=0.01)
    assert v["settle_pin_us"] == pytest.approx(hand - t_drive_us * math.log(2.0), rel=0.01, abs=0.01)
    assert v["step_na"] == pytest.approx(90.0, rel=0.01)
    assert v["input_step_na"] == pytest.approx(90.0, rel=0.01)
    assert v["band_na"] == pytest.approx(0.9, rel=0.01)
    assert v["window_us"] == 30


def test_settling_with_no_step_fails(tmp_path):
    cells = (CASES / "standins" / "mirrors_lag.spice").read_text().replace(
        "Bout out VSS I = v(n1) / 1e6", "Bout out VSS I = 1e-8")
    (tmp_path / "flat.spice").write_text(cells)
    rc, out = run_bench_with(tmp_path, "nmirror_step", tmp_path / "flat.spice",
                             {"TAU_N": "1e-6", "TAU_P": "1e-6"})
    v = figures(out)
    assert re.search(r"^Error", out, re.M), "ngspice said nothing of the failed measurement"
    assert not isinstance(v.get("settle_us"), float), f"printed a settling time for a flat output: {v}"


def run_bench_with(tmp_path, bench, cells_path, params):
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    head = [lines[0], ".param vdd=1.8"] + [f".param {k}={v}" for k, v in params.items()]
    head.append(f".include {cells_path}")
    (tmp_path / "run.sp").write_text("\n".join(head + lines[1:]) + "\n")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return r.returncode, r.stdout + r.stderr


def test_dc_sweep_with_missing_cell_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* no cells\n")
    rc, out = run_bench_with(tmp_path, "nmirror_dc", tmp_path / "empty.spice", {})
    v = figures(out)
    assert rc != 0 or re.search(r"^Error", out, re.M), "ngspice said nothing of the missing cells"
    assert not isinstance(v.get("gain_err_range_pct"), float), f"printed figures without cells: {v}"
