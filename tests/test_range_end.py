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
