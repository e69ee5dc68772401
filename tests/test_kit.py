import re

import pytest

from sutmirrorlib import kits
from sutmirrorlib.kits import sky130


@pytest.mark.parametrize("kit", [sky130])
def test_roles_name_drawn_layers(kit):
    for role, layer in kit.ROLES.items():
        assert layer in kit.LAYERS, f"role {role} names layer {layer} with no GDS number"
    for dev in kit.DEVICES.values():
        assert dev["imp"] in kit.LAYERS
        assert dev["well"] is None or dev["well"] in kit.LAYERS
    for ring in kit.RINGS.values():
        assert ring["imp"] in kit.LAYERS


@pytest.mark.parametrize("kit", [sky130])
def test_layer_numbers(kit):
    seen = {}
    for name, (ln, dt) in kit.LAYERS.items():
        assert 0 <= ln < 256 and 0 <= dt < 256, name
        assert (ln, dt) not in seen, f"{name} and {seen.get((ln, dt))} share {ln}/{dt}"
        seen[(ln, dt)] = name


@pytest.mark.parametrize("kit", [sky130])
def test_rules_positive_on_grid_named(kit):
    for key, (value, rule) in kit.RULES.items():
        assert value > 0, key
        if key.endswith("_area"):
            continue  # um2: no grid
        assert abs(value / kit.GRID - round(value / kit.GRID)) < 1e-6, f"{key}={value} off grid"
        assert re.match(r"^[a-z0-9]+\.[0-9a-z]+", rule), f"{key}: rule name {rule!r}"


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.get("nokit")
