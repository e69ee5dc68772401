import math
import time

import pytest

from refdecks import figures, reference_names, run_reference


def test_figure_reading():
    out = "Circuit: probe\na = 0.5\nsn_i0               =  1.000000e-08\nb = -2E-03\n"
    assert figures(out, ["a", "b"], "probe") == {"a": 0.5, "b": -0.002}
    with pytest.raises(pytest.fail.Exception, match="missing figures b"):
        figures("a = 0.5\n", ["a", "b"], "probe")
    with pytest.raises(pytest.fail.Exception, match="unparsed line"):
        figures("a = 0.5\nb = \n", ["a", "b"], "probe")
    with pytest.raises(pytest.fail.Exception, match="not finite"):
        figures("a = 0.5\nb = nan\n", ["a", "b"], "probe")
    with pytest.raises(pytest.fail.Exception, match="printed twice"):
        figures("a = 0.5\na = 0.5\nb = 1\n", ["a", "b"], "probe")
    with pytest.raises(pytest.fail.Exception, match="unexpected figure c"):
        figures("a = 0.5\nb = 1\nc = 2\n", ["a", "b"], "probe")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_reference(tmp_path, kit):
    start = time.monotonic()
    found = run_reference(tmp_path, kit)
    print(f"\n{kit}: reference deck ran in {time.monotonic() - start:.1f} s")
    for name, value in found.items():
        print(f"{kit} {name} = {value}")
    assert sorted(found) == sorted(reference_names())
    assert all(math.isfinite(value) for value in found.values())
    # a sanity bound on the unit mirrors, not a limit
    unit = {name: value for name, value in found.items() if name.startswith("unit1_")}
    assert len(unit) == 6
    assert all(0.5 < value < 1.5 for value in unit.values()), unit
