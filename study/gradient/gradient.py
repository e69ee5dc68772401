import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)
import klayout.db as kdb  # noqa: E402

from sutmirrorlib import describe, netlist  # noqa: E402
from sutmirrorlib.mos import Drawer  # noqa: E402
from sutmirrorlib.primitives import array, placement  # noqa: E402

CELL = "unit_nmirror"
# Rows from the bottom, split by a slash. AB/BA is the generator's own two-row arrangement.
ARRANGEMENTS = ("ABBA", "AABB", "AB/BA", "AA/BB")

# MODELS AND CORNERS
# name, model section, temperature (C), supply (V)
CORNERS = {
    "sky130": [("tt", "tt", 27, 1.8), ("ss_cold", "ss", -40, 1.6), ("ss_hot", "ss", 125, 1.6),
               ("ff_cold", "ff", -40, 1.95), ("ff_hot", "ff", 125, 1.95)],
    "sg13g2": [("tt", "mos_tt", 27, 1.2), ("ss_cold", "mos_ss", -40, 1.08), ("ss_hot", "mos_ss", 125, 1.08),
               ("ff_cold", "mos_ff", -40, 1.32), ("ff_hot", "mos_ff", 125, 1.32)],
}
KIT_FILES = {
    "sky130": ("sky130A/libs.tech/combined/sky130.lib.spice",),
    "sg13g2": ("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
               "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib",
               "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"),
}
OPTIONS = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15"

# BENCH POINTS
# Input currents of the operating points. The two either side of 100 nA give the input's slope
# dV(in)/d ln(Iin), which is n U_T in weak inversion.
POINTS = {"95n": 95e-9, "100n": 100e-9, "105n": 105e-9, "1u": 1e-6}
FIGURE_POINTS = ("100n", "1u")
SLOPE_POINTS = ("95n", "105n")


class GradientError(ValueError):
    pass


def load(kit, arrangement="ABBA"):
    desc = describe.load_cell(CELL, kit)
    held = "".join(g.name * g.segments for g in desc.groups.values())
    if sorted(arrangement.replace("/", "")) != sorted(held):
        raise GradientError(f"{CELL}: arrangement {arrangement} does not hold the segments {held}")
    if len({len(row) for row in arrangement.split("/")}) != 1:
        raise GradientError(f"{CELL}: arrangement {arrangement} has rows of unequal length")
    desc.pattern = arrangement
    return desc


def grid(desc):
    return [list(row) for row in desc.pattern.split("/")]


def tag_of(arrangement):
    return arrangement.lower().replace("/", "_")


# The cell as the library's array primitive draws it, in the study's own arrangement. With more
# than one row the array adds a dummy row below and above.
def drawn(desc):
    grid_rows = grid(desc)
    offset = placement.largest_offset(grid_rows)
    layout = kdb.Layout()
    layout.dbu = desc.kit.DBU
    d = Drawer(desc.kit, layout, layout.create_cell(desc.cell))
    ring = "ptap" if desc.kind == "nmos" else "ntap"
    return array.draw(d, desc, placement.Arrangement(grid_rows, offset, offset == (0.0, 0.0)), ring)


# FINGER POSITIONS
# Every drawn finger that is not a dummy, from the array's placement record, at the centre of its
# gate in um.
def record(desc):
    return [f for f in drawn(desc).fingers if not f.dummy]


def fingers(desc):
    return [(f.device, f.x, f.y) for f in record(desc)]


def centre(points):
    xs = [p[1] for p in points]
    ys = [p[2] for p in points]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


# Distance between the first fingers of neighbouring segments in a row, the same in every row.
def segment_pitch(desc):
    found = record(desc)
    starts = {}
    for f in found:
        slot = (f.row, f.column)
        starts[slot] = min(starts.get(slot, f.x), f.x)
    slots = len(desc.pattern.replace("/", ""))
    if len(starts) != slots:
        raise GradientError(f"{desc.cell}: {len(found)} fingers do not split into {slots} segments")
    steps = set()
    for row in {r for r, _ in starts}:
        xs = sorted(x for (r, _), x in starts.items() if r == row)
        steps |= {round(b - a, 6) for a, b in zip(xs, xs[1:])}
    if not steps:
        raise GradientError(f"{desc.cell}: no row of {desc.pattern} holds two segments")
    if len(steps) != 1:
        raise GradientError(f"{desc.cell}: segments are not evenly spaced ({sorted(steps)} um)")
    return steps.pop()


def row_centres(desc):
    """Centre y in um of every active row, from the bottom."""
    rows = {}
    for f in record(desc):
        rows.setdefault(f.row, set()).add(round(f.y, 6))
    if any(len(ys) != 1 for ys in rows.values()):
        raise GradientError(f"{desc.cell}: the fingers of a row do not share one y")
    return [rows[r].pop() for r in sorted(rows)]


def row_pitch(desc):
    centres = row_centres(desc)
    if len(centres) < 2:
        raise GradientError(f"{desc.cell}: {desc.pattern} is one row, it has no row pitch")
    steps = {round(b - a, 6) for a, b in zip(centres, centres[1:])}
    if len(steps) != 1:
        raise GradientError(f"{desc.cell}: rows are not evenly spaced ({sorted(steps)} um)")
    return steps.pop()


def input_group(desc):
    gate_nets = {dev.g for dev in desc.devices.values()}
    found = [g for g in desc.groups.values() if g.terminal in gate_nets]
    if len(found) != 1:
        raise GradientError(f"{desc.cell}: expected one diode-connected group, found {len(found)}")
    return found[0]


def centroids(desc):
    """Mean finger position of each group, input group first."""
    first = input_group(desc)
    order = [first] + [g for g in desc.groups.values() if g is not first]
    found = fingers(desc)
    out = []
    for group in order:
        own = [f for f in found if f[0] in group.chain]
        out.append((group.name, sum(f[1] for f in own) / len(own), sum(f[2] for f in own) / len(own)))
    return out


# FLATTENED CELL
# One instance per finger at the drawn w and l. The threshold shift of a finger is its gate
# voltage lowered by the same amount, through a DC source between the cell's gate net and the
# finger's own gate, because neither kit's device subcircuit passes delvto on to the model.
def shifts(desc, gx, gy):
    """Threshold shift in V of every finger, gradients in mV/um from the array centre."""
    found = fingers(desc)
    cx, cy = centre(found)
    return [(dev, x, y, 1e-3 * (gx * (x - cx) + gy * (y - cy))) for dev, x, y in found]


def flat_subckt(desc, gx, gy, name):
    kit = desc.kit
    unit = kit.NETLIST_UNIT
    area = netlist.AREA_UNIT[unit]
    model = kit.DEVICES[desc.kind]
    junctions = {}
    if kit.NETLIST_JUNCTIONS:
        width = next(iter(desc.devices.values())).w
        junctions = netlist.junctions(kit, width, [(p.strips, p.gates) for p in drawn(desc).plans], desc.devices)
    lines = [f".subckt {name} {' '.join(desc.ports)}"]
    counts = dict.fromkeys(desc.devices, 0)
    for dev_name, x, y, shift in shifts(desc, gx, gy):
        dev = desc.devices[dev_name]
        counts[dev_name] += 1
        tag = f"{dev_name}_{counts[dev_name]}"
        line = (f"{model['prefix']}{tag} {dev.d} g{tag} {dev.s} {dev.b} {model['model']} "
                f"w={netlist.fmt(dev.w)}{unit} l={netlist.fmt(dev.l)}{unit} m=1")
        if dev_name in junctions:
            j = junctions[dev_name]
            line += (f" ad={netlist.fmt(j['ad'], 6)}{area} as={netlist.fmt(j['as'], 6)}{area}"
                     f" pd={netlist.fmt(j['pd'], 6)}{unit} ps={netlist.fmt(j['ps'], 6)}{unit}")
        lines.append(f"V{tag} {dev.g} g{tag} {shift:.9e}   $ x = {x:.3f} um, y = {y:.3f} um")
        lines.append(line)
    for dev_name, dev in desc.devices.items():
        if counts[dev_name] != dev.m:
            raise GradientError(f"{name}: {counts[dev_name]} fingers of {dev_name}, the description has {dev.m}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# DECK
# variants: (tag, arrangement, gx, gy) with gradients in mV/um. A tag of "lib" takes the
# library's own netlist of the cell unchanged, the reference for the flattened copies.
def variant_tag(arrangement, direction, gradient):
    if direction == "none":
        return f"{tag_of(arrangement)}_none"
    return f"{tag_of(arrangement)}_{direction}{gradient:g}".replace(".", "p")


def study_variants(corner):
    out = [("lib", "ABBA", 0.0, 0.0)]
    steps = (0.1, 0.01) if corner == "tt" else (0.1,)
    for arrangement in ARRANGEMENTS:
        out.append((variant_tag(arrangement, "none", 0), arrangement, 0.0, 0.0))
        for step in steps:
            out.append((variant_tag(arrangement, "x", step), arrangement, step, 0.0))
            out.append((variant_tag(arrangement, "y", step), arrangement, 0.0, step))
    return out


def deck(kit, corner, variants, includes, pdk_root):
    found = {c[0]: c for c in CORNERS[kit]}
    if corner not in found:
        raise GradientError(f"{kit}: no corner {corner!r}")
    _, section, temp, vdd = found[corner]
    files = [os.path.join(pdk_root, f) for f in KIT_FILES[kit]]
    lines = [f"* gradient study, {CELL} on {kit}, corner {corner} ({temp} C, {vdd} V)",
             "* written by study/gradient/gradient.py; edit that script, not this deck",
             f".lib {files[0]} {section}"]
    if kit == "sg13g2":
        lines.append(f".lib {files[1]} cap_typ")
    lines += [f".include {path}" for path in includes]
    lines += [OPTIONS, f".temp {temp}", f".param vdd={vdd}", "",
              "Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"Vctl ctl 0 {POINTS['100n']:g}", ""]
    if "lib" not in [v[0] for v in variants]:
        raise GradientError("the deck needs the library's own cell as its reference")

    # Every reference is a 1 S transconductor on v(ctl), so one alter sets every bench's current.
    for tag, arrangement, gx, gy in variants:
        cell = CELL if tag == "lib" else f"grad_{tag}"
        if tag != "lib":
            lines.append(flat_subckt(load(kit, arrangement), gx, gy, cell))
        lines += [f"* {tag}: {arrangement}, {gx:g} mV/um along x, {gy:g} mV/um along y",
                  f"Gref_{tag} pd_{tag} VSS ctl 0 1",
                  f"Xdrv_{tag} pd_{tag} pdo_{tag} VDD VSS unit_pmirror",
                  f"Vmi_{tag} pdo_{tag} nin_{tag} 0",
                  f"Xdut_{tag} nin_{tag} nout_{tag} VDD VSS {cell}",
                  f"Vmo_{tag} pl_{tag} nout_{tag} 0",
                  f"Xload_{tag} pl_{tag} plo_{tag} VDD VSS unit_pmirror",
                  f"Vpark_{tag} plo_{tag} VSS {{vdd/2}}", ""]
    lines.append(".control")
    if kit == "sg13g2":
        lines.append(f"pre_osdi {files[2]}")
    lines.append("set num_threads=1")
    for point, current in POINTS.items():
        lines += [f"* {point}", f"alter vctl dc={current:g}", "op"]
        for tag, *_ in variants:
            if point in FIGURE_POINTS:
                lines += [f"let gerr = (i(vmo_{tag})/i(vmi_{tag}) - 1) * 100",
                          f"let iin = i(vmi_{tag})",
                          f'echo "gerr_{tag}_{point} = $&gerr"',
                          f'echo "iin_{tag}_{point} = $&iin"']
            if point in SLOPE_POINTS and tag.endswith("none"):
                lines += [f"let vin = v(nin_{tag})",
                          f"let iin = i(vmi_{tag})",
                          f'echo "vin_{tag}_{point} = $&vin"',
                          f'echo "iin_{tag}_{point} = $&iin"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# DELVTO PROBE
# One bottom finger three times: plain, with delvto on its instance line, and behind a gate source
# of the same value. The study's gate sources stand for delvto only while the second equals the first.
PROBE_GATE = {"sky130": 0.5, "sg13g2": 0.3}       # V
PROBE_SHIFT = 0.01                                 # V
PROBE_FIGURES = ("id_plain", "id_delvto", "id_source")


def probe_deck(kit, pdk_root):
    desc = load(kit)
    dev = desc.devices[input_group(desc).chain[0]]
    unit = desc.kit.NETLIST_UNIT
    model = desc.kit.DEVICES[desc.kind]
    size = f"w={netlist.fmt(dev.w)}{unit} l={netlist.fmt(dev.l)}{unit}"
    files = [os.path.join(pdk_root, f) for f in KIT_FILES[kit]]
    section = CORNERS[kit][0][1]
    lines = [f"* delvto probe, {model['model']} on {kit}",
             "* written by study/gradient/gradient.py; edit that script, not this deck",
             f".lib {files[0]} {section}", OPTIONS, ".temp 27",
             f"Vg g 0 {PROBE_GATE[kit]}", "Vd d 0 0.5",
             "Vplain d dplain 0", f"{model['prefix']}plain dplain g 0 0 {model['model']} {size}",
             "Vdelvto d ddelvto 0", f"{model['prefix']}delvto ddelvto g 0 0 {model['model']} {size} delvto={PROBE_SHIFT}",
             "Vsource d dsource 0", f"Vshift g gsource {PROBE_SHIFT}",
             f"{model['prefix']}source dsource gsource 0 0 {model['model']} {size}",
             ".control"]
    if kit == "sg13g2":
        lines.append(f"pre_osdi {files[2]}")
    lines += ["set num_threads=1", "op"]
    for name in PROBE_FIGURES:
        lines += [f"let id = i(v{name[3:]})", f'echo "{name} = $&id"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figure_names(variants):
    names = []
    for tag, *_ in variants:
        for point in FIGURE_POINTS:
            names += [f"gerr_{tag}_{point}", f"iin_{tag}_{point}"]
        if tag.endswith("none"):
            for point in SLOPE_POINTS:
                names += [f"vin_{tag}_{point}", f"iin_{tag}_{point}"]
    return names
