import math
import time

import pytest

from refdecks import run_range_end


# The figures are the probe's record: they are printed, not judged.
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_range_end(tmp_path, kit):
    start = time.monotonic()
    figures = run_range_end(tmp_path, kit)
    print(f"\n{kit}: range-end decks ran in {time.monotonic() - start:.1f} s")
    for name, value in figures.items():
        print(f"{kit} {name} = {value}")
    assert figures and all(math.isfinite(value) for value in figures.values())


# JUNCTIONS
# The drawn junctions leak into the output (drain near VSS, most of the supply across it) a
# little more than into the diode input, so they raise the PMOS 12:17 weight at 10 nA hot. The
# weight keeps its last printed digit (1e-6) when reltol is tightened ten thousand times, so a
# rise of 5e-5 cannot come from the solver or the print.
JUNCTION_RISE = 5e-5


def test_sky130_junctions_raise_hot_weight(tmp_path):
    runs = {}
    for junctions in (True, False):
        found = run_range_end(tmp_path / str(junctions), "sky130", corners=("ff",), junctions=junctions)
        runs[junctions] = (found["ff_hot_g15_p_weight"], found["ff_hot_g15_p_ioff_na"],
                           found["ff_hot_g15_n_ioff_na"])
        print(f"\nsky130 ff_hot, junctions {junctions}: 12:17 PMOS weight {runs[junctions][0]}, "
              f"unit off current {runs[junctions][1]} nA (PMOS), {runs[junctions][2]} nA (NMOS)")
    assert runs[True][0] - runs[False][0] > JUNCTION_RISE
