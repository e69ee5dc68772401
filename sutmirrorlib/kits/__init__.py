import importlib

KITS = ("sky130", "sg13g2")


class KitError(ValueError):
    pass


def get(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: this library knows {', '.join(KITS)}")
    return importlib.import_module(f"sutmirrorlib.kits.{name}")
