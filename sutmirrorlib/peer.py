import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as kdb

from sutmirrorlib.kits import sg13g2
from sutmirrorlib.mos import draw_mos

SCRIPT = Path(__file__).with_name("peer_pcell.py")
PIN = 2                 # pin purpose, left out of the comparison
PIN_KEY = 1             # GDS property naming the terminal of a pin-function shape of the peer
CORE = ("Activ", "GatPoly", "Cont", "Metal1")
KINDS = ("nmos", "pmos")

# layers the SG13_dev MOS code hands to its pin function, per terminal
PIN_LAYERS = {
    "S": {(8, 0), (8, 2)},
    "D": {(8, 0), (8, 2)},
    "G": {(5, 0), (5, 2)},
    "B": {(40, 0)},     # Substrate
}


class PeerError(RuntimeError):
    pass


def load_cases(path):
    try:
        with open(path, "rb") as f:
            table = tomllib.load(f)
    except OSError as e:
        raise PeerError(f"{path}: cannot read cases: {e.strerror}") from None
    except tomllib.TOMLDecodeError as e:
        raise PeerError(f"{path}: garbled cases: {e}") from None
    cases = table.get("case")
    if not isinstance(cases, list) or not cases:
        raise PeerError(f"{path}: no [[case]] entries")
    for i, c in enumerate(cases):
        where = f"{path} case {i + 1}"
        if c.get("kind") not in KINDS:
            raise PeerError(f"{where}: kind must be one of {KINDS}")
        for key in ("w", "l"):
            if not isinstance(c.get(key), (int, float)) or c[key] <= 0:
                raise PeerError(f"{where}: {key} must be a positive number of um")
        if not isinstance(c.get("fingers"), int) or c["fingers"] < 1:
            raise PeerError(f"{where}: fingers must be a whole number, at least 1")
        if ("miss" in c) != ("miss_xor" in c) or not isinstance(c.get("miss_xor", {}), dict):
            raise PeerError(f"{where}: a listed miss needs both miss and miss_xor (layer = um2)")
    return cases


# PEER DEVICES
def draw_peer(cases_path, out):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PeerError("PDK_ROOT is not set")
    kit_klayout = Path(root) / sg13g2.PDK / "libs.tech" / "klayout"
    if not kit_klayout.is_dir():
        raise PeerError(f"no klayout folder in the kit: {kit_klayout}")
    if shutil.which("klayout") is None:
        raise PeerError("klayout is not on PATH")
    out = Path(out)
    if out.exists():
        out.unlink()
    env = dict(os.environ, KLAYOUT_PATH=str(kit_klayout))
    run = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"cases={cases_path}",
                          "-rd", f"out={out}", "-rd", f"pin_key={PIN_KEY}"],
                         env=env, capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not out.exists():
        raise PeerError(f"klayout made no peer GDS (exit {run.returncode}): {run.stderr.strip()[-800:]}")
    return out


# COMPARISON
def pin_shape(shape, key):
    return key in PIN_LAYERS.get(shape.property(PIN_KEY), ())


# The pmos pin function draws S, D and G on top of the device's own shapes, so a pin shape is
# skipped as a shape. Subtracting its area would cut the drawn copy as well.
def without_pins(cell, li, key):
    region = kdb.Region()
    shapes = cell.begin_shapes_rec(li)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.polygon is not None and not pin_shape(shape, key):
            region.insert(shape.polygon.transformed(shapes.trans()))
        shapes.next()
    return region


# pin shapes are left out on the peer side only
def drawn_layers(layout, cell, peer=False):
    out = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype == PIN:
            continue
        key = (info.layer, info.datatype)
        if peer:
            region = without_pins(cell, li, key)
        else:
            region = kdb.Region(cell.begin_shapes_rec(li))   # text labels are not polygons
        if not region.is_empty():
            out[key] = region.merged()
    return out


def layer_name(key):
    for name, number in sg13g2.LAYERS.items():
        if number == key:
            return f"{name} {key[0]}/{key[1]}"
    return f"{key[0]}/{key[1]}"


# XOR area per layer in um2, over every drawing layer of either side
def compare_cells(peer_layout, peer_cell, our_layout, our_cell):
    peer = drawn_layers(peer_layout, peer_cell, peer=True)
    missing = [n for n in CORE if sg13g2.LAYERS[n] not in peer]
    if missing:
        raise PeerError(f"peer cell {peer_cell.name} draws no {', '.join(missing)}")
    ours = drawn_layers(our_layout, our_cell)
    if abs(peer_layout.dbu - our_layout.dbu) > 1e-12:
        raise PeerError(f"database units differ: {peer_layout.dbu} and {our_layout.dbu}")
    scale = peer_layout.dbu ** 2
    areas = {}
    for key in sorted(set(peer) | set(ours)):
        x = peer.get(key, kdb.Region()) ^ ours.get(key, kdb.Region())
        areas[layer_name(key)] = x.area() * scale
    return areas


def compare(peer_gds, cases):
    peer_gds = Path(peer_gds)
    if not peer_gds.is_file():
        raise PeerError(f"no peer GDS at {peer_gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(peer_gds))
    except RuntimeError as e:
        raise PeerError(f"{peer_gds}: unreadable GDS: {e}") from None
    results = []
    for i, case in enumerate(cases):
        cell = layout.cell(f"case{i}")
        if cell is None:
            raise PeerError(f"{peer_gds}: no cell case{i} for case {i + 1}")
        ours, our_cell, _ = draw_mos(sg13g2, case["kind"], case["w"], case["l"], case["fingers"],
                                     gate_contact=False)
        results.append(compare_cells(layout, cell, ours, our_cell))
    return results


def differing(areas):
    return {k: round(v, 6) for k, v in areas.items() if v > 0}
