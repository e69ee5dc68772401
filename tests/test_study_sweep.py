import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("run_study", ROOT / "study" / "sky130_unit_mirror" / "run_study.py")
run_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_study)


def test_thirteen_points_end_at_1uA():
    assert run_study.top_drive("tt", np.arange(13.0)) == pytest.approx(1e-6, rel=1e-12)


def test_decks_sweep_thirteen_points():
    for deck in ("um_tt.sp", "um_ss.sp", "um_ff.sp"):
        text = (ROOT / "study" / "sky130_unit_mirror" / deck).read_text()
        sweeps = [line for line in text.splitlines() if line.startswith("dc vctl")]
        assert sweeps and all(line.split() == ["dc", "vctl", "0", "12", "1"] for line in sweeps), deck


def test_old_sweep_fails():
    ctl = 6 * np.arange(0, 2, 0.1666666667)
    assert len(ctl) == 12
    with pytest.raises(SystemExit, match="12 points, not 13"):
        run_study.top_drive("tt", ctl)


@pytest.mark.parametrize("points", [0, 14])
def test_other_counts_fail(points):
    with pytest.raises(SystemExit, match=f"{points} points, not 13"):
        run_study.top_drive("tt", np.arange(float(points)))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("off, ok", [(0.5e-9, True), (2e-9, False)])
def test_top_drive_tolerance(sign, off, ok):
    ctl = np.arange(13.0)
    ctl[-1] = 12 + 6 * math.log10(1 + sign * off)
    if ok:
        assert run_study.top_drive("ss_cold", ctl) == pytest.approx(1e-6, rel=1e-9)
    else:
        with pytest.raises(SystemExit, match="not 1 uA"):
            run_study.top_drive("ss_cold", ctl)


def test_garbled_sweep_fails():
    ctl = np.arange(13.0)
    ctl[-1] = np.nan
    with pytest.raises(SystemExit, match="not 1 uA"):
        run_study.top_drive("ff_hot", ctl)
