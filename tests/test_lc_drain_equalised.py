import importlib.util
import re
import shutil

import pytest

from conftest import ROOT, run_ngspice

FOLDER = ROOT / "study" / "low_current_125c" / "drain_equalised"
RESULTS = FOLDER / "results.txt"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SETTINGS = {"tt": ("mos_tt", 27, 1.2), "ff_hot": ("mos_ff", 125, 1.32)}


def module(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    found = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(found)
    return found


def harness():
    return module(ROOT / "study" / "low_current_125c" / "harness" / "lc.py", "lc_harness")


def generator():
    return module(FOLDER / "make_cells.py", "make_cells")


def figure(text, label, corner):
    """One figure of a harness results file, by its row label and corner."""
    header = [line for line in text.splitlines() if line.startswith("corner ")]
    if len(header) != 1:
        raise ValueError("the results file has no single corner header")
    names = header[0].split()[1:]
    if corner not in names:
        raise ValueError(f"no corner {corner} in the results file")
    rows = [line for line in text.splitlines() if line.startswith(label + " ")]
    if len(rows) != 1:
        raise ValueError(f"expected one row '{label}', found {len(rows)}")
    values = rows[0][len(label):].split()
    if len(values) != len(names):
        raise ValueError(f"row '{label}' has {len(values)} values for {len(names)} corners")
    return float(values[names.index(corner)])


def ratios(tmp_path, corner, current):
    lib, temp, vdd = SETTINGS[corner]
    out = run_ngspice(tmp_path, "lc_drain_equalised_dc.sp", (FOLDER / "cells.spice").read_text(), "ihp-sg13g2",
                      values={"LIB": lib, "TEMP": temp, "VDD": vdd, "IIN": current, "PARK": 0.3, "IBIAS": "0.2u"})
    found = {k: re.search(rf"^{k} = (\S+)$", out, re.M) for k in ("ratio_n", "ratio_p")}
    if not all(found.values()):
        pytest.fail("ngspice printed no ratio")
    return {k: 100 * (float(m.group(1)) - 1) for k, m in found.items()}


# CELLS FILE

def test_cells_file_is_the_generator_output():
    assert "\n".join(generator().cells()) == (FOLDER / "cells.spice").read_text()


def test_signal_and_pair_devices_one_instance_per_finger():
    text = (FOLDER / "cells.spice").read_text()
    matched = [line for line in text.splitlines() if re.match(r"XM(I|O|PA|PB)\d*\s", line)]
    assert len(matched) > 8
    assert all(line.endswith(" m=1") for line in matched)


def test_loop_variants_open_only_the_cascode_gate():
    cells = harness().subckts((FOLDER / "cells.spice").read_text())
    for polarity in "np":
        closed = cells[f"lc_{polarity}mirror"][1]
        opened = cells[f"lc_{polarity}mirror_cascode"][1]
        gate = [line for line in opened if line.startswith("XMC ")]
        assert len(gate) == 1 and gate[0].split()[2] == "lf"
        mapped = [re.sub(r"\b(lf|lb)\b", "g", line) for line in opened]
        assert mapped == closed


def test_harness_reads_the_attempt():
    attempt, _, cells = harness().read_attempt(str(FOLDER))
    assert {loop["cell"] for loop in attempt["loop"]} == {"lc_nmirror_cascode", "lc_pmirror_cascode"}
    assert "lc_nmirror" in cells and "lc_pmirror" in cells


def test_harness_refuses_a_garbled_copy(tmp_path):
    lc = harness()
    for name in ("attempt.toml", "cells.spice"):
        shutil.copy(FOLDER / name, tmp_path / name)
    text = (tmp_path / "cells.spice").read_text()
    garbled = re.sub(r"^(XMC \S+ \S+ \S+ \S+ \S+ w=\S+) l=\S+", r"\1", text, count=1, flags=re.M)
    assert garbled != text
    (tmp_path / "cells.spice").write_text(garbled)
    with pytest.raises(lc.HarnessError, match="no w= or l="):
        lc.read_attempt(str(tmp_path))
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(lc.HarnessError, match="no cells.spice"):
        lc.read_attempt(str(tmp_path))


# RESULTS READING

TABLE = """corner     tt   ss_cold   ss_hot   ff_cold   ff_hot
range error, % N    +0.010   -0.020   +0.030   -0.040   +2.500
range error, % P    -0.010   +0.020   -0.030   +0.040   +1.300
"""


def test_figure_reading():
    assert figure(TABLE, "range error, % N", "ff_hot") == 2.5
    assert figure(TABLE, "range error, % P", "ss_cold") == 0.02
    with pytest.raises(ValueError, match="found 0"):
        figure(TABLE, "range error, % X", "tt")
    with pytest.raises(ValueError, match="no corner"):
        figure(TABLE, "range error, % N", "nocorner")
    with pytest.raises(ValueError, match="4 values"):
        figure(TABLE.replace("+1.300", ""), "range error, % P", "tt")
    with pytest.raises(ValueError, match="corner header"):
        figure(TABLE.split("\n", 1)[1], "range error, % N", "tt")


# SECOND SIMULATION

# The harness drives the DUT through the complementary cell and parks the output on the next
# input, this deck uses ideal sources on both pins; the mirror sets its own input voltage, so
# the two must agree closely where the error is large.
def test_hot_low_end_against_the_harness(tmp_path):
    text = RESULTS.read_text()
    ours = ratios(tmp_path, "ff_hot", "10n")
    for key, label in (("ratio_n", "range error, % N"), ("ratio_p", "range error, % P")):
        at = figure(text, label.replace("error, %", "error at, nA"), "ff_hot")
        if at != 10.0:
            pytest.fail(f"{label} sits at {at} nA at ff_hot, not at 10 nA, so the comparison does not apply")
        theirs = figure(text, label, "ff_hot")
        print(f"{label} ff_hot: results.txt {theirs:+.3f} %, ideal drive {ours[key]:+.3f} %")
        assert ours[key] == pytest.approx(theirs, abs=0.1 + 0.1 * abs(theirs))


def test_typical_gain_is_small(tmp_path):
    ours = ratios(tmp_path, "tt", "1u")
    assert abs(ours["ratio_n"]) < 0.5 and abs(ours["ratio_p"]) < 0.5


# RECORD DECKS

def recorder():
    return module(FOLDER / "record.py", "lc_record")


def test_loop_deck_puts_lf_and_lb_on_the_last_ports():
    record = recorder()
    attempt, _, cells = harness().read_attempt(str(FOLDER))
    loops = attempt["loop"]
    for k, loop in enumerate(loops):
        lines = record.deck_loop("tt", "mos_tt", 27, 1.2, 0.2, loops, k, 0)
        dut = [line for line in lines if line.startswith(f"Xg{k}x0U ")]
        assert len(dut) == 1
        nodes = dut[0].split()[1:-1]
        ports = cells[loop["cell"]][0]
        assert len(nodes) == len(ports)
        assert dict(zip(ports, nodes))["lf"] == f"lfg{k}x0" and dict(zip(ports, nodes))["lb"] == f"lbg{k}x0"
        assert dict(zip(ports, nodes))["VSS"] == "0"


def write_sweep(folder, name, ctl, ratio_n=1.002, ratio_p=0.995):
    header = "v-sweep i(vni) i(vno) i(vpi) i(vpo) v(inn) v(outn) v(inp) v(outp)\n"
    rows = "".join(f"{c:g} 1e-8 {1e-8 * (ratio_n if c == 0 else 1)} 1e-8 {1e-8 * (ratio_p if c == 0 else 1)} 0.3 0.6 0.9 0.6\n"
                   for c in ctl)
    (folder / f"{name}_dc.txt").write_text(header + rows)
    (folder / f"{name}_op.txt").write_text(header + "14.29 2.41e-6 2.41e-6 2.41e-6 2.41e-6 0.45 0.6 0.7 0.5\n")
    sweep = "".join(f"{v:.3f} {2.41e-6 * min(1, v / 0.2)} {2.41e-6 * min(1, v / 0.25)}\n" for v in [0.005 * k for k in range(241)])
    (folder / f"{name}_hr.txt").write_text("v-sweep i(vhno) i(vhpo)\n" + sweep)


def test_sweep_read_in_either_order(tmp_path, monkeypatch):
    record = recorder()
    monkeypatch.setattr(record, "RUN", str(tmp_path))
    results = []
    for order in (range(12, -1, -1), range(13)):
        write_sweep(tmp_path, "tt", list(order))
        results.append(record.measure("tt", 1.2, []))
    for r in results:
        assert r["n", "worst"] == pytest.approx(0.2) and r["n", "worst_at"] == pytest.approx(10.0)
        assert r["p", "worst"] == pytest.approx(-0.5)
        assert r["n", "knee"] == pytest.approx(0.198, abs=0.002)


def test_short_sweep_fails(tmp_path, monkeypatch):
    record = recorder()
    monkeypatch.setattr(record, "RUN", str(tmp_path))
    write_sweep(tmp_path, "tt", list(range(12, 0, -1)))
    with pytest.raises(record.lc.HarnessError, match="no solve at ctl = 0"):
        record.measure("tt", 1.2, [])


def write_point(folder, name, k, ratio_n, ratio_p):
    header = "vdd v(ctl) i(vni) i(vno) i(vpi) i(vpo) v(inn) v(outn) v(inp) v(outp)\n"
    row = f"1.2 {k} 1e-8 {1e-8 * ratio_n} 1e-8 {1e-8 * ratio_p} 0.3 0.6 0.9 0.6\n"
    (folder / f"{name}_pt{k}.txt").write_text(header + row)


# A glitch (large, opposite N and P errors) in either solve is replaced by the other solve.
@pytest.mark.parametrize("glitch_in", ["sweep", "point"])
def test_unsettled_solve_is_replaced(tmp_path, monkeypatch, glitch_in):
    record = recorder()
    monkeypatch.setattr(record, "RUN", str(tmp_path))
    monkeypatch.setattr(record, "FILLED", [])
    write_sweep(tmp_path, "tt", list(range(12, -1, -1)), ratio_n=1.0, ratio_p=1.0)
    text = (tmp_path / "tt_dc.txt").read_text().splitlines()
    for k in range(13):
        write_point(tmp_path, "tt", k, 1.0, 1.0)
    if glitch_in == "sweep":
        row = [line for line in text if line.startswith("4 ")][0]
        text[text.index(row)] = "4 1e-8 1.15e-8 1e-8 0.87e-8 0.3 0.6 0.9 0.6"
        (tmp_path / "tt_dc.txt").write_text("\n".join(text) + "\n")
    else:
        write_point(tmp_path, "tt", 4, 1.15, 0.87)
    r = record.measure("tt", 1.2, [])
    assert r["n", "worst"] == pytest.approx(0.0) and r["p", "worst"] == pytest.approx(0.0)
    assert record.FILLED == ["tt at 46.4 nA"]
