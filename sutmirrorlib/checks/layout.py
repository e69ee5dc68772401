import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from sutmirrorlib import describe, kits
from sutmirrorlib.primitives.placement import PlacementError, least_offset

# LIMITS
LIMITS = {
    "centroid_x": 0.01,   # unit pitches, added to the least offset the counts allow
    "centroid_y": 0.01,
}
RING_NETS = {"ptap": "VSS", "ntap": "VDD"}
TOLERANCE = 1e-9          # pitches, rounding of exact ties

GDS_HEADER = b"\x00\x06\x00\x02"
LABELS = (("m1_label", "m1"), ("m2_label", "m2"), ("net_label", "m1"))


class CheckError(Exception):
    pass


@dataclass
class Segment:
    x: float                # centre, um
    y: float
    area: float             # um2
    box: kdb.Box
    gate: str
    sides: tuple
    kind: str
    doping: str
    device: object = None
    dummy: bool = False


@dataclass
class Row:
    index: int
    polygon: kdb.Polygon
    polarity: str
    y: float = 0.0          # centre, um
    segments: list = field(default_factory=list)
    ring: object = None

    @property
    def active(self):
        return any(not s.dummy for s in self.segments)


@dataclass
class Group:
    gate: str
    drain: str
    devices: list
    sources: set
    segments: list = field(default_factory=list)
    x: float = 0.0
    y: float = 0.0
    worst_x: tuple = None   # (|dx| um, partner)
    worst_y: tuple = None

    @property
    def name(self):
        return "+".join(d.name for d in self.devices)


@dataclass
class Ring:
    index: int
    polygon: kdb.Polygon
    kind: str
    doping: str
    net: str
    contacts: int
    metal: bool
    rows: list = field(default_factory=list)


@dataclass
class Result:
    cell: str
    groups: list
    rows: list
    rings: list
    pitch: tuple
    pitch_note: str
    limits: tuple
    failures: list

    @property
    def passed(self):
        return not self.failures


# READING
def read_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    with open(path, "rb") as f:
        head = f.read(4)
    if not head:
        raise CheckError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise CheckError(f"{path}: garbled GDS ({str(e).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path}: no cell {cell_name!r}")
    cell.flatten(True)
    return layout, cell


def inner_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for piece in polygon.decompose_trapezoids():
        c = piece.bbox().center()
        if polygon.inside(c):
            return c
    raise CheckError(f"no inner point found for the polygon at {polygon.bbox()}")


def centroid(polygon):
    total, sx, sy = 0.0, 0.0, 0.0
    for piece in polygon.decompose_trapezoids():
        a = piece.area()
        c = piece.bbox().center()
        total += a
        sx += a * c.x
        sy += a * c.y
    return sx / total, sy / total, total


class Layers:
    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def index(self, layer_name):
        return self.layout.layer(*self.kit.LAYERS[layer_name])

    def flat(self, layer_name):
        if layer_name is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(self.index(layer_name))).merged()

    def role(self, role):
        return self.flat(self.kit.ROLES.get(role))

    def texts(self, layer_name):
        out = []
        for shape in self.cell.shapes(self.index(layer_name)).each():
            if shape.is_text():
                t = shape.text
                out.append((t.string, kdb.Point(t.x, t.y)))
        return out

    def um(self, v):
        return v * self.dbu


# CONNECTIVITY
# Diffusion is cut at every gate so that source and drain come out as nets of their own.
class Nets:
    def __init__(self, layers):
        kit, layout, cell = layers.kit, layers.layout, layers.cell
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.region = {}

        def make(role):
            name = kit.ROLES.get(role)
            if name is None:
                return None
            return self.l2n.make_layer(layers.index(name), role)

        gate = make("gate")
        diffusion = make("active")
        if kit.ROLES["tap"] != kit.ROLES["active"]:
            diffusion = diffusion + make("tap")
        diffusion = diffusion - gate
        self.l2n.register(diffusion, "diffusion")
        self.region = {"diffusion": diffusion, "gate": gate}
        for role in ("cont", "local", "cont_local", "m1", "via1", "m2"):
            self.region[role] = make(role)
        r = self.region
        for layer in r.values():
            self.l2n.connect(layer)
        for lower, cut, upper in (("diffusion", "cont", "local"), ("gate", "cont", "local"),
                                  ("local", "cont_local", "m1"), ("m1", "via1", "m2")):
            self.l2n.connect(r[lower], r[cut])
            self.l2n.connect(r[cut], r[upper])
        self.l2n.extract_netlist()

        # names from texts
        self.names = {}
        self.stray = []
        seen = set()
        for label_role, target in LABELS:
            layer_name = kit.ROLES.get(label_role)
            if layer_name is None or (layer_name, target) in seen:
                continue
            seen.add((layer_name, target))
            for text, point in layers.texts(layer_name):
                net = self.l2n.probe_net(r[target], point)
                if net is None:
                    self.stray.append((text, point))
                    continue
                self.names.setdefault(net.cluster_id, set()).add(text)

    def probe(self, region, point):
        return self.l2n.probe_net(self.region[region], point)

    def name(self, net):
        if net is None:
            return None
        names = self.names.get(net.cluster_id)
        if not names:
            return None
        return "/".join(sorted(names))

    def reaches(self, net, role):
        return not self.l2n.shapes_of_net(net, self.region[role], True).is_empty()


# IMPLANT AND WELL
def polarity(layers, region, imp_n, imp_p):
    if not imp_p.is_empty() and region.not_inside(imp_p).is_empty():
        return "p"
    if layers.kit.ROLES.get("imp_n") is None:
        return "n" if region.interacting(imp_p).is_empty() else None
    if not imp_n.is_empty() and region.not_inside(imp_n).is_empty():
        return "n"
    return None


def well_side(region, well):
    if region.interacting(well).is_empty():
        return "out"
    if region.not_inside(well).is_empty():
        return "in"
    return None


def kind_of(table, kit, pol, side):
    for kind, spec in table.items():
        want = "p" if spec["imp"] == kit.ROLES["imp_p"] else "n"
        if (want, "in" if spec["well"] else "out") == (pol, side):
            return kind
    return None


def doping(pol, side):
    where = {"in": "inside the n well", "out": "outside the n well"}.get(side, "partly in the n well")
    return f"{pol}+ {where}" if pol else f"of mixed implant {where}"


def listed(items, shown=3):
    text = ", ".join(items[:shown])
    return text + (f" and {len(items) - shown} more" if len(items) > shown else "")


def fmt(v):
    return f"{v:.3f}"


def at(layers, point):
    return f"({fmt(layers.um(point.x))}, {fmt(layers.um(point.y))})"


def check(kit_name, gds, cell_name, description=None):
    try:
        kit = kits.get(kit_name)
    except kits.KitError as e:
        raise CheckError(str(e)) from None
    try:
        desc = describe.load(description, kit_name) if description else describe.load_cell(cell_name, kit_name)
    except describe.DescriptionError as e:
        raise CheckError(str(e)) from None
    layout, cell = read_cell(gds, cell_name)
    layers = Layers(kit, layout, cell)
    nets = Nets(layers)
    failures = []
    for text, point in nets.stray:
        failures.append(f"label {text!r} at {at(layers, point)} lies on no metal")
    for names in sorted({", ".join(sorted(n)) for n in nets.names.values() if len(n) > 1}):
        failures.append(f"short: one net carries the texts {names}")

    # DIFFUSION AND GATES
    gate = layers.role("gate")
    active = layers.role("active")
    tap_layer = kit.ROLES["tap"]
    device_active = active.interacting(gate)
    if tap_layer == kit.ROLES["active"]:
        taps = active.not_interacting(gate)
        diffusion = active - gate
    else:
        taps = layers.role("tap")
        diffusion = (active + taps) - gate
    channels = (gate & device_active).merged()
    if channels.is_empty():
        raise CheckError("no gate over diffusion, nothing to check")
    imp_n, imp_p, well = layers.role("imp_n"), layers.role("imp_p"), layers.role("well_n")

    # SEGMENTS
    segments, unmatched, wrong = [], [], {}
    for polygon in channels.each():
        region = kdb.Region(polygon)
        cx, cy, area = centroid(polygon)
        where = f"({fmt(layers.um(cx))}, {fmt(layers.um(cy))})"
        gate_net = nets.probe("gate", inner_point(polygon))
        sides = []
        for sliver in ((region.sized(2) - region) & diffusion).each():
            sides.append(nets.probe("diffusion", inner_point(sliver)))
        named = [nets.name(n) for n in [gate_net] + sides]
        if None in named:
            raise CheckError(f"unlabelled net at the segment at {where} um "
                             f"(gate, sides: {', '.join(n or '?' for n in named)})")
        pol, side = polarity(layers, region, imp_n, imp_p), well_side(region, well)
        seg = Segment(x=layers.um(cx), y=layers.um(cy), area=area * layers.dbu ** 2,
                      box=polygon.bbox(), gate=named[0], sides=tuple(named[1:]),
                      kind=kind_of(kit.DEVICES, kit, pol, side), doping=doping(pol, side))
        segments.append(seg)
        if len(seg.sides) != 2:
            unmatched.append(f"{where} (diffusion on {len(seg.sides)} side(s))")
            continue
        # a dummy sits wholly on the rail, or wholly on the supply of its own ring (a pair's
        # dummy rows, whose rail is the common source)
        supply = RING_NETS["ptap" if seg.kind == "nmos" else "ntap"]
        if seg.gate in (desc.rail, supply) and set(seg.sides) == {seg.gate}:
            seg.dummy = True
            continue
        for dev in desc.devices.values():
            if dev.g == seg.gate and sorted((dev.d, dev.s)) == sorted(seg.sides):
                seg.device = dev
                break
        if seg.device is None:
            unmatched.append(f"{where} (gate {seg.gate}, sides {seg.sides[0]} and {seg.sides[1]})")
        elif seg.kind != seg.device.kind:
            wrong.setdefault((seg.device.name, seg.device.kind, seg.doping), []).append(where)
    if unmatched:
        failures.append(f"{len(unmatched)} segment(s) match no device: {listed(unmatched)}")
    for (name, kind, dope), places in wrong.items():
        failures.append(f"{len(places)} segment(s) of {name} ({kind}) are {dope}: {listed(places)}")

    # ROWS
    rows = []
    for i, polygon in enumerate(sorted(device_active.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))):
        region = kdb.Region(polygon)
        row = Row(index=i + 1, polygon=polygon, polarity=polarity(layers, region, imp_n, imp_p),
                  y=layers.um(polygon.bbox().center().y))
        row.segments = sorted((s for s in segments if polygon.bbox().contains(s.box.center())),
                              key=lambda s: s.x)
        rows.append(row)
    active_rows = [r for r in rows if r.active]

    # RINGS
    rings = []
    contacts = layers.role("cont")
    for polygon in taps.each():
        if polygon.holes() == 0:
            continue
        region = kdb.Region(polygon)
        net = nets.probe("diffusion", inner_point(polygon))
        pol, side = polarity(layers, region, imp_n, imp_p), well_side(region, well)
        rings.append(Ring(index=len(rings) + 1, polygon=polygon, kind=kind_of(kit.RINGS, kit, pol, side),
                          doping=doping(pol, side), net=nets.name(net) or "no named net",
                          contacts=contacts.interacting(region).count(),
                          metal=net is not None and nets.reaches(net, "m1")))
    for row in rows:
        row_region = kdb.Region(row.polygon)
        best = None
        for ring in rings:
            for h in range(ring.polygon.holes()):
                hole = kdb.Polygon(list(ring.polygon.each_point_hole(h)))
                if row_region.not_inside(kdb.Region(hole)).is_empty():
                    if best is None or hole.area() < best[1]:
                        best = (ring, hole.area())
        if best:
            row.ring = best[0]
            best[0].rows.append(row.index)
    for row in rows:
        if not row.segments:
            continue
        where = at(layers, row.polygon.bbox().center())
        want = "ptap" if row.polarity == "n" else "ntap" if row.polarity == "p" else None
        if row.ring is None:
            failures.append(f"ring: row {row.index} at {where} has no closed {want or 'tap'} ring")
        elif want is None:
            failures.append(f"ring: row {row.index} at {where} has neither n nor p implant")
        elif row.ring.kind != want:
            failures.append(f"ring {row.ring.index} around row {row.index} is {row.ring.doping}, "
                            f"needs {want}")
    for ring in rings:
        if not ring.rows:
            continue
        where = at(layers, ring.polygon.bbox().p1)
        if ring.contacts == 0:
            failures.append(f"ring {ring.index} at {where} has no contacts")
        elif not ring.metal:
            failures.append(f"ring {ring.index} at {where} is not joined to first metal")
        supply = RING_NETS.get(ring.kind)
        if supply and ring.net != supply:
            failures.append(f"ring {ring.index} at {where} is on {ring.net}, needs {supply}")

    # DUMMIES
    for row in rows:
        if not row.segments:
            continue
        ends = [("left", row.segments[0]), ("right", row.segments[-1])]
        for side, seg in ends:
            if not seg.dummy:
                failures.append(f"dummy: row {row.index} has no dummy at its {side} end")
        if row.active:
            continue
        peers = [r for r in active_rows if r.ring is row.ring and r.polarity == row.polarity]
        if not peers:
            continue
        y = row.polygon.bbox().center().y
        low = min(r.polygon.bbox().center().y for r in peers)
        high = max(r.polygon.bbox().center().y for r in peers)
        if low < y < high:
            failures.append(f"dummy: row {row.index} of dummies lies between active rows")

    # UNIT PITCH
    total = sum(g.segments for g in desc.groups.values())
    if not active_rows:
        raise CheckError("no row holds a device segment, no pitch to measure")
    cols = math.ceil(total / len(active_rows))
    widest = max(active_rows, key=lambda r: r.polygon.bbox().width())
    if len(widest.segments) < 3:
        raise CheckError(f"row {widest.index} has {len(widest.segments)} gates, "
                         "too few to measure a pitch")
    span = widest.segments[-2].box.right - widest.segments[1].box.left
    pitch_x = layers.um(span) / cols
    if len(active_rows) > 1:
        ys = sorted(r.polygon.bbox().center().y for r in active_rows)
        pitch_y = layers.um(ys[-1] - ys[0]) / (len(ys) - 1)
        note = f"row {widest.index} over {cols} columns, {len(active_rows)} active rows"
    else:
        pitch_y = layers.um(widest.polygon.bbox().height())
        note = f"row {widest.index} over {cols} columns, one active row (y is its height)"

    # GROUPS
    groups = {}
    for dev in desc.devices.values():
        g = groups.setdefault((dev.g, dev.d), Group(gate=dev.g, drain=dev.d, devices=[], sources=set()))
        g.devices.append(dev)
        g.sources.add(dev.s)
    for seg in segments:
        if seg.device is not None:
            groups[(seg.device.g, seg.device.d)].segments.append(seg)
    drawn = []
    for g in groups.values():
        if not g.segments:
            failures.append(f"device {g.name} (gate {g.gate}, drain {g.drain}) is not drawn")
            continue
        area = sum(s.area for s in g.segments)
        g.x = sum(s.x * s.area for s in g.segments) / area
        g.y = sum(s.y * s.area for s in g.segments) / area
        drawn.append(g)
    try:
        least = least_offset({name: gr.units for name, gr in desc.groups.items()}, len(active_rows))
    except PlacementError as e:
        raise CheckError(f"no least offset for {len(active_rows)} active rows: {e}") from None
    limit_x = least[0] + LIMITS["centroid_x"]
    limit_y = least[1] + LIMITS["centroid_y"]
    for g in drawn:
        for p in drawn:
            if p is g or not (p.gate == g.gate or p.sources & g.sources):
                continue
            dx, dy = abs(p.x - g.x), abs(p.y - g.y)
            if g.worst_x is None or dx > g.worst_x[0]:
                g.worst_x = (dx, p.name)
            if g.worst_y is None or dy > g.worst_y[0]:
                g.worst_y = (dy, p.name)
        if g.worst_x is None:
            continue
        if g.worst_x[0] / pitch_x > limit_x + TOLERANCE:
            failures.append(f"centroid {g.name}: x offset {g.worst_x[0] / pitch_x:.3f} pitches "
                            f"from {g.worst_x[1]}, limit {limit_x:.3f}")
        if g.worst_y[0] / pitch_y > limit_y + TOLERANCE:
            failures.append(f"centroid {g.name}: y offset {g.worst_y[0] / pitch_y:.3f} pitches "
                            f"from {g.worst_y[1]}, limit {limit_y:.3f}")

    return Result(cell=cell_name, groups=list(groups.values()), rows=rows, rings=rings,
                  pitch=(pitch_x, pitch_y), pitch_note=note, limits=(limit_x, limit_y),
                  failures=failures)


# REPORT
def table(header, lines):
    cells = [header] + lines
    widths = [max(len(str(r[i])) for r in cells) for i in range(len(header))]
    return "\n".join("  ".join(str(v).ljust(w) for v, w in zip(r, widths)).rstrip() for r in cells)


def report(result):
    px, py = result.pitch
    lx, ly = result.limits
    out = [f"unit pitch x {fmt(px)} um, y {fmt(py)} um ({result.pitch_note})", ""]
    lines = []
    for g in result.groups:
        failed = any(f.startswith(f"centroid {g.name}:") for f in result.failures)
        if not g.segments:
            lines.append([g.name, g.gate, g.drain, 0] + ["-"] * 9 + ["fail"])
            continue
        if g.worst_x is None:
            lines.append([g.name, g.gate, g.drain, len(g.segments), fmt(g.x), fmt(g.y)]
                         + ["-"] * 6 + [f"{lx:.3f}/{ly:.3f}", "pass"])
            continue
        lines.append([g.name, g.gate, g.drain, len(g.segments), fmt(g.x), fmt(g.y),
                      fmt(g.worst_x[0]), f"{g.worst_x[0] / px:.3f}", g.worst_x[1],
                      fmt(g.worst_y[0]), f"{g.worst_y[0] / py:.3f}", g.worst_y[1],
                      f"{lx:.3f}/{ly:.3f}", "fail" if failed else "pass"])
    out.append(table(["group", "gate", "drain", "segments", "x um", "y um", "|dx| um", "pitches", "from",
                      "|dy| um", "pitches", "from", "limit", "result"], lines))
    out.append("")
    lines = []
    for row in result.rows:
        failed = any(f.startswith((f"dummy: row {row.index} ", f"ring: row {row.index} "))
                     for f in result.failures)
        segs = row.segments
        lines.append([row.index, row.polarity or "?", fmt(row.y), len(segs), "active" if row.active else "dummies",
                      "dummy" if segs and segs[0].dummy else "device",
                      "dummy" if segs and segs[-1].dummy else "device",
                      row.ring.index if row.ring else "-", "fail" if failed else "pass"])
    out.append(table(["row", "implant", "y um", "gates", "holds", "left end", "right end", "ring", "result"], lines))
    out.append("")
    lines = []
    for ring in result.rings:
        if not ring.rows:
            continue
        failed = any(f.startswith(f"ring {ring.index} ") for f in result.failures)
        lines.append([ring.index, ring.kind or "?", ring.net, ring.contacts, "yes" if ring.metal else "no",
                      ",".join(str(i) for i in ring.rows), "fail" if failed else "pass"])
    if lines:
        out.append(table(["ring", "kind", "net", "contacts", "first metal", "rows", "result"], lines))
    else:
        out.append("no closed ring around any row")
    out.append("")
    if result.passed:
        out.append(f"CHECK PASS {result.cell}")
    else:
        out.append(f"CHECK FAIL {result.cell}: " + "; ".join(result.failures))
    return "\n".join(out)


# A crash is reported as a check that could not run (exit 2), never as a failed item or a pass.
def run(kit_name, gds, cell_name, description=None):
    try:
        result = check(kit_name, gds, cell_name, description)
    except CheckError as e:
        return 2, f"CHECK ERROR {cell_name}: {e}"
    except Exception as e:
        return 2, f"CHECK ERROR {cell_name}: the check crashed ({type(e).__name__}: {e})"
    return (0 if result.passed else 1), report(result)
