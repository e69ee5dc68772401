import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("mirror_study", ROOT / "study" / "common" / "mirror_study.py")
mirror_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mirror_study)

T_STEP = 1e-6
TAU = 0.5e-6


def first_order(t_end, dt=1e-9):
    t = np.arange(0, t_end + dt / 2, dt)
    i = np.where(t < T_STEP, 10.0, 100.0 - 90.0 * np.exp(-(t - T_STEP) / TAU))
    return t, i


@pytest.mark.parametrize("interpolate", [False, True])
def test_exponential_settles_at_tau_ln100(interpolate):
    t, i = first_order(T_STEP + 30e-6)
    ts, ini, fin, band = mirror_study.settle(t, i, T_STEP, T_STEP - 10e-9, interpolate=interpolate)
    assert ts == pytest.approx(TAU * math.log(100), rel=0.01)
    assert ini == 10.0
    assert band == pytest.approx(0.9, rel=1e-6)


def test_outside_band_at_last_sample_fails():
    t, i = first_order(T_STEP + 2 * TAU)
    with pytest.raises(mirror_study.NotSettled, match="still outside"):
        mirror_study.settle(t, i, T_STEP, T_STEP - 10e-9, final=100.0)


def test_band_reached_only_at_last_sample_fails():
    t = np.linspace(0, 2e-6, 101)
    i = np.where(t < T_STEP, 10.0, 10.0 + 90.0 * (t - T_STEP) / T_STEP)
    for interpolate in (False, True):
        with pytest.raises(mirror_study.NotSettled, match="only at"):
            mirror_study.settle(t, i, T_STEP, T_STEP - 10e-9, interpolate=interpolate)


def test_never_leaves_band_gives_zero():
    t = np.linspace(0, 4e-6, 401)
    i = np.where(t <= T_STEP, 10.0, 100.0)
    ts, ini, fin, band = mirror_study.settle(t, i, T_STEP, T_STEP - 10e-9)
    assert ts == 0.0
    assert (ini, fin) == (10.0, 100.0)


def test_mismatched_lengths_fail():
    t, i = first_order(T_STEP + 30e-6)
    with pytest.raises(ValueError, match="do not match") as err:
        mirror_study.settle(t, i[:-1], T_STEP, T_STEP - 10e-9)
    assert not isinstance(err.value, mirror_study.NotSettled)
