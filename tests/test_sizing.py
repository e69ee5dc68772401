import math

import numpy as np
import pytest

from sutmirrorlib import sizing
from sutmirrorlib.sizing import Budget, Mirror, Point, SizingError, Unit

TEMPS = {"tt": 27.0, "ss_cold": -40.0, "ss_hot": 125.0, "ff_cold": -40.0, "ff_hot": 125.0}
VDD = {"tt": 1.8, "ss_cold": 1.6, "ss_hot": 1.6, "ff_cold": 1.95, "ff_hot": 1.95}


def device(kind_, corner_, l, **over):
    kind, corner = kind_, corner_
    entry = {"kind": kind, "corner": corner, "temp": TEMPS[corner], "vdd": VDD[corner], "w": 1.0, "l": l,
             "i0": 1e-5 / l, "vt": 0.7, "n": 1.3, "dn": 0.0, "sigma": 0.0, "lam": 0.0, "theta": 0.0,
             "cgg": [[1e-10, 1e-15 * l], [1e-9, 1e-15 * l], [1e-8, 1e-15 * l], [1e-7, 1e-15 * l]],
             "cdd": 0.0, "ijd": [[0.05, 1e-18], [VDD[corner] / 2, 1e-18], [VDD[corner], 1e-18]]}
    entry.update(over)
    return entry


def toml_value(v):
    if isinstance(v, str):
        return f'"{v}"'
    if isinstance(v, list):
        return "[" + ", ".join(toml_value(x) for x in v) + "]"
    return repr(v)


# a made-up kit of square-law-free fingers with known answers
def table_text(devices=None, head='kit = "synthetic"\nrun = "hand-written test table"\n',
               mismatch="[mismatch.nmos]\navt_mv_um = 4.0\nabeta_pct_um = 1.0\n"
                        "[mismatch.pmos]\navt_mv_um = 5.0\nabeta_pct_um = 1.0\n", **over):
    if devices is None:
        devices = [device(k, c, l, **over) for k in ("nmos", "pmos") for c in sizing.CORNERS for l in (1.0, 4.0)]
    parts = [head, mismatch]
    for d in devices:
        parts.append("[[device]]\n" + "".join(f"{k} = {toml_value(v)}\n" for k, v in d.items()))
    return "\n".join(parts)


NO_GEOMETRY = {"nmos": (0.0, 0.0, "none"), "pmos": (0.0, 0.0, "none")}


def table(geometry=NO_GEOMETRY, **over):
    t = sizing.parse_table(table_text(**over), "synthetic")
    t.attach_geometry(geometry)
    return t


NUNIT = Unit("nmos", 1.0, 4.0, 4)
PUNIT = Unit("pmos", 1.0, 4.0, 4)


# TABLE READING

def test_table_reads():
    t = table()
    assert t.sizes("nmos") == [(1.0, 1.0), (1.0, 4.0)]
    assert t.mismatch["pmos"].avt == pytest.approx(5e-3)
    assert t.finger("nmos", "ff_hot", 1.0, 4.0).temp == 125.0


@pytest.mark.parametrize("text, message", [
    ("kit = [", "garbled"),
    ('run = "x"\n', "missing 'kit'"),
    ('kit = "synthetic"\nrun = "x"\n', r"missing \[mismatch\]"),
])
def test_table_garbled_or_missing_header_fails(text, message):
    with pytest.raises(SizingError, match=message):
        sizing.parse_table(text)


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no parameter table"):
        sizing.load_table(tmp_path / "params_nokit.toml")


@pytest.mark.parametrize("over, message", [
    ({"i0": -1e-6}, "'i0' must be positive"),
    ({"n": 0.9}, "slope factor below 1"),
    ({"vt": "0.4"}, "'vt' is not a finite number"),
    ({"vt": float("nan")}, "'vt' is not a finite number"),
    ({"corner": "sf"}, "unknown corner"),
    ({"kind": "npn"}, "kind must be"),
    ({"extra": 1.0}, "unknown keys"),
    ({"cgg": [[1e-9, 1e-15]]}, "at least two"),
    ({"cgg": [[1e-8, 1e-15], [1e-9, 1e-15]]}, "must rise"),
    ({"cgg": [[1e-9, -1e-15], [1e-8, 1e-15]]}, "positive"),
])
def test_table_bad_entry_fails(over, message):
    with pytest.raises(SizingError, match=message):
        table(**over)


def test_table_missing_parameter_fails():
    devices = [device(k, c, l) for k in ("nmos", "pmos") for c in sizing.CORNERS for l in (1.0, 4.0)]
    del devices[3]["lam"]
    with pytest.raises(SizingError, match="missing 'lam'"):
        table(devices=devices)


def test_table_hole_in_grid_fails():
    devices = [device(k, c, l) for k in ("nmos", "pmos") for c in sizing.CORNERS for l in (1.0, 4.0)]
    devices = [d for d in devices if not (d["corner"] == "ss_hot" and d["l"] == 4.0 and d["kind"] == "pmos")]
    with pytest.raises(SizingError, match="pmos at ss_hot lacks sizes"):
        table(devices=devices)


def test_table_twice_fails():
    devices = [device(k, c, l) for k in ("nmos", "pmos") for c in sizing.CORNERS for l in (1.0, 4.0)]
    with pytest.raises(SizingError, match="given twice"):
        table(devices=devices + devices[:1])


def test_unknown_size_fails():
    with pytest.raises(SizingError, match="no fit for nmos w=2"):
        table().finger("nmos", "tt", 2.0, 4.0)


# DEVICE MODEL AGAINST HAND FIGURES

def test_finger_at_threshold_and_slope():
    f = table().finger("nmos", "tt", 1.0, 1.0)
    ut = sizing.thermal_voltage(27.0)
    # saturated, vg = vt: i0 ln^2 2
    assert f.current(0.7, 0.0, 1.0) == pytest.approx(1e-5 * math.log(2) ** 2, rel=1e-9)
    # weak inversion: a decade per n UT ln 10
    low = f.current(0.2, 0.0, 1.0)
    assert f.current(0.2 + 1.3 * ut * math.log(10), 0.0, 1.0) / low == pytest.approx(10.0, rel=0.01)
    # the drain at 2 UT keeps 1 - e^-2 of the saturated current
    assert f.current(0.2, 0.0, 2 * ut) / low == pytest.approx(1 - math.exp(-2), rel=0.01)


# BUDGET JUDGEMENT

@pytest.mark.parametrize("sense, values, corner", [
    ("max", {"tt": 1.0, "ss_hot": 2.0}, "ss_hot"),
    ("max", {"tt": 2.0, "ss_hot": 1.0}, "tt"),
    ("abs", {"tt": -3.0, "ff_hot": 2.0}, "tt"),
    ("abs", {"tt": 2.0, "ff_hot": -3.0}, "ff_hot"),
    ("min", {"ss_cold": -0.1, "ss_hot": 0.2}, "ss_cold"),
    ("min", {"ss_cold": 0.2, "ss_hot": -0.1}, "ss_hot"),
    ("max", {"tt": 1.0, "ff_cold": 1.0}, "tt"),
])
def test_worst_corner_either_order(sense, values, corner):
    assert sizing.worst(values, sense)[0] == corner


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        sizing.worst({}, "max")


def test_worst_keeps_a_failed_figure():
    assert sizing.worst({"tt": 1.0, "ss_hot": math.nan}, "max")[0] == "ss_hot"


@pytest.mark.parametrize("sense, limit, at, past", [
    ("max", 3.45, 3.45, 3.4501),
    ("abs", 0.5, -0.5, -0.5001),
    ("min", 0.0, 0.0, -0.0001),
    ("min", 0.83, 0.83, 0.8299),
])
def test_budget_just_past_limit(sense, limit, at, past):
    assert Budget("b", "", limit, sense, figure=at).met
    assert not Budget("b", "", limit, sense, figure=past).met
    assert not Budget("b", "", limit, sense, figure=math.nan).met


def test_signed_worst_either_order():
    assert list(sizing.signed_worst(np.array([[0.1, -0.3, 0.2], [0.4, -0.3, 0.2]]))) == [-0.3, 0.4]


# MIRROR MODEL AGAINST HAND CALCULATIONS

# Weak inversion with channel-length modulation only: the copy error is lam (vout - vin) / (1 + lam vin).
def test_simple_mirror_error_from_drain_difference():
    t = table(lam=0.05)
    p = Point(t, [Mirror(NUNIT)], [PUNIT], "tt")
    dc = p.dc([1e-8])
    vin, vout = float(dc["vin"][0, 0]), float(dc["vout"][0, 0])
    hand = 100.0 * 0.05 * (vout - vin) / (1.0 + 0.05 * vin)
    assert float(dc["err_pct"][0, 0]) == pytest.approx(hand, rel=0.01)
    assert hand > 1.0


def test_ratio_and_sign_of_weights():
    w = sizing.weights(table(), NUNIT, PUNIT, "tt")
    assert w["unit1_n"] == pytest.approx([1.0] * 3, abs=1e-3)
    assert w["w1217_p"] == pytest.approx([12 / 17] * 3, abs=1e-3)
    assert w["neg"] == pytest.approx([-1.0] * 3, abs=1e-3)
    assert w["tap"] == pytest.approx([1.0] * 3, abs=1e-3)


# A weak-inversion diode stepped 10 to 100 nA needs ln(0.991/0.009) + ln 9 = 6.90 tau(100 nA).
def test_step_is_six_point_nine_tau():
    t = table()
    p = Point(t, [Mirror(NUNIT)], [PUNIT], "tt")
    settle = float(p.step(1e-8, 1e-7)[0])
    tau = float(p.tau(1e-7)[0])
    assert settle / tau == pytest.approx(6.90, rel=0.03)
    cap = 2 * 4 * 4e-15
    root = 0.1      # sqrt of ic = 100 nA / (4 x 2.5 uA)
    gm = 1e-7 * (1 - math.exp(-root)) / (1.3 * sizing.thermal_voltage(27.0) * root)
    assert tau == pytest.approx(cap / gm, rel=0.01)


def test_step_down_settles_too():
    p = Point(table(), [Mirror(NUNIT)], [PUNIT], "tt")
    assert 0.0 < float(p.step(1e-7, 1e-8)[0]) < math.inf


def test_mismatch_of_ratio():
    t = table()
    p = Point(t, [Mirror(NUNIT, 17, 12)], [PUNIT], "tt")
    sigma = float(p.sigma_ratio(1e-9)[0])
    ut = sizing.thermal_voltage(27.0)
    unit = math.hypot(4e-3 / (1.3 * ut), 0.01) / math.sqrt(1.0 * 4.0 * 4)      # deep weak inversion
    assert sigma == pytest.approx(unit * math.sqrt(1 / 17 + 1 / 12), rel=0.02)


# BUDGETS OF A CANDIDATE

def budget(rows, name):
    return next(b for b in rows if b.name == name)


def test_off_current_budget_just_past():
    # i0 sets the unit's current at vgs = 0; 4 fingers of l = 4 um
    t = table()
    share = budget(sizing.evaluate(t, [Mirror(NUNIT)], [PUNIT])[0],
                   "off current of a unit, share of its least current")
    assert share.corner in ("ss_hot", "ff_hot")
    off = Point(t, [Mirror(NUNIT)], [PUNIT], share.corner).off_current()[0]
    assert share.figure == pytest.approx(100.0 * off / 1e-8, rel=1e-6)
    leaky = table(vt=0.3)
    assert not budget(sizing.evaluate(leaky, [Mirror(NUNIT)], [PUNIT])[0],
                      "off current of a unit, share of its least current").met


def test_leaky_unit_misses_the_range_and_tight_unit_meets_it():
    good = sizing.evaluate(table(), [Mirror(NUNIT)], [PUNIT])[0]
    assert budget(good, "error, worst 10 nA..1 uA").met
    bad = sizing.evaluate(table(lam=0.05), [Mirror(NUNIT)], [PUNIT])[0]
    err = budget(bad, "error, worst 10 nA..1 uA")
    assert not err.met and abs(err.figure) > 0.5


def test_pick_prefers_met_then_area_either_order():
    t = table(lam=0.01)
    small, large = Unit("nmos", 1.0, 1.0, 4), Unit("nmos", 1.0, 4.0, 4)
    for order in ([small, large], [large, small]):
        ranked = sizing.pick(t, "nmos", PUNIT, units=order)
        met = [sizing.feasible(r) for _, r in ranked]
        assert met == sorted(met, reverse=True)
        if all(met):
            assert ranked[0][0].unit == small


def test_role_unknown_fails():
    with pytest.raises(SizingError, match="unknown role"):
        sizing.evaluate(table(), [Mirror(NUNIT)], [PUNIT], role="butterfly")


# CLI

def test_cli_missing_table_fails(tmp_path, capsys):
    assert sizing.main(["--kit", "sky130", "--table", str(tmp_path / "none.toml")]) == 2
    assert "no parameter table" in capsys.readouterr().err


def test_cli_garbled_table_fails(tmp_path, capsys):
    bad = tmp_path / "params.toml"
    bad.write_text("kit = 'sky130'\nrun = \n")
    assert sizing.main(["--kit", "sky130", "--table", str(bad)]) == 2
    assert "garbled parameter table" in capsys.readouterr().err


def test_cli_wrong_kit_table_fails(tmp_path, capsys):
    path = tmp_path / "params.toml"
    path.write_text(table_text())
    assert sizing.main(["--kit", "sky130", "--table", str(path)]) == 2
    assert "table of synthetic" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["nmos,2,1,1,10u", "npn,2,1,1,10u,1p", "nmos,2,1,1,ten,1p"])
def test_bad_follower_fails(text):
    with pytest.raises(SizingError):
        sizing.parse_follower(text)


def test_rank_fewer_misses_first_either_order():
    one = [Budget("a", "", 1.0, "max", figure=5.0), Budget("b", "", 1.0, "max", figure=0.5)]
    two = [Budget("a", "", 1.0, "max", figure=1.5), Budget("b", "", 1.0, "max", figure=1.5)]
    small, large = Mirror(Unit("nmos", 1.0, 1.0, 4)), Mirror(Unit("nmos", 1.0, 4.0, 4))
    assert sizing.rank_key(small, one) < sizing.rank_key(large, two)
    assert sizing.rank_key(large, one) < sizing.rank_key(small, two)
    met = [Budget("a", "", 1.0, "max", figure=0.5)]
    assert sizing.rank_key(small, met) < sizing.rank_key(large, met)
    assert sizing.rank_key(large, met) < sizing.rank_key(small, one)


def test_rank_hard_misses_first_either_order():
    soft = [Budget("error, worst 10 nA..1 uA", "%", 0.5, "abs", figure=9.0),
            Budget("off current of a unit, share of its least current", "%", 1.5, "max", figure=9.0)]
    hard = [Budget("headroom margin at 2.41 uA", "V", 0.0, "min", scale=0.1, figure=-0.01)]
    small, large = Mirror(Unit("nmos", 1.0, 1.0, 4)), Mirror(Unit("nmos", 1.0, 4.0, 4))
    assert sizing.rank_key(small, soft) < sizing.rank_key(large, hard)
    assert sizing.rank_key(large, soft) < sizing.rank_key(small, hard)


@pytest.mark.parametrize("ijd, message", [
    ([[0.05, 1e-18]], "at least two"),
    ([[0.9, 1e-18], [0.05, 1e-18]], "must rise"),
    ([[0.0, 1e-18], [0.9, 1e-18]], "must rise"),
    ([[0.05, -1e-18], [0.9, 1e-18]], ">= 0"),
])
def test_table_bad_leakage_fails(ijd, message):
    with pytest.raises(SizingError, match=message):
        table(ijd=ijd)


def test_leakage_grid_must_agree():
    devices = [device(k, c, l) for k in ("nmos", "pmos") for c in sizing.CORNERS for l in (1.0, 4.0)]
    devices[1]["ijd"] = [[0.1, 1e-18], [0.9, 1e-18], [1.8, 1e-18]]
    with pytest.raises(SizingError, match="voltages of the other nmos entries"):
        table(devices=devices)


def test_leakage_interpolates_and_holds_flat():
    t = table(ijd=[[0.05, 1e-12], [0.9, 2e-12], [1.8, 4e-12]])
    stack = sizing.Stack(t, [NUNIT], "tt", 1)
    leak = stack.leakage(np.array([[0.025, 0.9, 1.35, 3.0]]))[0] / 4
    assert leak == pytest.approx([0.5e-12, 2e-12, 3e-12, 4e-12])


# BUFFERED GATE

FOLLOWER = sizing.Follower("nmos", 1.0, 1.0, 1, 1e-6, 1e-12)


def test_follower_lifts_the_input_by_its_own_vgs():
    t = table()
    p = Point(t, [Mirror(NUNIT, follower=FOLLOWER)], [PUNIT], "tt")
    vg = p.gate(1e-7)
    lift = float(p.lift(vg)[0, 0])
    follower = t.finger("nmos", "tt", 1.0, 1.0)
    assert lift > 0.3
    assert follower.current(float(vg[0, 0]) + lift, float(vg[0, 0]), 1.8) == pytest.approx(1e-6, rel=1e-6)


def test_more_input_capacitance_damps_more():
    t = table()
    small = Point(t, [Mirror(NUNIT, follower=FOLLOWER)], [PUNIT], "tt").damping(1e-6)[0]
    large = Point(t, [Mirror(NUNIT, follower=sizing.Follower("nmos", 1.0, 1.0, 1, 1e-6, 4e-12))],
                  [PUNIT], "tt").damping(1e-6)[0]
    assert large / small == pytest.approx(2.0, rel=0.05)


def test_buffered_mirror_has_its_own_budgets():
    rows = sizing.evaluate(table(), [Mirror(NUNIT, follower=FOLLOWER)], [PUNIT])[0]
    names = [b.name for b in rows]
    assert "loop damping, 10 nA and 1 uA" in names
    assert "input drain over its knee at 10 nA" in names
    assert "off current of a unit, share of its least current" not in names
    assert budget(rows, "input drain over its knee at 10 nA").met
