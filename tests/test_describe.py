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


def test_one_segment_fails():
    bad = GOOD.replace('pattern = "ABBA"', 'pattern = "AB"')
    with pytest.raises(describe.DescriptionError, match="at least two"):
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
