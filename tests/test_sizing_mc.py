import math

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from sutmirrorlib import sizing
from sutmirrorlib.sizing import Mirror, Unit

# MONTE CARLO OF ONE NARROW FINGER
# 200 mirror pairs of each set, one finger a side, one deck with a fixed seed: 0.3/15 um of both
# polarities (the narrowest width the library draws on SG13G2, and a size of the fitted table) and
# 0.15/8 um lv PMOS (the hot-end PMOS of the design review's row L5). At 1 uA the kit's 4 nm width
# sigma is most of the ratio sigma, at 10 nA the threshold term is. 100 nA / 17 is the current of
# one input unit of a 12:17 mirror at 100 nA.

SETS = {"p": ("pmos", 0.3, 15.0), "n": ("nmos", 0.3, 15.0), "q": ("pmos", 0.15, 8.0)}
PAIRS = 200
CURRENTS = (1e-7 / 17, 1e-8, 1e-7, 1e-6)
STEP = 0.01             # of the current, w and l of the nominal diodes
# The sample sigma of 200 pairs scatters by 1/sqrt(2 * 199) = 5.0 % of itself, so three of those
# standard errors allow 15 %.
TOLERANCE = 3.0 / math.sqrt(2 * (PAIRS - 1))

DEVICE = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def size(w, l, extra=""):
    return f"w={w:g}u l={l:g}u ng=1 m=1{extra}"


def pair_lines():
    lines, saves = [], []
    for tag, (kind, w, l) in SETS.items():
        model = DEVICE[kind]
        for k in range(PAIRS):
            if kind == "pmos":
                lines += [f"G{tag}{k} g{tag}{k} 0 ctl 0 1",
                          f"X{tag}a{k} g{tag}{k} g{tag}{k} vdd vdd {model} {size(w, l)}",
                          f"V{tag}{k} vdd s{tag}{k} 0",
                          f"X{tag}b{k} dp g{tag}{k} s{tag}{k} vdd {model} {size(w, l)}"]
            else:
                lines += [f"G{tag}{k} 0 g{tag}{k} ctl 0 1",
                          f"X{tag}a{k} g{tag}{k} g{tag}{k} 0 0 {model} {size(w, l)}",
                          f"V{tag}{k} s{tag}{k} 0 0",
                          f"X{tag}b{k} dn g{tag}{k} s{tag}{k} 0 {model} {size(w, l)}"]
            saves.append(f"i(v{tag}{k})")

    # nominal diodes of the 0.15/8 um PMOS: drawn, at 1 + STEP of the current, widened, lengthened
    kind, w, l = SETS["q"]
    nominal = [(1.0, w, l), (1.0 + STEP, w, l), (1.0, w * (1 + STEP), l), (1.0, w, l * (1 + STEP))]
    for k, (gain, ww, ll) in enumerate(nominal):
        lines += [f"Gr{k} gr{k} 0 ctl 0 {gain:g}",
                  f"Xr{k} gr{k} gr{k} vdd vdd {DEVICE[kind]} {size(ww, ll, ' mm_ok=0')}"]
        saves.append(f"v(gr{k})")
    return "\n".join(lines), " ".join(saves)


def read_points(path):
    if not path.is_file():
        pytest.fail("ngspice wrote no mc_op.txt")
    names, rows = None, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            names = [f.lower() for f in fields]
            continue
        if names is None or len(rows[-1]) != len(names):
            pytest.fail(f"mc_op.txt: unparsed line {line[:80]!r}")
    if len(rows) != len(CURRENTS):
        pytest.fail(f"mc_op.txt: expected {len(CURRENTS)} operating points, found {len(rows)}")
    out = {}
    for row, current in zip(rows, CURRENTS):
        values = dict(zip(names, row))
        if not math.isclose(values["v(ctl)"], current, rel_tol=1e-6):
            pytest.fail(f"mc_op.txt: input {values['v(ctl)']} where {current} was set")
        for tag in SETS:
            ratio = np.array([values[f"i(v{tag}{k})"] for k in range(PAIRS)]) / current
            if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
                pytest.fail(f"mc_op.txt: set {tag} ratio not positive at {current:g} A")
            out[(tag, current)] = ratio
        # gates of the PMOS diodes fall as their current rises
        gate = [values[f"v(gr{k})"] for k in range(4)]
        gm_over_i = math.log1p(STEP) / (gate[0] - gate[1])
        out[("gains", current)] = (gm_over_i,
                                   gm_over_i * (gate[2] - gate[0]) / math.log1p(STEP),
                                   gm_over_i * (gate[3] - gate[0]) / math.log1p(STEP))
    return out


_points = {}


def points(tmp_path_factory):
    if not _points:
        folder = tmp_path_factory.mktemp("mc_narrow")
        pairs, saves = pair_lines()
        run_ngspice(folder, "mc_narrow_sg13g2.sp", "", "ihp-sg13g2", folder="sizing",
                    values={"PAIRS": pairs, "SAVES": saves, "CURRENTS": " ".join(f"{i:.9g}" for i in CURRENTS)})
        _points.update(read_points(folder / "mc_op.txt"))
    return _points


def measured(tag, current, tmp_path_factory):
    ratio = points(tmp_path_factory)[(tag, current)]
    return float(np.std(ratio, ddof=1) / np.mean(ratio))


def table(terms=True, unit_gains=False):
    t = sizing.load_table(CASES / "sizing" / "params_sg13g2.toml")
    if not terms:
        t.attach_geometry({k: (0.0, 0.0, "left out") for k in ("nmos", "pmos")})
    if unit_gains:
        for key, (log_i, width, length) in t.gains.items():
            t.gains[key] = (log_i, np.ones_like(width), -np.ones_like(length))
    return t


# the model's own ratio sigma of a 1:1 mirror of one-finger units of the fitted table
def model_sigma(tag, current, **options):
    kind, w, l = SETS[tag]
    other = "nmos" if kind == "pmos" else "pmos"
    point = sizing.Point(table(**options), [Mirror(Unit(kind, w, l, 1))], [Unit(other, w, l, 1)], "tt")
    return float(point.sigma_ratio(current)[0])


# 0.15 um is outside the table, so gm/I and the gains come from the deck's nominal diodes
def narrow_sigma(current, tmp_path_factory, terms=True, unit_gains=False):
    gm_over_i, width_gain, length_gain = points(tmp_path_factory)[("gains", current)]
    if unit_gains:
        width_gain, length_gain = 1.0, -1.0
    m = table(terms).mismatch["pmos"]
    _, w, l = SETS["q"]
    return float(sizing.unit_sigma(m, gm_over_i, w, l, 1, width_gain, length_gain)) * math.sqrt(2.0)


def within(model, measured):
    return abs(model / measured - 1.0) <= TOLERANCE


def test_within_just_past_the_band_and_factor_of_two():
    for sign in (1.0, -1.0):
        assert within(1.0 + sign * 0.99 * TOLERANCE, 1.0)
        assert not within(1.0 + sign * 1.01 * TOLERANCE, 1.0)
    assert not within(math.sqrt(2.0), 1.0) and not within(1.0, math.sqrt(2.0))


@pytest.mark.parametrize("tag, current", [(t, i) for t in ("p", "n") for i in CURRENTS])
def test_ratio_sigma_against_monte_carlo(tag, current, tmp_path_factory):
    mc = measured(tag, current, tmp_path_factory)
    got = model_sigma(tag, current)
    kind, w, l = SETS[tag]
    print(f"{kind} {w:g}/{l:g} at {current:.4g} A: Monte Carlo {mc * 100:.3f} %, model {got * 100:.3f} %, "
          f"without the width and length terms {model_sigma(tag, current, terms=False) * 100:.3f} %, "
          f"with unit gains {model_sigma(tag, current, unit_gains=True) * 100:.3f} %")
    assert within(got, mc)


@pytest.mark.parametrize("current", CURRENTS)
def test_narrow_pmos_against_monte_carlo(current, tmp_path_factory):
    mc = measured("q", current, tmp_path_factory)
    got = narrow_sigma(current, tmp_path_factory)
    gm_over_i, width_gain, length_gain = points(tmp_path_factory)[("gains", current)]
    print(f"pmos 0.15/8 at {current:.4g} A: Monte Carlo {mc * 100:.3f} %, model {got * 100:.3f} %, "
          f"without the terms {narrow_sigma(current, tmp_path_factory, terms=False) * 100:.3f} %, "
          f"with unit gains {narrow_sigma(current, tmp_path_factory, unit_gains=True) * 100:.3f} % "
          f"(gm/I {gm_over_i:.3f} /V, width gain {width_gain:.3f}, length gain {length_gain:.3f})")
    if current == CURRENTS[0]:
        twiddle = math.sqrt(1 / 17 + 1 / 12) / math.sqrt(2.0)
        width_alone = width_gain * table().mismatch["pmos"].width / SETS["q"][1] * math.sqrt(1 / 17 + 1 / 12)
        print(f"12:17 of these units at 100 nA: model {got * twiddle * 100:.3f} %, its width term alone "
              f"{width_alone * 100:.3f} %, Monte Carlo {mc * twiddle * 100:.3f} %")
    assert within(got, mc)


# where the width term is most of the sigma, leaving it out must show
@pytest.mark.parametrize("tag", ["p", "n"])
def test_model_without_the_terms_misses(tag, tmp_path_factory):
    assert not within(model_sigma(tag, 1e-6, terms=False), measured(tag, 1e-6, tmp_path_factory))


def test_narrow_model_without_the_terms_misses(tmp_path_factory):
    assert not within(narrow_sigma(1e-6, tmp_path_factory, terms=False), measured("q", 1e-6, tmp_path_factory))


# At 5.9 nA PSP's d ln I / d ln w of the 0.15 um PMOS is 1.41: the Monte Carlo must tell it from 1
def test_narrow_width_gain_of_one_misses(tmp_path_factory):
    current = CURRENTS[0]
    assert not within(narrow_sigma(current, tmp_path_factory, unit_gains=True), measured("q", current, tmp_path_factory))


# PSP's d ln I / d ln w of the 0.3/15 um PMOS is 0.87 at 1 uA, so a gain of 1 overstates the sigma
# by 14 %, which 200 pairs cannot resolve.
@pytest.mark.xfail(strict=True, reason="the model with unit gains is 13.8 % over the Monte Carlo at 1 uA, "
                   "inside the 15 % that 200 pairs allow")
def test_pmos_width_gain_of_one_misses(tmp_path_factory):
    assert not within(model_sigma("p", 1e-6, unit_gains=True), measured("p", 1e-6, tmp_path_factory))
