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


@pytest.mark.parametrize("final", [100.0, 10.0])
def test_zero_step_fails(final):
    t, i = first_order(T_STEP + 30e-6)
    with pytest.raises(ValueError, match="no step") as err:
        mirror_study.settle(t, np.full_like(t, final), T_STEP, T_STEP - 10e-9)
    assert not isinstance(err.value, mirror_study.NotSettled)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, ok", [(0.9e-4, False), (1.1e-4, True)])
def test_band_under_a_millionth_fails(sign, step, ok):
    t = np.linspace(0, 31e-6, 3101)
    i = np.where(t < T_STEP, 1.0, 1.0 + sign * step * (1 - np.exp(-(t - T_STEP) / TAU)))
    if ok:
        ts, ini, fin, band = mirror_study.settle(t, i, T_STEP, T_STEP - 10e-9)
        assert ts == pytest.approx(TAU * math.log(100), abs=10e-9)
    else:
        with pytest.raises(ValueError, match="no step"):
            mirror_study.settle(t, i, T_STEP, T_STEP - 10e-9)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("leave, ok", [(14.99e-6, True), (15.01e-6, False)])
def test_hold_in_band(rising, leave, ok):
    t = np.linspace(0, T_STEP + 30e-6, 3101)
    a, b = (10.0, 100.0) if rising else (100.0, 10.0)
    late = (t > T_STEP) & (t < T_STEP + leave - 5e-9)
    i = np.where(t <= T_STEP, a, np.where(late, b + 0.05 * (b - a), b))
    if ok:
        ts, *_ = mirror_study.settle(t, i, T_STEP, T_STEP - 10e-9, hold=0.5)
        assert ts == pytest.approx(leave, abs=1e-12)
    else:
        with pytest.raises(mirror_study.NotSettled, match="less than 50%"):
            mirror_study.settle(t, i, T_STEP, T_STEP - 10e-9, hold=0.5)
    assert mirror_study.settle(t, i, T_STEP, T_STEP - 10e-9)[0] == pytest.approx(leave, abs=1e-12)


@pytest.mark.parametrize("initial_at", [-1e-9, T_STEP + 1e-9])
def test_initial_value_outside_the_record_fails(initial_at):
    t, i = first_order(T_STEP + 30e-6)
    with pytest.raises(ValueError, match="initial value is read"):
        mirror_study.settle(t, i, T_STEP, initial_at)
