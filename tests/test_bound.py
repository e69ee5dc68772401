import re
import sys

import numpy as np
import pytest

from conftest import ROOT, run_ngspice
from sutmirrorlib import describe, netlist

BOUND = ROOT / "study" / "low_current_125c" / "bound"
sys.path.insert(0, str(ROOT / "study"))
sys.path.insert(0, str(BOUND))
import run_bound as rb  # noqa: E402

RESULTS = BOUND / "results.txt"
STACK8 = "0.15/0.13_x8s"
CORNERS = {"ff_hot": ("mos_ff", 125, 1.32), "ss_cold": ("mos_ss", -40, 1.08)}


# KNEE

def saturating(v, vk, i0=2.41e-6, slope=0.05):
    # linear below vk, then a saturation line with a small slope
    sat = i0 * (1 + slope * v)
    return np.where(v < vk, sat * v / vk, sat)


def test_knee_of_a_clean_curve():
    v = np.arange(0, 1.0801, 0.005)
    i = saturating(v, 0.2)
    assert rb.output_knee(v, i, (0.6, 0.9)) == pytest.approx(0.2, abs=1e-9)


def test_knee_one_point_just_past_one_percent():
    v = np.arange(0, 1.0801, 0.005)
    i = saturating(v, 0.2)
    at = int(round(0.4 / 0.005))
    inside, outside = i.copy(), i.copy()
    inside[at] *= 0.9901
    outside[at] *= 0.9899
    assert rb.output_knee(v, inside, (0.6, 0.9)) == pytest.approx(0.2, abs=1e-9)
    assert rb.output_knee(v, outside, (0.6, 0.9)) == pytest.approx(0.405, abs=1e-9)


def test_knee_refuses_triode_over_the_fit_window():
    v = np.arange(0, 1.0801, 0.005)
    assert rb.output_knee(v, saturating(v, 1.0), (0.6, 0.9)) is None


@pytest.mark.parametrize("change", ["nan", "decreasing", "short", "window"])
def test_knee_garbled_sweep_fails(change):
    v = np.arange(0, 1.0801, 0.005)
    i = saturating(v, 0.2)
    fit = (0.6, 0.9)
    if change == "nan":
        i[10] = np.nan
    elif change == "decreasing":
        v = v[::-1]
    elif change == "short":
        v, i = v[:2], i[:2]
    else:
        fit = (1.2, 1.5)
    with pytest.raises(ValueError):
        rb.output_knee(v, i, fit)


# ERROR, SIGMA, WORST AND BEST

def test_error_and_sigma():
    assert rb.error_pct(10.5e-9, 10e-9) == pytest.approx(5.0)
    assert rb.error_pct(9.5e-9, 10e-9) == pytest.approx(-5.0)
    with pytest.raises(ValueError):
        rb.error_pct(1e-9, 0.0)
    assert rb.sigma_pct([0.99, 1.01]) == pytest.approx(np.sqrt(2) * 1.0, rel=1e-6)
    for bad in ([1.0], [1.0, np.nan], [1.0, -1.0]):
        with pytest.raises(ValueError):
            rb.sigma_pct(bad)


# 12:17 by hand: sigma of one unit 2 % / sqrt(2), times sqrt(1/12 + 1/17) = sqrt(0.14216) = 0.37704
def test_sigma_1217_scaling_by_hand():
    assert rb.sigma_1217(2.0) == pytest.approx(1.41421 * 0.37704, rel=1e-4)


def test_worst_in_both_orders():
    assert rb.worst([1.0, -3.0, 2.0]) == -3.0
    assert rb.worst([2.0, -3.0, 1.0]) == -3.0
    assert rb.worst([-1.0, 3.0]) == 3.0
    assert rb.worst([3.0, -1.0]) == 3.0
    assert rb.worst([None, -0.5]) == -0.5
    with pytest.raises(ValueError):
        rb.worst([None])


def row(diode, err):
    return {"diode": diode, "err_plain": err}


def test_best_fitting_in_both_orders_and_just_past_the_share():
    a, b = row(0.70, 5.0), row(0.71, -2.0)
    assert rb.best_fitting([a, b], 0.72) is b
    assert rb.best_fitting([b, a], 0.72) is b
    assert rb.best_fitting([a, b], 0.7099) is a
    assert rb.best_fitting([a, b], 0.6999) is None
    assert rb.best_fitting([row(None, 0.1), a], 0.72) is a


def test_fits_just_past():
    assert rb.fits(0.72, 0.72)
    assert not rb.fits(0.7201, 0.72)
    assert not rb.fits(None, 0.72)


def test_split_fits_the_budget():
    for kit, shares in rb.SPLITS.items():
        for diode, compliance in shares.values():
            assert diode + compliance <= rb.budget(kit) + 1e-9
    assert rb.budget("sg13g2") == pytest.approx(0.98)
    assert rb.budget("sky130") == pytest.approx(1.50)
    assert not rb.split_fits("sg13g2", 0.72, 0.2601)
    assert rb.split_fits("sg13g2", 0.72, 0.26)


def drawn(kit, pol, knee):
    return {"kit": kit, "pol": pol, "kind": "drawn", "knee": knee}


def test_check_split_refuses_a_share_under_the_drawn_knee(monkeypatch):
    rows = [drawn("sg13g2", "p", 0.19), drawn("sg13g2", "n", 0.29)]
    monkeypatch.setattr(rb, "SPLITS", {"sg13g2": {"n": (0.79, 0.19), "p": (0.69, 0.29)}})
    rb.check_split(rows)
    for knee_p, knee_n in ((0.1901, 0.29), (0.19, 0.2901), (None, 0.29)):
        with pytest.raises(SystemExit):
            rb.check_split([drawn("sg13g2", "p", knee_p), drawn("sg13g2", "n", knee_n)])
    monkeypatch.setattr(rb, "SPLITS", {"sg13g2": {"n": (0.80, 0.19), "p": (0.69, 0.29)}})
    with pytest.raises(SystemExit):
        rb.check_split(rows)


# RESULTS FILE

GOOD_HEAD = rb.UNIT_COLUMNS + "\n"
GOOD_ROW = ("sg13g2 n 0.15/0.13_x8s 0.8810 0.200 0.430c 0.1290 1.2286 +7.168 -0.001 +0.201 +4.291 +1.000 +7.168 "
            "5.000 1.893 - - yes no\n")


def test_read_units():
    rows = rb.read_units(GOOD_HEAD + GOOD_ROW)
    assert rows[0]["err_plain"] == pytest.approx(7.168)
    assert rows[0]["knee_eq_V"] == pytest.approx(0.43)
    assert rows[0]["sig_ss"] is None
    assert rows[0]["diode_fit"] == "yes"


@pytest.mark.parametrize("text", [
    GOOD_ROW,                                              # no table head
    GOOD_HEAD,                                             # empty table
    GOOD_HEAD + GOOD_ROW.replace(" +7.168 ", " 7,168 ", 1),  # not a number
    GOOD_HEAD + GOOD_ROW.replace(" yes", ""),              # a field short
    GOOD_HEAD + GOOD_ROW.replace(" no\n", " maybe\n"),     # flag garbled
])
def test_garbled_results_fail(text):
    with pytest.raises(rb.BadResults):
        rb.read_units(text)


def test_missing_results_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        rb.read_units((tmp_path / "results.txt").read_text())


def committed():
    text = RESULTS.read_text()
    head = text.splitlines()[0]
    assert re.search(r"\d{4}-\d\d-\d\d, ngspice-\d+", head), head
    return {(r["kit"], r["pol"], r["unit"]): r for r in rb.read_units(text)}


def test_committed_results_hold_every_unit():
    rows = committed()
    for kit in ("sg13g2", "sky130"):
        for pol in ("n", "p"):
            assert sum(1 for k in rows if k[0] == kit and k[1] == pol) >= 20


# SECOND SIMULATION
# One unit of the bound, 0.15/0.13 um x 8 in series, from a deck written apart, at ff_hot and ss_cold.

def run_check(tmp_path, corner):
    section, temp, vdd = CORNERS[corner]
    cells = "".join(netlist.subckt(describe.load_cell(c, "sg13g2")) for c in ("unit_nmirror", "unit_pmirror"))
    out = run_ngspice(tmp_path, "bound_stack8.sp", cells, "ihp-sg13g2", folder="low_current_125c",
                      values={"CORNER": corner, "SECTION": section, "TEMP": temp, "VDD": vdd, "VMID": vdd / 2})
    found = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    for key in ("err_plain", "err_equal", "err_10mv", "err_probe", "ioff_na", "vload", "vdiode_full"):
        if key not in found:
            pytest.fail(f"ngspice printed no {key}")
    sweep = np.loadtxt(tmp_path / "sweep.txt", skiprows=1)
    cascode = np.loadtxt(tmp_path / "cascode.txt", skiprows=1)[::-1]
    return {k: float(v) for k, v in found.items()}, sweep, cascode


def test_stack8_hot_against_second_simulation(tmp_path):
    bound = committed()[("sg13g2", "n", STACK8)]
    check, _, _ = run_check(tmp_path, "ff_hot")
    print(f"bound {bound['err_plain']:+.3f} %, check {check['err_plain']:+.3f} %")
    assert check["err_plain"] == pytest.approx(bound["err_plain"], rel=0.05)
    assert check["err_probe"] == pytest.approx(bound["err_probe"], rel=0.05)
    assert check["ioff_na"] == pytest.approx(bound["Ioff_nA"], rel=0.05)
    assert check["err_10mv"] == pytest.approx(bound["err_10mV"], rel=0.05)
    assert check["vload"] == pytest.approx(bound["Vload_V"], abs=0.002)
    assert abs(check["err_equal"] - bound["err_equal"]) < 0.02


def test_stack8_cold_against_second_simulation(tmp_path):
    bound = committed()[("sg13g2", "n", STACK8)]
    check, sweep, cascode = run_check(tmp_path, "ss_cold")
    knee = rb.output_knee(sweep[:, 0], sweep[:, 1], rb.FIT["sg13g2"])
    knee_eq = rb.output_knee(cascode[:, 0], cascode[:, 1], rb.FIT["sg13g2"])
    print(f"diode {bound['diode_V']:.4f} / {check['vdiode_full']:.4f} V, knee {bound['knee_V']} / {knee} V, "
          f"equal-drain knee {bound['knee_eq_V']} / {knee_eq} V")
    assert check["vdiode_full"] == pytest.approx(bound["diode_V"], abs=0.005)
    assert knee == pytest.approx(bound["knee_V"], abs=0.011)
    assert knee_eq == pytest.approx(bound["knee_eq_V"], abs=0.011)


# PELGROM BY HAND
# A 1:1 pair of 2/5 um sg13_lv_nmos at 100 nA, tt, where W/L = 0.4 keeps it in weak inversion: the
# kit's 3.9 mV um and 0.5 % um over sqrt(10 um2), 4 nm of width and 2 nm of length, with the
# weak-inversion gm/I of 1/(n U_T), n = 1.3. 40 samples leave about 11 % of spread.

def test_pair_sigma_against_pelgrom_by_hand():
    w, l = 2.0, 5.0
    area = w * l
    unit = np.sqrt((3.9e-3 / np.sqrt(area) / (1.3 * 0.02585)) ** 2 + (0.005 / np.sqrt(area)) ** 2
                   + (4e-3 / w) ** 2 + (2e-3 / l) ** 2)
    hand = np.sqrt(2) * unit * 100
    mc = committed()[("sg13g2", "n", "2/5")]["sig_tt"]
    print(f"hand {hand:.3f} %, Monte Carlo {mc:.3f} %")
    assert mc == pytest.approx(hand, rel=0.3)


def test_log_check_refuses_errors_and_the_transient_fallback():
    rb.check_log("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 1\n", "deck.sp")
    for line in ("Error: no such vector i(vx)", "Note: Transient op started", "doAnalyses: no convergence"):
        with pytest.raises(SystemExit):
            rb.check_log("Note: Starting dynamic gmin stepping\n" + line + "\n", "deck.sp")
