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


# A second simulation that loads the kit's models itself: the deck from a folder of tests/cases/
# (handcalc/ unless named), the cells beside it. Placeholders in capitals ({PDK_ROOT}, and the
# caller's values) are replaced before the run. Any ngspice error line fails the run.
def run_ngspice(tmp_path, deck_name, cells, kit, folder="handcalc", values=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the comparison cannot run")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isdir(os.path.join(pdk, kit)):
        pytest.fail(f"PDK_ROOT does not hold {kit}: the comparison cannot run")
    (tmp_path / "cells.spice").write_text(cells)
    deck = (CASES / folder / deck_name).read_text().replace("{PDK_ROOT}", pdk)
    for key, value in (values or {}).items():
        deck = deck.replace("{" + key + "}", str(value))
    left = sorted(set(re.findall(r"\{[A-Z][A-Z0-9_]*\}", deck)))
    if left:
        pytest.fail(f"{folder}/{deck_name}: no value for {', '.join(left)}")
    (tmp_path / "run.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    errors = [l for l in (r.stdout + r.stderr).splitlines() if re.search(r"\berror\b", l, re.I)]
    if r.returncode != 0 or errors:
        pytest.fail(f"ngspice failed: {errors[:5]} {r.stdout[-1500:]}")
    return r.stdout
