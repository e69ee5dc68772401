import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

SCRIPT = ROOT / "study" / "second_review" / "settle.py"
T_MID = 1.005e-6
T_END = T_MID + 30e-6
TAU = 0.5e-6
STEPS = [(10e-9, 100e-9), (100e-9, 1e-6), (1e-6, 100e-9), (900e-9, 1e-6)]
HEADER = "time i(v.xs1.va1) i(v.xs2.va1) i(v.xs3.va1) i(v.xs4.va1)"
LINE = re.compile(r"step (\S+): i0=(\S+) nA i1=(\S+) nA .* overshoot_pct=(\S+) crossings=(\d+) "
                  r"settle_1pct_us=(\S+)")


def grid(dt, t_end=T_END):
    return np.arange(round(t_end / dt) + 1) * dt


def first_order(t, i0, i1, tau=TAU):
    return np.where(t < T_MID, i0, i1 + (i0 - i1) * np.exp(-(t - T_MID) / tau))


def steps(direction):
    return STEPS if direction == "rising" else [(b, a) for a, b in STEPS]


def write(path, t, columns):
    np.savetxt(path, np.column_stack([t] + list(columns)), fmt="%.12e", header=HEADER, comments="")
    return path


def run(path, t_mid=T_MID):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "R3 test", repr(t_mid)],
                          capture_output=True, text=True, timeout=120)


def refused(r, pattern):
    assert r.returncode != 0
    assert r.stdout == ""
    message = r.stderr.strip()
    assert message.startswith("settle.py: ") and len(message.splitlines()) == 1, message
    assert re.search(pattern, message), message


# SETTLING

@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_first_order_settles_at_tau_ln100(tmp_path, direction):
    t = grid(1e-9)
    table = write(tmp_path / "step.tmp", t, [first_order(t, a, b) for a, b in steps(direction)])
    r = run(table)
    assert r.returncode == 0, r.stderr
    found = [LINE.search(line).groups() for line in r.stdout.splitlines()]
    assert [f[0] for f in found] == ["10n->100n", "100n->1u", "1u->100n", "900n->1u"]
    for (a, b), (_, i0, i1, overshoot, crossings, settle_us) in zip(steps(direction), found):
        assert float(i0) == pytest.approx(a * 1e9, abs=0.005)
        assert float(i1) == pytest.approx(b * 1e9, abs=0.005)
        assert float(overshoot) <= 0
        assert crossings == "0"
        assert float(settle_us) == pytest.approx(TAU * math.log(100) * 1e6, abs=0.002)


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_unsettled_record_fails(tmp_path, direction):
    t = grid(10e-9)
    columns = [first_order(t, a, b) for a, b in steps(direction)]
    columns[1] = first_order(t, *steps(direction)[1], tau=10e-6)
    r = run(write(tmp_path / "slow.tmp", t, columns))
    refused(r, r"step 100n->1u: .*holds it for")


@pytest.mark.parametrize("direction", ["rising", "falling"])
@pytest.mark.parametrize("leave_us, ok", [(14.99, True), (15.01, False)])
def test_hold_half_the_window(tmp_path, direction, leave_us, ok):
    t = grid(5e-9)
    columns = [first_order(t, a, b) for a, b in steps(direction)]
    a, b = steps(direction)[0]
    late = (t >= T_MID) & (t < T_MID + leave_us * 1e-6 - 2.5e-9)
    columns[0] = np.where(t < T_MID, a, np.where(late, b + 0.05 * (b - a), b))
    r = run(write(tmp_path / "hold.tmp", t, columns))
    if ok:
        assert r.returncode == 0, r.stderr
        assert f"settle_1pct_us={leave_us:.3f}" in r.stdout.splitlines()[0]
    else:
        refused(r, r"step 10n->100n: .*less than 50%")


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_band_reached_only_at_last_sample_fails(tmp_path, direction):
    t = np.linspace(0, 2e-6, 101)
    columns = []
    for a, b in steps(direction):
        columns.append(np.where(t < T_MID, a, a + (b - a) * (t - T_MID) / (t[-1] - T_MID)))
    r = run(write(tmp_path / "ramp.tmp", t, columns))
    refused(r, r"step 10n->100n: .*enters only at the 1 % band")


# STEP SIZE

def test_zero_step_fails(tmp_path):
    t = grid(10e-9)
    columns = [first_order(t, a, b) for a, b in STEPS]
    columns[2] = np.full_like(t, 1e-6)
    refused(run(write(tmp_path / "flat.tmp", t, columns)), r"step 1u->100n: no step")


@pytest.mark.parametrize("direction", ["rising", "falling"])
@pytest.mark.parametrize("step, ok", [(0.9e-10, False), (1.1e-10, True)])
def test_step_too_small_for_a_band(tmp_path, direction, step, ok):
    t = grid(10e-9)
    columns = [first_order(t, a, b) for a, b in STEPS]
    sign = 1 if direction == "rising" else -1
    columns[3] = first_order(t, 1e-6, 1e-6 + sign * step)
    r = run(write(tmp_path / "tiny.tmp", t, columns))
    if ok:
        assert r.returncode == 0, r.stderr
        assert "settle_1pct_us=2.30" in r.stdout.splitlines()[3]
    else:
        refused(r, r"step 900n->1u: no step")


# INPUT

def test_missing_file_fails(tmp_path):
    refused(run(tmp_path / "none.tmp"), r"cannot read .*none\.tmp")


def test_garbled_file_fails(tmp_path):
    t = grid(10e-9)
    table = write(tmp_path / "garbled.tmp", t, [first_order(t, a, b) for a, b in STEPS])
    lines = table.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    table.write_text("\n".join(lines) + "\n")
    refused(run(table), r"cannot read .*garbled\.tmp")


def test_header_only_fails(tmp_path):
    table = tmp_path / "empty.tmp"
    table.write_text(HEADER + "\n")
    refused(run(table), r"no samples")


def test_missing_column_fails(tmp_path):
    t = grid(10e-9)
    table = tmp_path / "three.tmp"
    np.savetxt(table, np.column_stack([t] + [first_order(t, a, b) for a, b in STEPS[:3]]),
               fmt="%.12e", header=HEADER, comments="")
    refused(run(table), r"4 currents")


def test_step_after_record_fails(tmp_path):
    t = grid(10e-9)
    table = write(tmp_path / "late.tmp", t, [first_order(t, a, b) for a, b in STEPS])
    refused(run(table, t_mid=40e-6), r"before the step")
