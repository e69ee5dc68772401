import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "study" / "gradient"))
import gradient  # noqa: E402
import run_gradient  # noqa: E402
from sutmirrorlib.checks import layout as layout_check  # noqa: E402
from sutmirrorlib.primitives import array, mirror  # noqa: E402

KITS = ("sky130", "sg13g2")
TWO_ROWS = ("AB/BA", "AA/BB")


# FINGER POSITIONS

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("arrangement", gradient.ARRANGEMENTS)
def test_every_finger_once_and_no_dummy(kit, arrangement):
    desc = gradient.load(kit, arrangement)
    found = gradient.fingers(desc)
    for name, dev in desc.devices.items():
        assert sum(1 for f in found if f[0] == name) == dev.m
    assert "DUMMY" not in {f[0] for f in found}
    places = [(f[2], f[1]) for f in found]
    assert places == sorted(places) and len(set(places)) == len(places)


@pytest.mark.parametrize("kit", KITS)
def test_arrangements_share_the_drawn_positions(kit):
    abba = gradient.fingers(gradient.load(kit, "ABBA"))
    aabb = gradient.fingers(gradient.load(kit, "AABB"))
    assert [f[1:] for f in abba] == [f[1:] for f in aabb]
    assert [f[0] for f in abba] != [f[0] for f in aabb]


# Segment by hand: two bottom fingers, 2 nf top fingers and an inner strip (contact plus its gate
# spacing on both sides) after every gate.
@pytest.mark.parametrize("kit, pitch", [("sky130", 2 * 15 + 8 * 0.75 + 10 * (0.17 + 2 * 0.055)),
                                        ("sg13g2", 2 * 15 + 28 * 0.9 + 30 * (0.16 + 2 * 0.11))])
def test_segment_pitch_by_hand(kit, pitch):
    for arrangement in gradient.ARRANGEMENTS:
        assert gradient.segment_pitch(gradient.load(kit, arrangement)) == pytest.approx(pitch, abs=1e-6)


@pytest.mark.parametrize("kit", KITS)
def test_centroid_offsets(kit):
    abba = gradient.load(kit, "ABBA")
    (a, xa, ya), (b, xb, yb) = gradient.centroids(abba)
    assert (a, b) == ("A", "B")
    assert xb - xa == pytest.approx(0, abs=1e-9) and yb == ya
    aabb = gradient.load(kit, "AABB")
    (_, xa, _), (_, xb, _) = gradient.centroids(aabb)
    assert xb - xa == pytest.approx(2 * gradient.segment_pitch(aabb), abs=1e-6)


@pytest.mark.parametrize("arrangement", ["AAAB", "ABBB", "AB", "ABBAX", "AB/AB/A", "A/B"])
def test_other_arrangements_fail(arrangement):
    with pytest.raises(gradient.GradientError, match="does not hold"):
        gradient.load("sky130", arrangement)


@pytest.mark.parametrize("arrangement", ["ABB/A", "A/BBA", "AABB/", "/AABB"])
def test_unequal_rows_fail(arrangement):
    with pytest.raises(gradient.GradientError, match="unequal length"):
        gradient.load("sky130", arrangement)


# TWO ROWS
# AB/BA must be the generator's own two-row arrangement of the cell.
def test_ab_ba_is_the_generator_arrangement():
    desc = gradient.load("sky130", "AB/BA")
    assert gradient.grid(desc) == array.arrangement_of(desc, 2).grid


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("arrangement, rows", [("AB/BA", {"A": (1, 2), "B": (1, 2)}),
                                               ("AA/BB", {"A": (1,), "B": (2,)})])
def test_two_row_finger_counts(kit, arrangement, rows):
    desc = gradient.load(kit, arrangement)
    found = gradient.record(desc)
    for group in desc.groups.values():
        own = [f for f in found if f.group == group.name]
        assert {f.device for f in own} == set(group.chain)
        for row in rows[group.name]:
            for name in group.chain:
                count = sum(1 for f in own if f.row == row and f.device == name)
                assert count == desc.devices[name].m // len(rows[group.name])
    # a dummy row below and above the two active rows
    assert {f.row for f in gradient.drawn(desc).fingers if f.dummy and f.group is None} >= {0, 3}


# The layout check reads the row pitch back from the drawn GDS, apart from the placement record.
@pytest.mark.parametrize("kit", KITS)
def test_row_pitch_against_the_layout_check(kit, tmp_path):
    desc = gradient.load(kit, "AB/BA")
    layout, _, _ = mirror.draw(desc, 2)
    gds = tmp_path / f"{gradient.CELL}.gds"
    layout.write(str(gds))
    result = layout_check.check(kit, gds, gradient.CELL)
    assert result.passed
    assert gradient.row_pitch(desc) == pytest.approx(result.pitch[1], abs=1e-3)


@pytest.mark.parametrize("kit", KITS)
def test_row_centres(kit):
    ab_ba = gradient.load(kit, "AB/BA")
    aa_bb = gradient.load(kit, "AA/BB")
    low, high = gradient.row_centres(aa_bb)
    assert gradient.row_centres(ab_ba)[0] == low
    assert gradient.row_pitch(aa_bb) == pytest.approx(high - low, abs=1e-6)
    # AB/BA carries all four drain buses in each row, AA/BB three at most
    assert gradient.row_pitch(ab_ba) > gradient.row_pitch(aa_bb) > 0
    assert gradient.segment_pitch(ab_ba) == gradient.segment_pitch(gradient.load(kit, "ABBA"))


@pytest.mark.parametrize("kit", KITS)
def test_two_row_centroid_offsets(kit):
    (a, xa, ya), (b, xb, yb) = gradient.centroids(gradient.load(kit, "AB/BA"))
    assert (a, b) == ("A", "B")
    assert xb - xa == pytest.approx(0, abs=1e-9) and yb - ya == pytest.approx(0, abs=1e-9)
    aa_bb = gradient.load(kit, "AA/BB")
    (_, xa, ya), (_, xb, yb) = gradient.centroids(aa_bb)
    assert xb - xa == pytest.approx(0, abs=1e-9)
    assert yb - ya == pytest.approx(gradient.row_pitch(aa_bb), abs=1e-6) and yb > ya


@pytest.mark.parametrize("arrangement", ["ABBA", "AABB"])
def test_one_row_has_no_row_pitch(arrangement):
    with pytest.raises(gradient.GradientError, match="one row"):
        gradient.row_pitch(gradient.load("sky130", arrangement))


def fake_record(rows):
    return lambda desc: [SimpleNamespace(device="MIB", group="A", x=float(k), y=y, row=row, column=k)
                         for row, ys in enumerate(rows) for k, y in enumerate(ys)]


@pytest.mark.parametrize("centres", [(1.0, 6.0, 12.0), (1.0, 7.0, 12.0)])
def test_uneven_rows_fail(monkeypatch, centres):
    monkeypatch.setattr(gradient, "record", fake_record([(y, y) for y in centres]))
    with pytest.raises(gradient.GradientError, match="not evenly spaced"):
        gradient.row_pitch(gradient.load("sky130", "AB/BA"))


def test_row_without_one_y_fails(monkeypatch):
    monkeypatch.setattr(gradient, "record", fake_record([(1.0, 1.0), (6.0, 6.001)]))
    with pytest.raises(gradient.GradientError, match="one y"):
        gradient.row_centres(gradient.load("sky130", "AB/BA"))


def test_row_of_one_segment_has_no_segment_pitch():
    with pytest.raises(gradient.GradientError, match="holds two segments"):
        gradient.segment_pitch(gradient.load("sky130", "A/B/B/A"))


def test_wrong_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        gradient.load("nokit")


# SHIFTS AND THE FLATTENED CELL

@pytest.mark.parametrize("kit", KITS)
def test_shift_from_the_array_centre(kit):
    desc = gradient.load(kit, "AABB")
    found = gradient.shifts(desc, 0.1, 0.0)
    xs = [f[1] for f in found]
    middle = (min(xs) + max(xs)) / 2
    last = max(found, key=lambda f: f[1])
    assert last[3] == pytest.approx(1e-4 * (last[1] - middle), rel=1e-12) and last[3] > 0
    assert min(found, key=lambda f: f[1])[3] == pytest.approx(-last[3], rel=1e-12)
    assert sum(f[3] for f in found) == pytest.approx(0, abs=1e-12)
    # one row, so the y gradient moves no finger from the centre
    assert all(f[3] == 0 for f in gradient.shifts(desc, 0.0, 0.1))


@pytest.mark.parametrize("kit", KITS)
def test_shift_along_y_in_two_rows(kit):
    desc = gradient.load(kit, "AA/BB")
    half = gradient.row_pitch(desc) / 2
    found = gradient.shifts(desc, 0.0, 0.1)
    low = min(f[2] for f in found)
    for dev, x, y, shift in found:
        assert shift == pytest.approx(1e-4 * (half if y > low else -half), rel=1e-9)
    assert sum(f[3] for f in found) == pytest.approx(0, abs=1e-12)


def instance_lines(text, cell):
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.S | re.M).group(0)
    return [line.split() for line in body.splitlines() if line[:1] and line[:1] in "XV"]


@pytest.mark.parametrize("kit", KITS)
def test_flat_cell_matches_the_library_netlist(kit):
    from sutmirrorlib import netlist
    desc = gradient.load(kit, "ABBA")
    lib = {words[0][1:]: words for words in instance_lines(netlist.subckt(desc), desc.cell)}
    flat = instance_lines(gradient.flat_subckt(desc, 0.0, 0.0, "flat"), "flat")
    sources = [words for words in flat if words[0][0] == "V"]
    devices = [words for words in flat if words[0][0] == "X"]
    assert all(float(words[3]) == 0 for words in sources) and len(sources) == len(devices)
    for name, dev in desc.devices.items():
        own = [words for words in devices if words[0].startswith(f"X{name}_")]
        assert len(own) == dev.m
        expected = [w for w in lib[name] if not w.startswith("m=")]
        for words in own:
            assert words[1] == dev.d and words[2].startswith("g") and words[3:5] == [dev.s, dev.b]
            assert [w for w in words[5:] if w != "m=1"] == expected[5:]


def test_gate_source_lowers_the_gate():
    desc = gradient.load("sky130", "AABB")
    text = gradient.flat_subckt(desc, 0.1, 0.0, "flat")
    found = gradient.shifts(desc, 0.1, 0.0)
    first = next(words for words in instance_lines(text, "flat") if words[0][0] == "V")
    # V in g value: the finger's gate sits the shift below the cell's gate net
    assert first[1] == "in" and first[2].startswith("g")
    assert float(first[3]) == pytest.approx(found[0][3], rel=1e-6) and found[0][3] < 0


# RUNNER CHECKS

def clean_output(names):
    return "Circuit: * gradient study\n" + "\n".join(f"{n} = 1.5" for n in names) + "\n"


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut", "error: no such vector", "PPerror: x",
                                  "line 3: syntax error", "could not find a valid modelname",
                                  "unit_pmirror not found"])
def test_error_line_fails_the_deck(line):
    text = clean_output(["gerr_lib_1u"]) + line + "\n"
    with pytest.raises(run_gradient.StudyError, match="ngspice reported"):
        run_gradient.check_output("deck", text, 0, ["gerr_lib_1u"])


def test_failed_exit_fails_the_deck():
    with pytest.raises(run_gradient.StudyError, match="exited with 1"):
        run_gradient.check_output("deck", clean_output(["gerr_lib_1u"]), 1, ["gerr_lib_1u"])


def test_missing_figure_fails_the_deck():
    with pytest.raises(run_gradient.StudyError, match="1 figures missing, first gerr_lib_100n"):
        run_gradient.check_output("deck", clean_output(["gerr_lib_1u"]), 0, ["gerr_lib_1u", "gerr_lib_100n"])


@pytest.mark.parametrize("value", ["nan", "inf", "1.2.3", "abc"])
def test_garbled_figure_fails_the_deck(value):
    with pytest.raises(run_gradient.StudyError, match="gerr_lib_1u"):
        run_gradient.check_output("deck", f"gerr_lib_1u = {value}\n", 0, ["gerr_lib_1u"])


def test_clean_output_gives_every_figure():
    names = gradient.figure_names(gradient.study_variants("tt"))
    found = run_gradient.check_output("deck", clean_output(names), 0, names)
    assert set(found) == set(names)


def fake_figures(corner, flat_offset, arrangement="ABBA"):
    variants = gradient.study_variants(corner)
    found = {name: 0.5 for name in gradient.figure_names(variants)}
    for point in gradient.FIGURE_POINTS:
        found[f"gerr_{gradient.tag_of(arrangement)}_none_{point}"] = 0.5 + flat_offset
    return variants, found


@pytest.mark.parametrize("arrangement", gradient.ARRANGEMENTS)
@pytest.mark.parametrize("offset, ok", [(0.9e-3, True), (-0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_flattened_cell_against_the_library(offset, ok, arrangement):
    variants, found = fake_figures("ss_hot", offset, arrangement)
    if ok:
        rows = run_gradient.shares("sky130", "ss_hot", variants, found)
        assert len(rows) == 12
    else:
        with pytest.raises(run_gradient.StudyError, match="library's netlist"):
            run_gradient.shares("sky130", "ss_hot", variants, found)


def test_share_is_the_difference_to_no_gradient():
    variants, found = fake_figures("tt", 0.0)
    found["gerr_aabb_x0p1_100n"] = -14.0
    for tag in ["lib"] + [f"{gradient.tag_of(a)}_none" for a in gradient.ARRANGEMENTS]:
        found[f"gerr_{tag}_100n"] = 0.25
    rows = run_gradient.shares("sky130", "tt", variants, found)
    row = next(r for r in rows if r["arrangement"] == "AABB" and r["gradient"] == "x 0.1")
    assert row["share_100n"] == pytest.approx(-14.25) and row["err_100n"] == -14.0


@pytest.mark.parametrize("low, high", [(0.50, 0.50), (0.51, 0.50)])
def test_input_slope_must_rise(low, high):
    found = {"vin_abba_none_95n": low, "vin_abba_none_105n": high,
             "iin_abba_none_95n": 95e-9, "iin_abba_none_105n": 105e-9}
    with pytest.raises(run_gradient.StudyError, match="does not rise"):
        run_gradient.slope_mv(found)


def test_hand_share_on_an_unknown_axis_fails():
    with pytest.raises(run_gradient.StudyError, match="no axis 'z'"):
        run_gradient.hand_share("sky130", 50.0, 0.1, "AA/BB", "z")


def test_hand_share_along_y_of_one_row_fails():
    with pytest.raises(gradient.GradientError, match="one row"):
        run_gradient.hand_share("sky130", 50.0, 0.1, "AABB", "y")


def test_missing_cells_fail(tmp_path):
    with pytest.raises(run_gradient.StudyError, match="sutmirrorlib build --kit sky130"):
        run_gradient.cell_files(str(tmp_path), "sky130")


# DECKS AT TT
# The tt deck of each kit, run as the study runs it; the runner fails on any ngspice error line
# and on a missing figure. The other corners differ in their model section, temperature and supply.

@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    root = run_gradient.pdk_root()
    folder = tmp_path_factory.mktemp("gradient")
    for kit in KITS:
        subprocess.run([sys.executable, "-m", "sutmirrorlib", "build", "--kit", kit, "--out", str(folder / kit)],
                       cwd=ROOT, check=True, capture_output=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = pool.map(lambda kit: run_gradient.run_corner(str(folder), str(folder), root, kit, "tt"), KITS)
        return dict(zip(KITS, done))


def share(runs, kit, tag, point="100n"):
    found = runs[kit][1]
    base = tag.rsplit("_", 1)[0] + "_none"
    return found[f"gerr_{tag}_{point}"] - found[f"gerr_{base}_{point}"]


@pytest.mark.parametrize("kit", KITS)
def test_tt_deck_runs_clean(tt_runs, kit):
    variants, found = tt_runs[kit]
    rows = run_gradient.shares(kit, "tt", variants, found)
    assert len(rows) == 20
    assert found["iin_lib_100n"] == pytest.approx(100e-9, rel=0.02)
    assert found["iin_lib_1u"] == pytest.approx(1e-6, rel=0.02)


# -dVT / (n U_T) with dVT = 0.1 mV/um x two segment pitches, n U_T from the input's own slope
@pytest.mark.parametrize("kit", KITS)
def test_aabb_share_against_hand_calculation(tt_runs, kit):
    slope = run_gradient.slope_mv(tt_runs[kit][1])
    hand = run_gradient.hand_share(kit, slope, 0.1)
    assert hand["dvt_mv"] == pytest.approx(0.1 * 2 * hand["pitch_um"], rel=1e-9)
    assert 1.2 < hand["n"] < 2.6
    simulated = share(tt_runs, kit, "aabb_x0p1")
    assert simulated == pytest.approx(hand["first_order_pct"], rel=0.35)


# -dVT / (n U_T) with dVT = 0.1 mV/um x the centre distance of the two active rows
@pytest.mark.parametrize("kit", KITS)
def test_aa_bb_y_share_against_hand_calculation(tt_runs, kit):
    slope = run_gradient.slope_mv(tt_runs[kit][1])
    hand = run_gradient.hand_share(kit, slope, 0.1, "AA/BB", "y")
    low, high = gradient.row_centres(gradient.load(kit, "AA/BB"))
    assert hand["dvt_mv"] == pytest.approx(0.1 * (high - low), rel=1e-9)
    simulated = share(tt_runs, kit, "aa_bb_y0p1")
    assert simulated == pytest.approx(hand["first_order_pct"], rel=0.35)


@pytest.mark.parametrize("kit", KITS)
def test_ab_ba_y_share_under_a_tenth_of_aa_bb(tt_runs, kit):
    for point in gradient.FIGURE_POINTS:
        assert abs(share(tt_runs, kit, "ab_ba_y0p1", point)) < 0.1 * abs(share(tt_runs, kit, "aa_bb_y0p1", point))


# Each group of a two-row arrangement holds the same columns, so along x only the operating
# points of the two groups differ.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("arrangement", TWO_ROWS)
def test_two_row_x_share_under_a_tenth_of_abba(tt_runs, kit, arrangement):
    tag = gradient.variant_tag(arrangement, "x", 0.1)
    for point in gradient.FIGURE_POINTS:
        assert abs(share(tt_runs, kit, tag, point)) < 0.1 * abs(share(tt_runs, kit, "abba_x0p1", point))


@pytest.mark.parametrize("kit", KITS)
def test_abba_x_share_under_a_tenth_of_aabb(tt_runs, kit):
    for point in gradient.FIGURE_POINTS:
        assert abs(share(tt_runs, kit, "abba_x0p1", point)) < 0.1 * abs(share(tt_runs, kit, "aabb_x0p1", point))


@pytest.mark.parametrize("kit", KITS)
def test_aabb_share_scales_with_the_gradient(tt_runs, kit):
    assert share(tt_runs, kit, "aabb_x0p01") * 10 == pytest.approx(share(tt_runs, kit, "aabb_x0p1"), rel=0.2)


@pytest.mark.parametrize("kit", KITS)
def test_y_gradient_leaves_the_row_alone(tt_runs, kit):
    for point in gradient.FIGURE_POINTS:
        assert share(tt_runs, kit, "abba_y0p1", point) == pytest.approx(0, abs=2e-4)
        assert share(tt_runs, kit, "aabb_y0p1", point) == pytest.approx(0, abs=2e-4)


# DELVTO
# Neither kit's device subcircuit passes delvto on to its model, so the study shifts each finger
# through a gate source. A kit release that starts to pass it fails here.

@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    root = run_gradient.pdk_root()
    folder = tmp_path_factory.mktemp("probe")
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(KITS, pool.map(lambda kit: run_gradient.run_probe(str(folder), root, kit), KITS)))


@pytest.mark.parametrize("kit", KITS)
def test_delvto_is_not_passed_on(probes, kit):
    found = probes[kit]
    assert not run_gradient.delvto_taken(found)
    assert 0.6 < found["id_source"] / found["id_plain"] < 0.95


@pytest.mark.parametrize("ratio, taken", [(1 + 2e-5, True), (1 - 2e-5, True), (1 + 5e-6, False), (1 - 5e-6, False)])
def test_delvto_verdict_limit(ratio, taken):
    assert run_gradient.delvto_taken({"id_plain": 1e-8, "id_delvto": 1e-8 * ratio}) == taken


def test_deck_without_the_library_reference_fails():
    variants = [v for v in gradient.study_variants("tt") if v[0] != "lib"]
    with pytest.raises(gradient.GradientError, match="reference"):
        gradient.deck("sky130", "tt", variants, [], "/pdk")


def test_unknown_corner_fails():
    with pytest.raises(gradient.GradientError, match="no corner 'typical'"):
        gradient.deck("sky130", "typical", gradient.study_variants("tt"), [], "/pdk")
