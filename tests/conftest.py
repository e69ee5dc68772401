import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


# A second simulation that loads the kit's models itself: the deck from tests/cases/handcalc/,
# the cells beside it. Any ngspice error line fails the run.
def run_ngspice(tmp_path, deck_name, cells, kit):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the comparison cannot run")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isdir(os.path.join(pdk, kit)):
        pytest.fail(f"PDK_ROOT does not hold {kit}: the comparison cannot run")
    (tmp_path / "cells.spice").write_text(cells)
    deck = (CASES / "handcalc" / deck_name).read_text().replace("{PDK_ROOT}", pdk)
    (tmp_path / "run.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    errors = [l for l in (r.stdout + r.stderr).splitlines() if re.search(r"\berror\b", l, re.I)]
    if r.returncode != 0 or errors:
        pytest.fail(f"ngspice failed: {errors[:5]} {r.stdout[-1500:]}")
    return r.stdout
