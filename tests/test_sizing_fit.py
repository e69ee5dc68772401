import math
import sys

import numpy as np
import pytest

from conftest import CASES

sys.path.insert(0, str(CASES / "sizing"))
import fit  # noqa: E402


# a finger of 60 mV a decade, its width gain rising linearly with the gate
def entry(start=0.0, stop=1.2):
    gate = np.arange(start, stop + 1e-9, 0.01)
    current = 1e-12 * 10 ** (gate / 0.06)
    return dict(gate=gate, current=np.minimum(current, 5e-7), width=1.0 + gate, length=-np.ones_like(gate))


def test_gains_read_at_each_current():
    rows, held = fit.gains_at_points(entry())
    by_current = {i: (w, l) for i, w, l in rows}
    # 1e-8 A at 0.24 V, 1e-7 A at 0.30 V
    assert by_current[1e-8][0] == pytest.approx(1.24, abs=1e-6)
    assert by_current[1e-7][0] == pytest.approx(1.30, abs=1e-6)
    assert by_current[1e-8][1] == -1.0
    # the sweep stops rising at 5e-7 A, so 1 uA takes the gain there
    assert held == [1e-6]
    assert by_current[1e-6][0] == pytest.approx(1.0 + 0.06 * math.log10(5e5), abs=0.011)


def test_gains_below_the_sweep_are_held():
    rows, held = fit.gains_at_points(entry(start=0.15))
    assert held == [1e-10, 1e-6]
    assert rows[0][1] == pytest.approx(1.15, abs=1e-9)


def test_sweep_that_does_not_rise_fails():
    flat = entry()
    flat["current"] = np.full_like(flat["gate"], 1e-9)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.gains_at_points(flat)


@pytest.mark.parametrize("count", [1, 4])
def test_deck_count_outside_two_or_three_fails(count):
    with pytest.raises(fit.FitError, match="found"):
        fit.split_decks("* deck\n.end\n" * count)


def test_two_decks_have_no_sensitivity_deck():
    assert fit.split_decks("* a\n.end\n* b\n.end\n")[2] is None
