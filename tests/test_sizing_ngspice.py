import re

import pytest

from conftest import CASES, ROOT
from refdecks import CURRENTS, run_range_end, run_reference
from sutmirrorlib import describe, sizing

NOMINAL = {"unit1_n": 1.0, "unit1_p": 1.0, "w1217_n": 12 / 17, "w1217_p": 12 / 17, "neg": -1.0, "tap": 1.0}
SHARE = 0.05        # of the weight
STEP_SHARE = 0.30   # of ngspice's 1 % time

# Model figures that miss ngspice, listed with what was seen; each still fails for real if the
# miss changes sign (strict xfail).
MISSES = {}

_reference = {}


def reference(kit, tmp_path_factory):
    if kit not in _reference:
        _reference[kit] = run_reference(tmp_path_factory.mktemp(f"ref_{kit}"), kit)
    return _reference[kit]


def model(kit):
    table = sizing.load_table(CASES / "sizing" / f"params_{kit}.toml")
    nunit = sizing.unit_from_description(describe.load_cell("unit_nmirror", kit))
    punit = sizing.unit_from_description(describe.load_cell("unit_pmirror", kit))
    return table, nunit, punit


def agree(model_value, ngspice_value, nominal, share=SHARE):
    return abs(model_value - ngspice_value) <= share * abs(nominal)


def test_agree_catches_factor_two_and_sign():
    assert agree(0.70, 0.72, 12 / 17)
    assert agree(0.72, 0.70, 12 / 17)
    assert not agree(0.70, 0.70 + 0.036, 12 / 17)
    assert not agree(0.70 + 0.036, 0.70, 12 / 17)
    assert not agree(-1.0, 1.0, -1.0)
    assert not agree(1.0, 2.0, 1.0)
    assert not agree(2.0, 1.0, 1.0)


CASES_W = [(kit, name, i) for kit in ("sky130", "sg13g2") for name in NOMINAL for i in range(3)]


@pytest.mark.parametrize("kit, name, i", [
    pytest.param(k, n, i, marks=pytest.mark.xfail(strict=True, reason=MISSES[(k, n, i)]))
    if (k, n, i) in MISSES else (k, n, i) for k, n, i in CASES_W])
def test_weight_against_ngspice(kit, name, i, tmp_path_factory):
    table, nunit, punit = model(kit)
    weights = sizing.weights(table, nunit, punit, "tt")
    ref = reference(kit, tmp_path_factory)
    sim = ref[f"{name}_{CURRENTS[i]}"]
    got = float(weights[name][i])
    print(f"{kit} {name} at {CURRENTS[i]}: model {got:.6g}, ngspice {sim:.6g}")
    assert agree(got, sim, NOMINAL[name])


@pytest.mark.parametrize("kit, side", [(k, s) for k in ("sky130", "sg13g2") for s in ("n", "p")])
def test_step_against_ngspice(kit, side, tmp_path_factory):
    table, nunit, punit = model(kit)
    unit, load = (nunit, punit) if side == "n" else (punit, nunit)
    got = sizing.step_time(table, unit, load, "tt") * 1e6
    sim = reference(kit, tmp_path_factory)[f"step_{side}_settle_us"]
    print(f"{kit} {side} step: model {got:.4g} us, ngspice {sim:.4g} us")
    assert agree(got, sim, sim, STEP_SHARE)


# RANGE ENDS
# The 12:17 mirror of the range-end probe at 10 nA at 125 C and at 2.41 uA at ss, -40 C, both
# polarities, against the model at the same corners (gmin 1e-15 as the model's fit).

_range_end = {}

RANGE_POINTS = [("ss_hot", "ss_hot", 1e-8), ("ff_hot", "ff_hot", 1e-8), ("ss_cold", "ss_cold", 2.41e-6)]
SKY130_HOT = ("the model's finger carries the junctions of a row-end strip, whose edge on the field "
              "leaks most at 125 C, while the cells' fingers share inner strips, which the library's "
              "netlist gives the range-end deck (design review table, row P4)")
SG13G2_HOT = "leakage-dominated weight at 10 nA, 125 C: the model's junction and off currents are off by up to half"
RANGE_MISSES = {
    ("sky130", "n", "ss_hot"): SKY130_HOT + ": model 0.7706 against 0.7093",
    ("sky130", "n", "ff_hot"): SKY130_HOT + ": model 0.7802 against 0.7114",
    ("sky130", "p", "ss_hot"): SKY130_HOT + ": model 0.7445 against 0.7086",
    ("sky130", "p", "ff_hot"): SKY130_HOT + ": model 0.7555 against 0.7094",
    ("sg13g2", "n", "ss_hot"): SG13G2_HOT + ": model 1.842 against 1.670",
    ("sg13g2", "n", "ff_hot"): SG13G2_HOT + ": model 11.99 against 9.321",
    ("sg13g2", "p", "ss_hot"): SG13G2_HOT + ": model 2.006 against 1.966",
    ("sg13g2", "p", "ff_hot"): SG13G2_HOT + ": model 4.190 against 2.731",
}
RANGE_CASES = [(kit, side, corner) for kit in ("sky130", "sg13g2") for side in ("n", "p")
               for corner, _, _ in RANGE_POINTS]


def range_end(kit, tmp_path_factory):
    if kit not in _range_end:
        _range_end[kit] = run_range_end(tmp_path_factory.mktemp(f"range_{kit}"), kit)
    return _range_end[kit]


@pytest.mark.parametrize("kit, side, corner", [
    pytest.param(*c, marks=pytest.mark.xfail(strict=True, reason=RANGE_MISSES[c])) if c in RANGE_MISSES else c
    for c in RANGE_CASES])
def test_range_end_weight_against_ngspice(kit, side, corner, tmp_path_factory):
    table, nunit, punit = model(kit)
    unit, load = (nunit, punit) if side == "n" else (punit, nunit)
    name, current = next((n, i) for c, n, i in RANGE_POINTS if c == corner)
    got = float(sizing.Point(table, [sizing.Mirror(unit, 17, 12)], [load], corner).dc([current])["iout"][0, 0]
                / current)
    sim = range_end(kit, tmp_path_factory)[f"{name}_g15_{side}_weight"]
    print(f"{kit} {side} 12:17 at {corner}: model {got:.6g}, ngspice {sim:.6g}")
    assert agree(got, sim, 12 / 17)


# HEADROOM
# The headroom margin at 2.41 uA of the SG13G2 unit-mirror study's candidates (f) NMOS and (c)
# PMOS, from its ngspice run (study/sg13g2_unit_mirror/results.txt), against the model.

STUDY = ROOT / "study" / "sg13g2_unit_mirror" / "results.txt"
STUDY_N = sizing.Unit("nmos", 0.3, 15.0, 4, 0.9, 56)
STUDY_P = sizing.Unit("pmos", 0.8, 2.0, 4, 0.5, 16)
MARGIN_SLACK = 0.03     # V


def study_margins(text):
    if "# Headroom at 2.41 uA" not in text:
        raise ValueError("the study's results hold no headroom table")
    section = text.split("# Headroom at 2.41 uA", 1)[1].split("\n\n", 1)[0]
    margins = {}
    for line in section.splitlines():
        m = re.match(r"^(\w+)\s+f 300 um row, NMOS chosen\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", line)
        if m and m.group(1) in sizing.CORNERS:
            if m.group(1) in margins:
                raise ValueError(f"two headroom rows of (f) at {m.group(1)}")
            margins[m.group(1)] = float(m.group(5))
    if sorted(margins) != sorted(sizing.CORNERS):
        raise ValueError(f"headroom rows of (f) found at {sorted(margins)}, not at every corner")
    return margins


def test_study_margins_reading():
    head = "# Headroom at 2.41 uA (design review, finding R5)\n"
    row = "ss_hot   f 300 um row, NMOS chosen   0.539  0.730    0.475  -0.034      -0.367    1.072\n"
    rows = "".join(row.replace("ss_hot", c) for c in sizing.CORNERS)
    assert study_margins(head + rows + "\n" + rows) == {c: -0.034 for c in sizing.CORNERS}
    with pytest.raises(ValueError, match="no headroom table"):
        study_margins(rows)
    with pytest.raises(ValueError, match="not at every corner"):
        study_margins(head + rows.split("\n", 1)[1])
    with pytest.raises(ValueError, match="two headroom rows"):
        study_margins(head + rows + rows)


@pytest.mark.parametrize("corner", sizing.CORNERS)
def test_headroom_against_study(corner):
    table = sizing.load_table(CASES / "sizing" / "params_sg13g2.toml")
    p = sizing.Point(table, [sizing.Mirror(STUDY_N)], [STUDY_P], corner)
    vsg = float(p.load.diode_gate(p.full(sizing.FULL_SCALE))[0, 0])
    got = float(p.vdd[0, 0]) - 0.1 - vsg - float(p.knee(sizing.FULL_SCALE)[0])
    want = study_margins(STUDY.read_text())[corner]
    print(f"{corner}: model {got:.3f} V, study {want:.3f} V")
    assert abs(got - want) <= MARGIN_SLACK
