import math
import re

import pytest

from conftest import run_ngspice
from sutmirrorlib import describe, netlist

PDK = {"sky130": "sky130A", "sg13g2": "ihp-sg13g2"}
NOMINAL_VDD = {"sky130": 1.80, "sg13g2": 1.20}
CORNER_VDD = {
    "sky130": {"ss": 1.60, "tt": 1.80, "ff": 1.95},
    "sg13g2": {"ss": 1.08, "tt": 1.20, "ff": 1.32},
}
COLD_CORNER = "ss"      # full scale at -40 C on the low supply only
CURRENTS = ("10n", "100n", "1u")

RANGE_END_FIGURES = ("weight", "err_ratio_pct", "err_target_pct", "drive_err_pct",
                     "vin_v", "vout_v", "vmid_v", "ioff_na")

FIGURE = re.compile(r"^([A-Za-z]\w*) =(.*)$")


# UNIT SIZES AS DECK PARAMETERS
# The junctions are taken from the written netlist. Without them, the lines lose their ad, as, pd
# and ps and the parameters are 0, which the SKY130 models take as no junction.
JUNCTIONS = ("ad", "as", "pd", "ps")
JUNCTION_FIELD = re.compile(r" (?:ad|as|pd|ps)=\S+")


def cells(kit, junctions=True):
    subckts = []
    params = []
    for cell, side in (("unit_nmirror", "n"), ("unit_pmirror", "p")):
        desc = describe.load_cell(cell, kit)
        text = netlist.subckt(desc)
        fields = {line.split()[0][1:]: dict(f.split("=", 1) for f in line.split()[6:])
                  for line in text.splitlines() if line.startswith("X")}
        subckts.append(text if junctions else JUNCTION_FIELD.sub("", text))
        unit = desc.kit.NETLIST_UNIT
        for size in ("bottom", "top"):
            found = {(d.w, d.l, d.m) + tuple(fields[d.name].get(k) for k in JUNCTIONS)
                     for d in desc.devices.values() if d.size == size}
            if len(found) != 1:
                pytest.fail(f"{cell} on {kit}: expected one {size} size, found {sorted(found, key=str)}")
            w, l, m, *values = found.pop()
            line = (f".param {side}_{size}_w={netlist.fmt(w)}{unit} "
                    f"{side}_{size}_l={netlist.fmt(l)}{unit} {side}_{size}_m={m}")
            if desc.kit.NETLIST_JUNCTIONS:
                if None in values:
                    pytest.fail(f"{cell} on {kit}: the {size} devices carry no junctions")
                line += "".join(f" {side}_{size}_{k}={v if junctions else 0}"
                                for k, v in zip(JUNCTIONS, values))
            params.append(line)
    return "".join(subckts) + "\n".join(params) + "\n"


# FIGURES
# Every "name = value" line is a figure: it must parse, be finite, appear once and be expected.
# ngspice's own meas lines pad a short name to 20 columns, so they do not match.
def figures(stdout, expected, where):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line.rstrip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            pytest.fail(f"{where}: unparsed line {line!r}")
        if not math.isfinite(value):
            pytest.fail(f"{where}: {name} is not finite ({text})")
        if name in found:
            pytest.fail(f"{where}: {name} printed twice")
        if name not in expected:
            pytest.fail(f"{where}: unexpected figure {name}")
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        pytest.fail(f"{where}: missing figures {', '.join(missing)}")
    return found


# RANGE-END PROBE
def range_end_names(corner):
    points = ["hot", "cold"] if corner == COLD_CORNER else ["hot"]
    return [f"{point}_{solve}_{side}_{figure}" for point in points for solve in ("g12", "g15")
            for side in ("p", "n") for figure in RANGE_END_FIGURES]


def run_range_end(tmp_path, kit, corners=None, junctions=True):
    result = {}
    for corner, vdd in CORNER_VDD[kit].items():
        if corners is not None and corner not in corners:
            continue
        folder = tmp_path / f"range_end_{kit}_{corner}"
        folder.mkdir(parents=True)
        values = {"CORNER": corner, "VDD": f"{vdd:.2f}", "VMID": f"{vdd / 2:.3f}",
                  "COLD": int(corner == COLD_CORNER)}
        out = run_ngspice(folder, f"{kit}.sp", cells(kit, junctions), PDK[kit], folder="range_end",
                          values=values)
        (folder / "stdout.txt").write_text(out)
        found = figures(out, range_end_names(corner), f"range_end/{kit}.sp at {corner}")
        result.update({f"{corner}_{name}": value for name, value in found.items()})
    return result


# REFERENCE DECKS FOR THE SIZING MODEL
def reference_names():
    names = []
    for current in CURRENTS:
        for side in ("n", "p"):
            names += [f"unit1_{side}_{current}", f"vin_{side}_{current}", f"vout_{side}_{current}",
                      f"w1217_{side}_{current}", f"vin_w1217_{side}_{current}",
                      f"vout_w1217_{side}_{current}"]
        names += [f"neg_{current}", f"tap_{current}", f"tap_main_{current}"]
    for side in ("n", "p"):
        names += [f"step_{side}_settle_us", f"step_{side}_vin_before_v",
                  f"step_{side}_vin_after_v", f"step_{side}_vload_before_v",
                  f"step_{side}_vload_after_v"]
    return names


def run_reference(tmp_path, kit):
    folder = tmp_path / f"reference_{kit}"
    folder.mkdir()
    vdd = NOMINAL_VDD[kit]
    values = {"VDD": f"{vdd:.2f}", "VMID": f"{vdd / 2:.3f}"}
    out = run_ngspice(folder, f"ref_{kit}.sp", cells(kit), PDK[kit], folder="sizing",
                      values=values)
    (folder / "stdout.txt").write_text(out)
    return figures(out, reference_names(), f"sizing/ref_{kit}.sp")
