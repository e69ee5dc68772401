import math
import os
import shutil
from pathlib import Path

import pytest

from sutmirrorlib import kitmismatch, sizing
from sutmirrorlib.kits import sg13g2, sky130
from sutmirrorlib.sizing import Mirror, Mismatch, Point, SizingError, Unit
from test_sizing import table, table_text


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / sg13g2.MISMATCH["models"]).is_file():
        pytest.fail("PDK_ROOT does not hold the kits' mismatch models: the reader cannot be tested")
    return root


# a PDK tree of the SG13G2 mismatch files, for damaging one of them
def copied_sg13g2(tmp_path):
    root = pdk_root()
    for key in ("models", "values"):
        target = tmp_path / sg13g2.MISMATCH[key]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(root) / sg13g2.MISMATCH[key], target)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KIT READER

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_sg13g2_reads_four_and_two_nm(kind):
    g = kitmismatch.read_geometry_sigma("sg13g2", kind, pdk_root())
    assert g.width == pytest.approx(0.004, rel=1e-12)
    assert g.length == pytest.approx(0.002, rel=1e-12)
    assert "sg13g2_moslv_mismatch.lib" in g.source


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_sky130_has_no_width_or_length_term(kind):
    g = kitmismatch.read_geometry_sigma("sky130", kind, pdk_root())
    assert (g.width, g.length) == (0.0, 0.0)
    assert g.source == "models_fet.spice"


def test_missing_file_fails(tmp_path):
    with pytest.raises(kitmismatch.KitMismatchError, match="no mismatch model file"):
        kitmismatch.read_geometry_sigma("sg13g2", "pmos", str(tmp_path))


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitmismatch.KitMismatchError, match="PDK_ROOT is not set"):
        kitmismatch.read_geometry_sigma("sg13g2", "pmos")


def test_unknown_kit_fails():
    with pytest.raises(kitmismatch.KitMismatchError, match="unknown kit 'nokit'"):
        kitmismatch.read_geometry_sigma("nokit", "pmos")


@pytest.mark.parametrize("value", ["4e-9x", "'4e-9 * k'", "-4e-9"])
def test_garbled_value_fails(tmp_path, value):
    root = copied_sg13g2(tmp_path)
    edit(root / sg13g2.MISMATCH["values"], "sg13g2_lv_pmos_dw_mm      = 4e-9", f"sg13g2_lv_pmos_dw_mm = {value}")
    with pytest.raises(kitmismatch.KitMismatchError, match="sg13g2_lv_pmos_dw_mm"):
        kitmismatch.read_geometry_sigma("sg13g2", "pmos", str(root))


def test_missing_parameter_fails(tmp_path):
    root = copied_sg13g2(tmp_path)
    edit(root / sg13g2.MISMATCH["values"], ".param sg13g2_lv_nmos_dl_mm", "* .param sg13g2_lv_nmos_dl_mm")
    with pytest.raises(kitmismatch.KitMismatchError, match="no .param sg13g2_lv_nmos_dl_mm"):
        kitmismatch.read_geometry_sigma("sg13g2", "nmos", str(root))


def test_missing_subcircuit_fails(tmp_path):
    root = copied_sg13g2(tmp_path)
    edit(root / sg13g2.MISMATCH["models"], ".subckt sg13_lv_pmos d g s b", ".subckt sg13_lv_pmos_old d g s b")
    with pytest.raises(kitmismatch.KitMismatchError, match="no subcircuit sg13_lv_pmos"):
        kitmismatch.read_geometry_sigma("sg13g2", "pmos", str(root))


def test_sky130_missing_subcircuit_fails(tmp_path):
    target = tmp_path / sky130.MISMATCH["models"]
    target.parent.mkdir(parents=True)
    target.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n.ends sky130_fd_pr__nfet_01v8\n")
    assert kitmismatch.read_geometry_sigma("sky130", "nmos", str(tmp_path)).width == 0.0
    with pytest.raises(kitmismatch.KitMismatchError, match="no subcircuit sky130_fd_pr__pfet_01v8"):
        kitmismatch.read_geometry_sigma("sky130", "pmos", str(tmp_path))


# A width draw that the kit table does not expect, or one hidden behind a parameter, must not read as 0.
@pytest.mark.parametrize("line, message", [
    ("+ w='agauss(w, sky_dw, 1)' l={l}", "draws w from sky_dw"),
    ("+ w={wx} l={l}", "depends on a random parameter"),
    ("+ w='agauss(w, sky_dw, 1) * 2' l={l}", "cannot read w="),
])
def test_sky130_draw_it_cannot_read_fails(tmp_path, line, message):
    target = tmp_path / sky130.MISMATCH["models"]
    target.parent.mkdir(parents=True)
    target.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n"
                      ".param l = 1 w = 1\n+ wx = {w + AGAUSS(0, 0.004, 1)}\n"
                      f"Msky130_fd_pr__nfet_01v8 d g s b nshort_model\n{line}\n"
                      ".ends sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(kitmismatch.KitMismatchError, match=message):
        kitmismatch.read_geometry_sigma("sky130", "nmos", str(tmp_path))


def test_sg13g2_length_draw_removed_fails(tmp_path):
    root = copied_sg13g2(tmp_path)
    path = root / sg13g2.MISMATCH["models"]
    path.write_text(path.read_text().replace("l='agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'", "l=l"))
    with pytest.raises(kitmismatch.KitMismatchError, match="draws l from None"):
        kitmismatch.read_geometry_sigma("sg13g2", "nmos", str(root))


def test_load_table_attaches_the_kit_terms():
    pdk_root()
    t = sizing.load_table(sizing.TABLE_DIR / "params_sg13g2.toml")
    assert (t.mismatch["pmos"].width, t.mismatch["pmos"].length) == pytest.approx((0.004, 0.002))
    t = sizing.load_table(sizing.TABLE_DIR / "params_sky130.toml")
    assert (t.mismatch["nmos"].width, t.mismatch["nmos"].length) == (0.0, 0.0)


# UNIT SIGMA BY HAND
# 4 fingers of 0.3/2 um, A_VT 4 mV um, A_beta 1 % um, gm/I 20 /V, kit sigma 4 and 2 nm:
# Pelgrom (0.08^2 + 0.01^2) / 2.4 um2 = 2.70833e-3, drawn ((0.004/0.3)^2 + (0.002/2)^2) / 4
# = 4.46944e-5, so sigma(I)/I = sqrt(2.75303e-3) = 5.24693 %.

HAND = Mismatch(4e-3, 0.01, 0.004, 0.002, "hand")


def test_unit_sigma_by_hand():
    assert float(sizing.unit_sigma(HAND, 20.0, 0.3, 2.0, 4)) == pytest.approx(0.0524693, rel=1e-5)


def test_drawn_terms_fall_as_one_over_fingers():
    only_drawn = Mismatch(0.0, 0.0, 0.004, 0.002)
    one = float(sizing.unit_sigma(only_drawn, 20.0, 0.3, 2.0, 1))
    four = float(sizing.unit_sigma(only_drawn, 20.0, 0.3, 2.0, 4))
    assert one == pytest.approx(math.hypot(0.004 / 0.3, 0.002 / 2.0), rel=1e-9)
    assert four == pytest.approx(one / 2.0, rel=1e-9)


def test_gains_scale_each_term():
    only_width = Mismatch(0.0, 0.0, 0.004, 0.0)
    assert float(sizing.unit_sigma(only_width, 20.0, 0.3, 2.0, 1, width_gain=1.3)) == pytest.approx(
        1.3 * 0.004 / 0.3, rel=1e-9)
    only_length = Mismatch(0.0, 0.0, 0.0, 0.002)
    assert float(sizing.unit_sigma(only_length, 20.0, 0.3, 0.5, 1, length_gain=-2.0)) == pytest.approx(
        2.0 * 0.002 / 0.5, rel=1e-9)


def test_terms_not_read_fail():
    with pytest.raises(SizingError, match="no width and length terms"):
        sizing.unit_sigma(Mismatch(4e-3, 0.01), 20.0, 0.3, 2.0, 4)


# THE MODEL'S RATIO SIGMA WITH THE TERMS
# Synthetic fingers of w = 1 um and a made-up width sigma of 50 nm, large enough to stand out of the
# Pelgrom terms: the width term is (0.05 um / 1 um)^2 / 4 fingers of a unit.

SENSITIVITY = "".join(f'[[sensitivity]]\nkind = "{k}"\nw = 1.0\nl = {l}\n'
                      'width = [[1e-12, 1.0], [1e-5, 1.0]]\nlength = [[1e-12, -1.0], [1e-5, -1.0]]\n\n'
                      for k in ("nmos", "pmos") for l in (1.0, 4.0))
GEOMETRY = {"nmos": (0.05, 0.1, "hand"), "pmos": (0.05, 0.1, "hand")}


def synthetic(text_extra=SENSITIVITY, geometry=GEOMETRY):
    t = sizing.parse_table(table_text() + "\n" + text_extra, "synthetic")
    t.attach_geometry(geometry)
    return t


def test_ratio_sigma_gains_the_terms():
    unit, load = Unit("nmos", 1.0, 4.0, 4), Unit("pmos", 1.0, 4.0, 4)
    ut = sizing.thermal_voltage(27.0)
    pelgrom = (4e-3 / (1.3 * ut)) ** 2 + 0.01 ** 2      # deep weak inversion, /um2
    drawn = (0.05 / 1.0) ** 2 + (0.1 / 4.0) ** 2
    expected = math.sqrt(pelgrom / 16.0 + drawn / 4.0) * math.sqrt(1 / 17 + 1 / 12)
    got = float(Point(synthetic(), [Mirror(unit, 17, 12)], [load], "tt").sigma_ratio(1e-9)[0])
    assert got == pytest.approx(expected, rel=0.02)
    without = float(Point(table(), [Mirror(unit, 17, 12)], [load], "tt").sigma_ratio(1e-9)[0])
    assert without == pytest.approx(math.sqrt(pelgrom / 16.0) * math.sqrt(1 / 17 + 1 / 12), rel=0.02)
    assert got > 1.3 * without


def test_terms_without_sensitivity_fail():
    p = Point(synthetic(text_extra=""), [Mirror(Unit("nmos", 1.0, 4.0, 4))], [Unit("pmos", 1.0, 4.0, 4)], "tt")
    with pytest.raises(SizingError, match="no sensitivity for nmos w=1.0 l=4.0"):
        p.sigma_ratio(1e-7)


def test_table_without_terms_fails():
    t = sizing.parse_table(table_text(), "synthetic")
    p = Point(t, [Mirror(Unit("nmos", 1.0, 4.0, 4))], [Unit("pmos", 1.0, 4.0, 4)], "tt")
    with pytest.raises(SizingError, match="no width and length terms"):
        p.sigma_ratio(1e-7)


def test_gains_interpolate_and_hold_flat():
    extra = ('[[sensitivity]]\nkind = "pmos"\nw = 1.0\nl = 1.0\n'
             'width = [[1e-9, 1.4], [1e-7, 1.0]]\nlength = [[1e-9, -1.0], [1e-7, -0.8]]\n')
    t = synthetic(text_extra=extra)
    width, length = t.geometry_gains("pmos", 1.0, 1.0, [1e-10, 1e-8, 1e-6])
    assert list(width) == pytest.approx([1.4, 1.2, 1.0])
    assert list(length) == pytest.approx([-1.0, -0.9, -0.8])


@pytest.mark.parametrize("extra, message", [
    ('[[sensitivity]]\nkind = "npn"\nw = 1.0\nl = 1.0\n', "kind must be"),
    ('[[sensitivity]]\nkind = "pmos"\nw = 1.0\nl = 1.0\nwidth = [[1e-9, 1.0]]\nlength = [[1e-9, 1.0]]\n',
     "at least two"),
    ('[[sensitivity]]\nkind = "pmos"\nw = 1.0\nl = 1.0\nwidth = [[1e-7, 1.0], [1e-9, 1.0]]\n'
     'length = [[1e-7, 1.0], [1e-9, 1.0]]\n', "must rise"),
    ('[[sensitivity]]\nkind = "pmos"\nw = 1.0\nl = 1.0\nwidth = [[1e-9, 1.0], [1e-7, "1"]]\n'
     'length = [[1e-9, 1.0], [1e-7, 1.0]]\n', "not an"),
    ('[[sensitivity]]\nkind = "pmos"\nw = 1.0\nl = 1.0\nwidth = [[1e-9, 1.0], [1e-7, 1.0]]\n'
     'length = [[1e-9, 1.0], [1e-6, 1.0]]\n', "same currents"),
    ('[[sensitivity]]\nkind = "pmos"\nl = 1.0\nwidth = [[1e-9, 1.0], [1e-7, 1.0]]\n'
     'length = [[1e-9, 1.0], [1e-7, 1.0]]\n', "missing 'w'"),
])
def test_garbled_sensitivity_fails(extra, message):
    with pytest.raises(SizingError, match=message):
        synthetic(text_extra=extra)


@pytest.mark.parametrize("geometry", [{"nmos": (-0.004, 0.0, "x")}, {"pmos": (0.004, math.nan, "x")}])
def test_bad_geometry_fails(geometry):
    with pytest.raises(SizingError, match="finite and not negative"):
        table(geometry=geometry)
