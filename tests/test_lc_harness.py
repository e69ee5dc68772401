import importlib.util
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT

HERE = ROOT / "study" / "low_current_125c"
spec = importlib.util.spec_from_file_location("lc", HERE / "harness" / "lc.py")
lc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lc)
DRAWN = HERE / "drawn"
LOOPED = CASES / "low_current_125c" / "looped"


# LOOP GAIN

def write_ac(path, f, T):
    lb, lf = -T, np.ones_like(T)
    with open(path, "w") as out:
        out.write(" frequency v(lb) v(lb) v(lf) v(lf)\n")
        for row in zip(f, lb.real, lb.imag, lf.real, lf.imag):
            out.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def two_pole(pm, fu=1e6, p1=1e3):
    """T = A/((1 + jf/p1)(1 + jf/p2)) with |T(fu)| = 1 and 180 + arg T(fu) = pm."""
    p2 = fu / math.tan(math.radians(180 - pm - math.degrees(math.atan(fu / p1))))
    A = math.sqrt((1 + (fu / p1) ** 2) * (1 + (fu / p2) ** 2))
    f = np.logspace(0, 10, 201)
    return f, A / ((1 + 1j * f / p1) * (1 + 1j * f / p2)), A


@pytest.mark.parametrize("pm", [45.5, 44.5])
def test_two_pole_margin_either_side_of_45(tmp_path, pm):
    # pm 45.5: atan(1000) = 89.943 deg, so atan(fu/p2) = 44.557 deg, p2 = 1.0156 MHz and A = 1403.3
    f, T, A = two_pole(pm)
    write_ac(tmp_path / "ac.txt", f, T)
    fu, margin, t0, more = lc.margin(*lc.read_ac(tmp_path / "ac.txt"))
    assert more == 0
    assert fu == pytest.approx(1e6, rel=0.005)
    assert margin == pytest.approx(pm, abs=0.1)
    assert (margin > 45) == (pm > 45)
    assert t0 == pytest.approx(A, rel=1e-3)


def test_no_crossing_gives_dc_gain(tmp_path):
    f = np.logspace(0, 10, 201)
    write_ac(tmp_path / "ac.txt", f, 0.5 / (1 + 1j * f / 1e3))
    fu, margin, t0, more = lc.margin(*lc.read_ac(tmp_path / "ac.txt"))
    assert fu is None and margin is None and more == 0
    assert t0 == pytest.approx(0.5, rel=1e-6)


def test_resonance_past_unity_is_counted(tmp_path):
    # 1e6/f falls through 1 at 1 MHz; a peak of 1/(2 x 0.025) = 20 at 10 MHz lifts |T| from 0.1 to 2 there
    f = np.logspace(0, 10, 201)
    s = 1j * f / 1e7
    write_ac(tmp_path / "ac.txt", f, 1e5 / (1 + 1j * f / 1e1) / (1 + 0.05 * s + s * s))
    fu, margin, t0, more = lc.margin(*lc.read_ac(tmp_path / "ac.txt"))
    assert fu == pytest.approx(1.0103e6, rel=0.002)    # 1e6/f over |1 - (f/10 MHz)^2| = 0.9898 there
    assert more == 1


@pytest.mark.parametrize("text", ["", " frequency v(lb) v(lb) v(lf) v(lf)\n",
                                  " frequency v(lb) v(lb) v(lf) v(lf)\n1 2 x 4 5\n10 2 3 4 5\n",
                                  " frequency v(lb) v(lf)\n1 2 3\n10 2 3\n"])
def test_garbled_or_empty_ac_fails(tmp_path, text):
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(lc.HarnessError):
        lc.read_ac(tmp_path / "ac.txt")


def test_missing_ac_fails(tmp_path):
    with pytest.raises(lc.HarnessError, match="no loop-gain output"):
        lc.read_ac(tmp_path / "ac.txt")


# START-UP

T_START = np.arange(0, 41e-6 + 5e-9, 10e-9)
TARGET = 1e-8


def first_order(tau):
    return np.where(T_START < 1e-6, 0.0, TARGET * (1 - np.exp(-(T_START - 1e-6) / tau)))


def test_start_up_arrives_at_tau_ln100():
    assert lc.arrival(T_START, first_order(2e-6), TARGET) == pytest.approx(2e-6 * math.log(100), rel=0.002)


@pytest.mark.parametrize("arrive, starts", [(39.5e-6, True), (40.5e-6, False)])
def test_start_up_window_edge(arrive, starts):
    i = first_order(arrive / math.log(100))
    if starts:
        assert lc.arrival(T_START, i, TARGET) == pytest.approx(arrive, rel=0.002)
    else:
        with pytest.raises(lc.NotSettled, match="no start"):
            lc.arrival(T_START, i, TARGET)


def test_start_up_that_rings_out_of_the_band_counts_from_its_last_exit():
    i = np.where(T_START < 3e-6, TARGET * T_START / 3e-6, TARGET)
    i = np.where((T_START > 10e-6) & (T_START < 12e-6), 1.05 * TARGET, i)
    assert lc.arrival(T_START, i, TARGET) == pytest.approx(11e-6, abs=20e-9)


def test_start_up_record_short_of_the_window_fails():
    with pytest.raises(ValueError, match="before"):
        lc.arrival(T_START[:2000], first_order(2e-6)[:2000], TARGET)


# RANGE ERROR

@pytest.mark.parametrize("values, expected, index", [([-3.0, 1.0, 2.0], -3.0, 0), ([2.0, 1.0, -3.0], -3.0, 2),
                                                     ([3.0, -2.0], 3.0, 0), ([-2.0, 3.0], 3.0, 1)])
def test_worst_keeps_sign_and_place(values, expected, index):
    assert lc.worst(np.array(values)) == (expected, index)


# KNEE

V_SWEEP = np.arange(0, 1.2 + 1e-9, 0.005)


def test_knee_of_exponential_onset():
    # I = I0 (1 - exp(-v/50 mV)) is within 1 % of I0 from v = 50 mV x ln 100 = 0.2303 V
    i = 1e-6 * (1 - np.exp(-V_SWEEP / 0.05))
    assert lc.knee_at_load(V_SWEEP, i, 0.6) == pytest.approx(0.05 * math.log(100), abs=1e-3)


def test_knee_counts_a_slope_up_to_the_load_only():
    # 10 %/V: 1 % under I(0.6 V) at 0.494 V; the rise above the load's voltage does not count
    i = 1e-6 * (1 + 0.1 * V_SWEEP)
    assert lc.knee_at_load(V_SWEEP, i, 0.6) == pytest.approx(0.6 - 0.01 * 1.06 / 0.1, abs=1e-3)


@pytest.mark.parametrize("v_load", [-0.1, 1.3])
def test_knee_with_load_outside_the_sweep_fails(v_load):
    with pytest.raises(ValueError, match="outside"):
        lc.knee_at_load(V_SWEEP, 1e-6 * np.ones_like(V_SWEEP), v_load)


def test_knee_below_the_sweep_fails():
    with pytest.raises(ValueError, match="below the sweep"):
        lc.knee_at_load(V_SWEEP, 1e-6 * (1 + 0.001 * V_SWEEP), 0.6)


@pytest.mark.parametrize("v_load", [0.6, 0.6025])
def test_knee_of_a_curve_with_no_flat_part_is_at_the_load(v_load):
    # 500 %/V: 1 % under I(v_load) 2 mV below it, inside the last sweep step
    knee = lc.knee_at_load(V_SWEEP, 1e-6 * np.exp(V_SWEEP / 0.2), v_load)
    assert v_load - 0.005 <= knee < v_load
    assert knee == pytest.approx(v_load + 0.2 * math.log(0.99), abs=3e-4)


# ATTEMPT FOLDER

def attempt(tmp_path, toml=None, cells=None):
    shutil.copy(LOOPED / "attempt.toml", tmp_path / "attempt.toml")
    shutil.copy(LOOPED / "cells.spice", tmp_path / "cells.spice")
    if toml is not None:
        (tmp_path / "attempt.toml").write_text(toml)
    if cells is not None:
        (tmp_path / "cells.spice").write_text(cells((LOOPED / "cells.spice").read_text()))
    return tmp_path


def test_case_attempt_reads():
    found, _, cells = lc.read_attempt(LOOPED)
    assert found["loop"][0]["cell"] == "lc_nmirror_follower"
    assert lc.cost(cells, "lc_nmirror") == pytest.approx((66.24 + 1 + 8, 125, 324))


@pytest.mark.parametrize("missing", ["attempt.toml", "cells.spice"])
def test_missing_file_fails(tmp_path, missing):
    os.remove(attempt(tmp_path) / missing)
    with pytest.raises(lc.HarnessError, match=f"no {missing}"):
        lc.read_attempt(tmp_path)


def test_loop_naming_an_absent_subckt_fails(tmp_path):
    toml = (LOOPED / "attempt.toml").read_text().replace('"lc_nmirror_follower"', '"lc_nmirror_input"')
    with pytest.raises(lc.HarnessError, match="no subcircuit lc_nmirror_input"):
        lc.read_attempt(attempt(tmp_path, toml=toml))


def test_cell_without_ibias_port_fails(tmp_path):
    cut = lambda text: text.replace(".subckt lc_pmirror in out ibias VDD VSS", ".subckt lc_pmirror in out VDD VSS")  # noqa: E731
    with pytest.raises(lc.HarnessError, match="lc_pmirror has ports in out VDD VSS"):
        lc.read_attempt(attempt(tmp_path, cells=cut))


def test_loop_variant_without_lb_fails(tmp_path):
    cut = lambda text: text.replace("VDD VSS lf lb", "VDD VSS lf")  # noqa: E731
    with pytest.raises(lc.HarnessError, match="lc_nmirror_follower has ports in out ibias VDD VSS lf,"):
        lc.read_attempt(attempt(tmp_path, cells=cut))


def test_ideal_element_in_a_cell_fails(tmp_path):
    add = lambda text: text.replace("XCX  in    VSS   cap_cmim w=18u l=18u\n.ends lc_nmirror\n",  # noqa: E731
                                    "CX in VSS 0.5p\n.ends lc_nmirror\n")
    with pytest.raises(lc.HarnessError, match="non-kit element"):
        lc.read_attempt(attempt(tmp_path, cells=add))


def test_garbled_toml_fails(tmp_path):
    with pytest.raises(lc.HarnessError, match="attempt.toml"):
        lc.read_attempt(attempt(tmp_path, toml='name = "x\nibias_ua = 0.5\n'))


@pytest.mark.parametrize("root, message", [("", "PDK_ROOT is not set"), ("/nokit", "no ihp-sg13g2 under PDK_ROOT=/nokit")])
def test_make_without_kit_fails(root, message):
    r = subprocess.run(["make", "-s", "-C", str(HERE), "pdk", f"PDK_ROOT={root}"], capture_output=True, text=True)
    assert r.returncode != 0
    assert message in r.stderr


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(lc.HarnessError, match="unknown corner in tt,ff_warm"):
        lc.main(attempt(tmp_path), only=["tt", "ff_warm"])


# NGSPICE

def kit_root():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the run cannot be made")
    try:
        return lc.pdk_root()
    except SystemExit as err:
        pytest.fail(str(err))


def run_one(run, deck, lines, root):
    lc.stage(run, DRAWN / "cells.spice")
    lc.write_deck(run, deck, lines, root)
    lc.run_decks(run, [deck], jobs=1)


def mc_ratio(tmp_path, seed):
    root = kit_root()
    run = tmp_path / f"seed{seed}"
    run_one(run, "mc_tt.sp", lc.mc_deck("tt", "mos_tt", 27, 1.2, 0.1, samples=1, seed=seed), root)
    return [lc.ratios(run / "tt_mc.txt", "mc_tt.sp", pol, samples=1)[0] for pol in "np"]


def test_seed_fixes_the_draws(tmp_path):
    first = mc_ratio(tmp_path / "a", 1)
    again = mc_ratio(tmp_path / "b", 1)
    other = mc_ratio(tmp_path / "c", 2)
    assert first == again
    assert first[0] != other[0] and first[1] != other[1]


def test_drawn_nmos_range_error_at_ff_hot(tmp_path):
    # +65.801 % is the topology study's candidate C, NMOS, ff_hot (doc/topology-sg13g2.md, section 8)
    root = kit_root()
    lines = lc.main_deck("ff_hot", "mos_ff", 125, 1.32, 0.1, steps=False)
    run_one(tmp_path, "lc_ff_hot.sp", lines, root)
    dc, _ = lc.vectors(tmp_path / "ff_hot_dc.txt", "lc_ff_hot.sp")
    assert lc.worst(lc.errors(dc, "n"))[0] == pytest.approx(65.801, abs=0.05)


def test_error_line_in_a_log_fails(tmp_path):
    bad = (CASES / "low_current_125c" / "bad_control.sp").read_text()
    (tmp_path / "bad.sp").write_text(bad)
    (tmp_path / "good.sp").write_text(bad.replace("alter r1 resistance=\n", ""))
    lc.run_decks(tmp_path, ["good.sp"], jobs=1)
    assert (tmp_path / "bad_control_out.txt").is_file()
    with pytest.raises(lc.HarnessError, match=r"ngspice error in .*bad.log \(.*bad.sp\): Error: no assignment found"):
        lc.run_decks(tmp_path, ["bad.sp"], jobs=1)


def test_transient_op_fallback_in_a_log_fails(tmp_path):
    log = tmp_path / "mc_tt.log"
    log.write_text("Note: Starting source stepping\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(lc.HarnessError, match="Transient op started"):
        lc.check_log("lc_tt.sp", log)
    assert lc.check_log("mc_tt.sp", log, fallback_ok=True) is True
    log.write_text("Note: Transient op started\nError: no such vector\n")
    with pytest.raises(lc.HarnessError, match="Transient op started"):
        lc.check_log("mc_tt.sp", log, fallback_ok=True)
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert lc.check_log("lc_tt.sp", log) is False
    assert lc.check_log("mc_tt.sp", log, fallback_ok=True) is False


def test_missing_or_nan_output_fails(tmp_path):
    with pytest.raises(lc.HarnessError, match="wrote no"):
        lc.vectors(tmp_path / "x.txt", "x.sp")
    (tmp_path / "x.txt").write_text(" v-sweep i(vni)\n 0 nan\n 1 2\n")
    with pytest.raises(lc.HarnessError, match="not a number"):
        lc.vectors(tmp_path / "x.txt", "x.sp")


def test_loop_gain_against_voltage_injection(tmp_path):
    # A series source between lb and lf reads the same T while the follower's source (lb) is a far lower
    # impedance than the gates it drives (lf). That holds to 0.5 % at 10 nA (crossing near 72 kHz); at
    # 100 nA (440 kHz) the gate capacitance moves the series reading by about 4 %.
    root = kit_root()
    found, _, _ = lc.read_attempt(LOOPED)
    lines = lc.loop_deck("tt", "mos_tt", 27, 1.2, found["ibias_ua"], found["loop"])
    series = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "LC" and words[0][1:].startswith("g0x"):
            continue
        if words and words[0].startswith("Vg0x") and words[0].endswith("A"):
            tag = words[0][1:-1]
            line = f"{words[0]} lb{tag} lf{tag} dc 0 ac 1"
        series.append(line)
    figures = {}
    for name, deck in (("inductor", lines), ("series", series)):
        run = tmp_path / name
        lc.stage(run, LOOPED / "cells.spice")
        lc.write_deck(run, "loop_tt.sp", deck, root)
        lc.run_decks(run, ["loop_tt.sp"], jobs=1)
        figures[name] = [lc.margin(*lc.read_ac(run / f"tt_loop0_{j}.txt")) for j in (0, 1)]
    for (fu, pm, t0, _), (fu_v, pm_v, t0_v, _), tolerance in zip(figures["inductor"], figures["series"], (0.01, 0.05)):
        assert fu is not None and fu_v is not None
        assert fu == pytest.approx(fu_v, rel=tolerance)
        assert pm == pytest.approx(pm_v, abs=1)
        assert t0 == pytest.approx(t0_v, rel=1e-3)


def test_drawn_monte_carlo_against_the_topology_run():
    # Two 40-sample runs of the same cells with other bench copies around them, so the draws differ:
    # each sigma scatters by about 11 %, and a factor of 2 falls far outside 0.6 .. 1.6.
    drawn = (ROOT / "study" / "low_current_125c" / "drawn" / "results.txt").read_text()
    topo = (ROOT / "study" / "topology_sg13g2" / "results.txt").read_text()
    for pol, kind in (("N", "nmos"), ("P", "pmos")):
        ours = float(re.search(rf"^sigma/mean, % {pol}\s+(\S+)", drawn, re.M).group(1))
        theirs = float(re.search(rf"^tt\s+unit c self-cascode, drawn {kind}\s+(\S+)", topo, re.M).group(1))
        assert 0.6 < ours / theirs < 1.6, (pol, ours, theirs)
