import re
from pathlib import Path

import pytest

from conftest import CASES
from sutmirrorlib import cli, describe

GOOD = (describe.CELL_DIR / "unit_nmirror.toml").read_text()


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_library_cells_load(kit):
    for name in describe.cell_names():
        d = describe.load_cell(name, kit)
        assert d.cell == name and d.kit.NAME == kit
        for g in d.groups.values():
            assert g.segments >= 2


def test_nokit():
    with pytest.raises(describe.DescriptionError, match="unknown kit 'nokit'"):
        describe.parse(GOOD, "nokit")


def _with_bottom_l(l):
    text = re.sub(r"bottom = \{ w = ([0-9.]+), l = [0-9.]+", rf"bottom = {{ w = \1, l = {l}", GOOD)
    assert text != GOOD
    return text


def _with_w(w):
    text = re.sub(r"(bottom|top) = \{ w = [0-9.]+", rf"\1 = {{ w = {w}", GOOD)
    assert text != GOOD
    return text


def test_length_just_under_minimum_fails_and_at_minimum_passes():
    with pytest.raises(describe.DescriptionError, match="under the kit's minimum"):
        describe.parse(_with_bottom_l(0.145), "sky130")
    describe.parse(_with_bottom_l(0.15), "sky130")


def test_width_just_under_minimum_fails_and_at_minimum_passes():
    with pytest.raises(describe.DescriptionError, match="under the kit's minimum"):
        describe.parse(_with_w(0.415), "sky130")
    describe.parse(_with_w(0.42), "sky130")


def test_sg13g2_minimums():
    with pytest.raises(describe.DescriptionError, match="under the kit's minimum"):
        describe.parse(_with_w(0.295), "sg13g2")
    describe.parse(_with_w(0.30), "sg13g2")
    with pytest.raises(describe.DescriptionError, match="under the kit's minimum"):
        describe.parse(_with_bottom_l(0.125), "sg13g2")
    describe.parse(_with_bottom_l(0.13), "sg13g2")


def test_missing_kit_sizes():
    bad = GOOD[:GOOD.index("[size.sg13g2]")]
    with pytest.raises(describe.DescriptionError, match=r"no \[size.sg13g2\] table"):
        describe.parse(bad, "sg13g2")
    describe.parse(bad, "sky130")


def test_even_fingers_below_the_top_fail():
    bad = re.sub(r"bottom = \{ ([^}]*) \}", r"bottom = { \1, nf = 2 }", GOOD)
    assert bad != GOOD
    with pytest.raises(describe.DescriptionError, match="needs odd nf"):
        describe.parse(bad, "sky130")


def test_dangling_net():
    bad = (CASES / "descriptions" / "dangling_net.toml").read_text()
    with pytest.raises(describe.DescriptionError, match="net 'xq' is dangling"):
        describe.parse(bad, "sky130")


def test_garbled_file():
    bad = (CASES / "descriptions" / "garbled.toml").read_text()
    with pytest.raises(describe.DescriptionError, match="garbled description"):
        describe.parse(bad, "sky130")


def test_missing_key():
    bad = GOOD.replace('rail = "VSS"\n', "")
    with pytest.raises(describe.DescriptionError, match="missing key 'rail'"):
        describe.parse(bad, "sky130")


def test_missing_file(tmp_path):
    with pytest.raises(describe.DescriptionError, match="cannot read description"):
        describe.load(tmp_path / "none.toml", "sky130")


def test_one_unit_draws_two_segments():
    d = describe.parse(GOOD, "sky130")
    assert [g.segments for g in d.groups.values()] == [2, 2]
    assert d.devices["MIT"].m == 2 * d.devices["MIT"].nf * 2


def test_positions_in_a_description_fail():
    bad = GOOD.replace('rows = "smallest"', 'pattern = "ABBA"')
    assert bad != GOOD
    with pytest.raises(describe.DescriptionError, match="positions come from the generator"):
        describe.parse(bad, "sky130")


@pytest.mark.parametrize("rows", ["0", "1.5", '"most"'])
def test_bad_rows_fail(rows):
    bad = GOOD.replace('rows = "smallest"', f"rows = {rows}")
    with pytest.raises(describe.DescriptionError, match="rows="):
        describe.parse(bad, "sky130")


def test_zero_units_fail():
    bad = GOOD.replace('name = "A"\n', 'name = "A"\nunits = 0\n')
    assert bad != GOOD
    with pytest.raises(describe.DescriptionError, match="units"):
        describe.parse(bad, "sky130")


@pytest.mark.parametrize("case,kit", [("dangling_net.toml", "sky130"), ("garbled.toml", "sky130"),
                                      (None, "nokit")])
def test_build_leaves_nothing(tmp_path, case, kit, capsys):
    src = CASES / "descriptions" / case if case else describe.CELL_DIR / "unit_nmirror.toml"
    out = tmp_path / "out"
    rc = cli.main(["build", "--kit", kit, "--out", str(out), "--description", str(src)])
    assert rc == 2
    err = capsys.readouterr().err
    assert err.startswith("error: ") and err.count("\n") == 1
    assert not out.exists() or not any(out.rglob("*"))
