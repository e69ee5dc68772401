import re

import pytest

from conftest import ROOT
from sutmirrorlib import kits
from sutmirrorlib.kits import sg13g2, sky130

KIT_MODULES = [sky130, sg13g2]

# rules the drawing code reads only where a kit has them
OPTIONAL_RULES = {"imp_encl_gate", "polycont_space_psdm", "npc_encl_polycont",
                  "local_encl_cont_local", "local_encl_cont_local_end"}


def test_kit_list():
    assert kits.KITS == ("sky130", "sg13g2")
    for name, kit in zip(kits.KITS, KIT_MODULES):
        assert kits.get(name) is kit and kit.NAME == name


@pytest.mark.parametrize("kit", KIT_MODULES, ids=lambda k: k.NAME)
def test_roles_name_drawn_layers(kit):
    for role, layer in kit.ROLES.items():
        assert layer is None or layer in kit.LAYERS, f"role {role} names layer {layer} with no GDS number"
    for dev in kit.DEVICES.values():
        assert dev["imp"] is None or dev["imp"] in kit.LAYERS
        assert dev["well"] is None or dev["well"] in kit.LAYERS
    for ring in kit.RINGS.values():
        assert ring["imp"] is None or ring["imp"] in kit.LAYERS


def test_same_roles_and_keys_in_every_kit():
    assert sky130.ROLES.keys() == sg13g2.ROLES.keys()
    assert sky130.DEVICES.keys() == sg13g2.DEVICES.keys()
    assert sky130.RINGS.keys() == sg13g2.RINGS.keys()


@pytest.mark.parametrize("kit", KIT_MODULES, ids=lambda k: k.NAME)
def test_every_rule_read_is_in_the_table(kit):
    code = "".join(p.read_text() for p in (ROOT / "sutmirrorlib").rglob("*.py"))
    read = set(re.findall(r'rule\("([a-z0-9_]+)"\)', code))
    assert read, "no rule reads found"
    missing = sorted(read - set(kit.RULES) - OPTIONAL_RULES)
    assert not missing, f"{kit.NAME} lacks {missing}"


@pytest.mark.parametrize("kit", KIT_MODULES, ids=lambda k: k.NAME)
def test_layer_numbers(kit):
    seen = {}
    for name, (ln, dt) in kit.LAYERS.items():
        assert 0 <= ln < 256 and 0 <= dt < 256, name
        assert (ln, dt) not in seen, f"{name} and {seen.get((ln, dt))} share {ln}/{dt}"
        seen[(ln, dt)] = name


@pytest.mark.parametrize("kit", KIT_MODULES, ids=lambda k: k.NAME)
def test_rules_positive_on_grid_named(kit):
    for key, (value, rule) in kit.RULES.items():
        assert value > 0, key
        if key.endswith("_area"):
            continue  # um2: no grid
        assert abs(value / kit.GRID - round(value / kit.GRID)) < 1e-6, f"{key}={value} off grid"
        assert re.match(r"^[A-Za-z0-9]+\.[0-9a-z]+", rule), f"{key}: rule name {rule!r}"


# a few values against the SG13G2 layout rules, as the kit's DRC deck states them
def test_sg13g2_rule_values():
    want = {"cont_size": (0.16, "Cnt.a"), "cont_space": (0.18, "Cnt.b"), "diff_encl_cont": (0.07, "Cnt.c"),
            "cont_space_gate": (0.11, "Cnt.f"), "poly_endcap": (0.18, "Gat.c"),
            "nwell_encl_pdiff": (0.31, "NW.c"), "imp_encl_gate": (0.30, "pSD.i"),
            "cont_local_size": (0.19, "V1.a"), "m1_width": (0.20, "M2.a")}
    for key, value in want.items():
        assert sg13g2.RULES[key] == value, key
    assert sg13g2.DEVICES["nmos"]["model"] == "sg13_lv_nmos"
    assert sg13g2.DEVICES["pmos"]["model"] == "sg13_lv_pmos"
    assert sg13g2.SUPPLY == 1.2 and sg13g2.GRID == 0.005


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.get("nokit")
