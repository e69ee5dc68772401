import importlib.util
import math
import os
import subprocess

import numpy as np
import pytest

from conftest import ROOT

HERE = ROOT / "study" / "low_current_125c"
spec = importlib.util.spec_from_file_location("lc", HERE / "harness" / "lc.py")
lc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lc)
ATTEMPT = HERE / "shifted_diode"


def cells():
    with open(ATTEMPT / "cells.spice") as f:
        return lc.subckts(f.read())


# LOOP VARIANTS

def opened(body):
    """Device lines of a loop variant with the break closed again (lf and lb both back on g)."""
    return [" ".join("g" if w in ("lf", "lb") else w for w in line.split()) for line in body]


@pytest.mark.parametrize("cell", ["lc_nmirror", "lc_pmirror"])
def test_loop_variant_is_the_cell_opened_at_the_gate_of_mi(cell):
    found = cells()
    ports, body = found[cell + "_shift"]
    assert ports == lc.LOOP_PORTS
    assert opened(body) == [" ".join(line.split()) for line in found[cell][1]]
    # only the input device's gate is on lf
    on_lf = [line.split()[0] for line in body if "lf" in line.split()]
    assert on_lf and all(name.startswith("XMI") for name in on_lf)


def test_loop_variant_with_a_moved_device_is_caught():
    found = cells()
    ports, body = found["lc_nmirror_shift"]
    moved = [line.replace("XMO1   x     lb", "XMO1   x     lf") for line in body]
    assert moved != body
    assert opened(moved) == opened(body)      # closing the break hides the move
    on_lf = [line.split()[0] for line in moved if "lf" in line.split()]
    assert not all(name.startswith("XMI") for name in on_lf)


# COST BY HAND

def test_gate_area_by_hand():
    # NMOS: MI, MO 2 x 0.7 x 12; MCI, MCO 2 x 1.4 x 12; NA 2 x 1; NB 8 x 2 x 1; MT 2 x 1 x 2; BN 1 x 2;
    # PDA 4 x 1; PLA, PDB 1; PMB 4; NDB, NLB 0.5; clamp 0.15 x 0.13
    n = 2 * 16.8 + 2 * 33.6 + 2 + 16 + 4 + 2 + 4 + 1 + 1 + 4 + 0.5 + 0.5 + 0.0195
    # PMOS: MI, MO, MCI, MCO 2 x 1.5 x 2; PA 1; PB 4 x 1; MT 2 x 1; BP 1; BM, BN 2; NDA 4 x 0.5;
    # NLA, NDB 0.5; NMB 4 x 0.5; PDB, PLB 1; clamp
    p = 4 * 6 + 1 + 4 + 2 + 1 + 2 + 2 + 2 + 0.5 + 0.5 + 2 + 1 + 1 + 0.0195
    found = cells()
    assert lc.cost(found, "lc_nmirror")[0] == pytest.approx(n, abs=0.01)
    assert lc.cost(found, "lc_pmirror")[0] == pytest.approx(p, abs=0.01)
    # MIM 18.26 um square, 0.5 pF at 1.5 fF/um2
    assert lc.cost(found, "lc_nmirror")[2] == pytest.approx(18.26 ** 2, rel=1e-6)


# SHIFT AGAINST THE HAND FIGURE

DECK = """* shifted diode, {cell} alone at tt
.lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
{options}
.include {cells}
Vdd vdd 0 1.2
{bias}
{source}
Vo out 0 0.6
X1 in out b vdd 0 {cell}
.control
pre_osdi {root}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
wrdata {out} v(in) v(x1.g) v(x1.d) v(x1.x) i(vo)
.endc
.end
"""


def shift_run(tmp_path, cell, cells_path, current=1e-7):
    root = os.environ.get("PDK_ROOT", "")
    if not root or not os.path.isdir(os.path.join(root, "ihp-sg13g2")):
        pytest.fail(f"no ihp-sg13g2 under PDK_ROOT={root!r}")
    pol = "n" if cell == "lc_nmirror" else "p"
    out = tmp_path / "op.txt"
    deck = tmp_path / "shift.sp"
    deck.write_text(DECK.format(
        cell=cell, root=root, options=lc.OPTIONS, cells=cells_path, out=out,
        bias="Ib vdd b 0.1u",
        source=f"Iin vdd in {current:g}" if pol == "n" else f"Iin in 0 {current:g}"))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if done.returncode or not out.is_file():
        raise RuntimeError(f"ngspice failed on {deck}: {done.stdout[-400:]}{done.stderr[-400:]}")
    data, _ = lc.load(str(out))
    vin, vg = data["v(in)"][0], data["v(x1.g)"][0]
    shift = vin - vg if pol == "n" else vg - vin
    ratio = abs(data["i(vo)"][0]) / current
    return shift, ratio


@pytest.mark.parametrize("cell", ["lc_nmirror", "lc_pmirror"])
def test_shift_and_copy_at_tt(tmp_path, cell):
    shift, ratio = shift_run(tmp_path, cell, ATTEMPT / "cells.spice")
    # B of 8 (NMOS) or 4 (PMOS) units at 1/16 of the current of A: n UT ln(128) or ln(64), n from 1.2 to 1.5
    units = 8 if cell == "lc_nmirror" else 4
    ut = 0.02585
    low, high = 1.2 * ut * math.log(16 * units), 1.5 * ut * math.log(16 * units)
    assert low < shift < high, f"shift {shift:.4f} V outside the hand band {low:.3f}..{high:.3f} V"
    assert abs(ratio - 1) < 0.01


def test_shift_run_fails_on_a_missing_cell_file(tmp_path):
    with pytest.raises(RuntimeError):
        shift_run(tmp_path, "lc_nmirror", tmp_path / "nocells.spice")
