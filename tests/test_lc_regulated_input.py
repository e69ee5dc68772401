import importlib.util
import re
import subprocess
import sys

import pytest

from conftest import ROOT, run_ngspice

HERE = ROOT / "study" / "low_current_125c" / "regulated_input"
WRITER = HERE / "write_cells.py"
spec = importlib.util.spec_from_file_location("lc", ROOT / "study" / "low_current_125c" / "harness" / "lc.py")
lc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lc)


def write(tmp_path, *args):
    out = tmp_path / "cells.spice"
    r = subprocess.run([sys.executable, str(WRITER), str(out), *args], capture_output=True, text=True)
    return r, out


# NETLIST

def test_cells_are_the_writers_output(tmp_path):
    r, out = write(tmp_path)
    assert r.returncode == 0, r.stderr
    assert out.read_text() == (HERE / "cells.spice").read_text()


def test_attempt_meets_the_contract():
    attempt, _, cells = lc.read_attempt(str(HERE))
    assert [loop["cell"] for loop in attempt["loop"]] == ["lc_nmirror_input", "lc_pmirror_input"]
    for name in ("lc_nmirror", "lc_pmirror"):
        assert cells[name][0] == lc.PORTS


@pytest.mark.parametrize("cell", ["lc_nmirror", "lc_pmirror"])
def test_loop_variant_is_the_cell_opened_at_xi(cell):
    cells = lc.subckts((HERE / "cells.spice").read_text())
    plain = cells[cell][1]
    opened = cells[cell + "_input"][1]
    assert len(opened) == len(plain)
    sense = [line for line in opened if re.search(r"\blf\b", line)]
    assert len(sense) == 1 and sense[0].startswith("XMA1 ")
    closed = [re.sub(r"\b(lf|lb)\b", "xi", line) for line in opened]
    assert closed == plain


@pytest.mark.parametrize("cell", ["lc_nmirror", "lc_pmirror"])
def test_matched_devices_are_single_fingers(cell):
    cells = lc.subckts((HERE / "cells.spice").read_text())
    matched = [line for line in cells[cell][1] if re.match(r"XM(I|O|CI|CO)\d+ |XMA[12] ", line)]
    assert len(matched) >= 6
    assert all(line.endswith(" m=1") for line in matched)


@pytest.mark.parametrize("args, message", [
    (["sense", "n_signal=(8,0.13)"], "does not fit n_signal"),
    (["sense", "ci=(32,"], "cannot read"),
    (["sense", "tail=4"], "no size 'tail'"),
    (["sense", "tail_ratio=0"], "does not fit tail_ratio"),
    (["gate"], "no loop break 'gate'"),
])
def test_bad_size_or_break_is_refused(tmp_path, args, message):
    r, out = write(tmp_path, *args)
    assert r.returncode != 0
    assert message in r.stderr
    assert not out.exists()


# INPUT PIN

@pytest.mark.parametrize("iin", ["100n", "2.41u"])
def test_input_pin_is_xi_plus_the_cascode_diode(tmp_path, iin):
    # The input sits one cascode diode above xi, and the output copies the input once the drains match.
    text = run_ngspice(tmp_path, "input_pin.sp", (HERE / "cells.spice").read_text(), "ihp-sg13g2",
                       folder="regulated_input", values={"IIN": iin, "VX": 0.17})
    v = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\S+) = (\S+)$", text, re.M)}
    for key in ("v(in)", "v(x1.xi)", "v(x1.xo)", "v(x1.ref)", "v(c)", "i(vout)"):
        assert key in v, f"ngspice printed no {key}"
    diode = v["v(c)"] - 0.17
    assert v["v(in)"] - v["v(x1.xi)"] == pytest.approx(diode, abs=0.01)
    assert abs(v["v(x1.xi)"] - v["v(x1.ref)"]) < 0.02
    assert abs(v["v(x1.xo)"] - v["v(x1.xi)"]) < 0.003
    current = lc.value(iin) * 1e-6
    assert -v["i(vout)"] == pytest.approx(current, rel=0.005)
