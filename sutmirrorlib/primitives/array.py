from dataclasses import dataclass, field

import klayout.db as kdb

from sutmirrorlib.mos import Drawer, ceil_grid, draw_row, snap
from sutmirrorlib.primitives import placement
from sutmirrorlib.primitives.ring import draw_ring, draw_tap_line, tap_line_height

# LAYOUT MARGINS (nm)
# Room above the kit's rules, not rules themselves.
BUS_EXTRA_SPACE = 200   # added to the second-metal spacing between buses
BUS_ABOVE_BAR = 300     # first bus above the gate bar
RING_GAP_X = 600        # row end to the ring's inner edge, or to the first strap
STRAP_GAP = 600         # last strap to the ring's inner edge
RING_GAP_BELOW = 450    # dummy pads to the ring's inner edge, or to the tap line below
RING_GAP_ABOVE = 400    # last bus to the ring's inner edge
ROW_GAP = 400           # a row's last bus (or a dummy row's top) to the next tap line
RAIL_GAP = 400          # ring (or its well) to a feed-through rail
RAIL_WIDTH = 500
RAIL_PITCH = 900
LARGEST_ROWS = 4        # rows tried for placement rows = "smallest"
UNDER_GAP = 300         # dummy pads to the under bar's poly


class ArrayError(ValueError):
    pass


@dataclass
class RowPlan:
    dummy_row: bool
    strips: list
    gates: list             # (device, L, gate net, "bar", "under" or "pad")
    slots: list             # per gate: (column, group), column -1 or cols for the end dummies


@dataclass
class Finger:
    device: str             # "DUMMY" for a dummy
    group: str              # None for a dummy
    gate: str
    drain: str
    source: str
    x: float                # gate centre, um
    y: float
    l: float                # gate length, um
    row: int                # drawn row from the bottom, dummy rows counted
    column: int
    dummy: bool


@dataclass
class Array:
    arrangement: object
    plans: list
    rows: list = field(default_factory=list)     # mos.Row of each drawn row
    fingers: list = field(default_factory=list)
    ring: object = None
    bus_y: dict = field(default_factory=dict)    # active row: {net: y of its bus}
    bus_height: int = 0
    riser_at: dict = field(default_factory=dict)  # net: a point on its first metal, for its text


# SEGMENT PLAN
# A segment of a chain [b, t]: rail | b | n1 | t | term | t | n1 | b | rail, so neighbouring
# segments share a rail strip.
def segment(desc, group):
    chain = desc.groups[group].chain
    gate_nets = gate_nets_of(desc)
    half_g, half_s = [], []
    for name in chain:
        dev = desc.devices[name]
        for f in range(dev.nf):
            half_g.append((dev.name, dev.l, dev.g, BARS[gate_nets.index(dev.g)]))
            half_s.append(dev.d if f % 2 == 0 else dev.s)
    gates = half_g + list(reversed(half_g))
    strips = half_s + list(reversed(half_s[:-1])) + [desc.rail]
    return strips, gates


# The first gate net meets in a bar above the row, a second in a bar below it.
BARS = ("bar", "under")


def gate_nets_of(desc):
    nets = []
    for group in desc.groups.values():
        for name in group.chain:
            if desc.devices[name].g not in nets:
                nets.append(desc.devices[name].g)
    if len(nets) > len(BARS):
        raise ArrayError(f"{desc.cell}: {len(nets)} gate nets; an array row joins at most {len(BARS)}")
    return nets


def dummy_of(gates, rail):
    return [("DUMMY", g[1], rail, "pad") for g in gates]


# Dummy rows tie to the ring's supply, the rail of a mirror; a pair's rail is its common source.
def plan_rows(desc, arrangement, tie=None):
    rail = desc.rail
    tie = tie or rail
    first_group = next(iter(desc.groups))
    plans = []
    for row in arrangement.grid:
        strips, gates, slots = [rail], [], []
        for col, group in enumerate(row):
            seg_strips, seg_gates = segment(desc, group if group is not None else first_group)
            if group is None:
                seg_strips, seg_gates = [rail] * len(seg_strips), dummy_of(seg_gates, rail)
            strips += seg_strips
            gates += seg_gates
            slots += [(col, group)] * len(seg_gates)
        # one dummy at each end, as long as its neighbour
        gates = [("DUMMY", gates[0][1], rail, "pad")] + gates + [("DUMMY", gates[-1][1], rail, "pad")]
        strips = [rail] + strips + [rail]
        slots = [(-1, None)] + slots + [(len(row), None)]
        plans.append(RowPlan(dummy_row=False, strips=strips, gates=gates, slots=slots))
    if len(plans) > 1:
        below, above = plans[0], plans[-1]
        plans.insert(0, RowPlan(True, [tie] * len(below.strips), dummy_of(below.gates, tie), below.slots))
        plans.append(RowPlan(True, [tie] * len(above.strips), dummy_of(above.gates, tie), above.slots))
    return plans


def _row_extent(kit, kind, w, strips, gates):
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    row = _draw_row(Drawer(kit, layout, layout.create_cell("extent")), kind, w, 0, 0, strips, gates)
    return row.bottom, row.top


# UNDER BAR
# Gates of the second net run down past the dummy pads into a contacted bar of their own.
def _draw_row(d, kind, w, x0, y0, strips, gates):
    row = draw_row(d, kind, w, x0, y0, strips, gates)
    under = [g for g in row.gates if g.contact == "under"]
    row.under_local = None
    if not under:
        return row
    c = d.rule("cont_size")
    pe = d.rule("poly_encl_cont")
    pee = d.rule("poly_encl_cont_end")
    npc = d.rule("npc_encl_polycont") if "npc_encl_polycont" in d.kit.RULES else 0
    pads = [g.pad_cont for g in row.gates if g.contact == "pad"]
    floor = min([p[1] - max(pee, npc) for p in pads] + [row.y1 - d.rule("poly_endcap")])
    u_c2 = snap(floor - UNDER_GAP - max(pee, npc))
    u_c1 = u_c2 - c
    ux1 = min(g.x1 for g in under)
    ux2 = max(g.x2 for g in under)
    for g in under:
        d.box("gate", g.x1, u_c1 - pee, g.x2, row.y1)
        cx = snap((g.x1 + g.x2) // 2 - c // 2)
        if g.x2 - g.x1 < c + 2 * pe:
            cx = g.x1
        d.box("cont", cx, u_c1, cx + c, u_c2)
    d.box("gate", ux1, u_c1 - pee, ux2, u_c2 + pee)
    row.under_local = d.box("local", ux1, u_c1, ux2, u_c2)
    d.box("poly_cont_mark", ux1 - npc, u_c1 - npc, ux2 + npc, u_c2 + npc)
    row.bottom = min(row.bottom, u_c1 - pee, u_c1 - npc)
    return row


def _check_pads(d, plan):
    c = d.rule("cont_size")
    pe = d.rule("poly_encl_cont")
    gap = d.rule("cont_size") + 2 * d.rule("cont_space_gate")
    for i in range(len(plan.gates) - 1):
        a, b = plan.gates[i], plan.gates[i + 1]
        if a[3] == "pad" and b[3] == "pad":
            over = max(0, c + 2 * pe - round(a[1] * 1000)) // 2 + max(0, c + 2 * pe - round(b[1] * 1000)) // 2
            if gap - over < d.rule("poly_space"):
                raise ArrayError(f"dummy pads of L={a[1]} and {b[1]} um collide; the array needs longer dummies")


# DRAWING
# Rows are stacked from the bottom, each with its dummy pads, diffusion, gate bars and second-metal
# buses. Rail strips on the ring's supply run down into the ring (first row) or into the tap line
# under their row, which reaches the ring's sides; every other strip rises in first metal to its
# bus. A bus net found in several rows, and a gate net with no strip in its row (a pair's inputs),
# gets a first-metal strap left of the rows.
def draw(d, desc, arrangement, ring_kind, ring_net=None):
    kit = d.kit
    kind = desc.kind
    w = next(iter(desc.devices.values())).w
    rail = desc.rail
    ring_net = ring_net or rail
    plans = plan_rows(desc, arrangement, ring_net)
    for plan in plans:
        _check_pads(d, plan)
    out = Array(arrangement=arrangement, plans=plans)

    c = d.rule("cont_local_size")
    cs = d.rule("cont_local_space")
    m1e = d.rule("m1_encl_ct")
    m1ee = d.rule("m1_encl_ct_end")
    v = d.rule("via1_size")
    m1v = d.rule("m1_encl_via1")
    m1ve = d.rule("m1_encl_via1_end")
    m2v = d.rule("m2_encl_via1")
    line_w = max(v + 2 * m1v, c + 2 * m1e)
    bus_h = v + 2 * m2v
    bus_pitch = bus_h + d.rule("m2_space") + BUS_EXTRA_SPACE
    out.bus_height = bus_h
    land = d.rule("local_encl_cont_local") if "local_encl_cont_local" in kit.RULES else None
    land_end = d.rule("local_encl_cont_local_end") if land is not None else 0

    # BUS NETS
    active = [i for i, p in enumerate(plans) if not p.dummy_row]
    row_nets, row_bars = {}, {}
    for i in active:
        plan = plans[i]
        nets = [n for n in dict.fromkeys(plan.strips) if n != ring_net]
        bars = {}
        for g in plan.gates:
            if g[3] in BARS:
                bars.setdefault(g[3], g[2])
        for net in bars.values():
            if net not in nets:
                nets.append(net)
        row_nets[i], row_bars[i] = nets, bars
    bus_nets = list(dict.fromkeys(n for i in active for n in row_nets[i]))
    gate_straps = [n for i in active for n in row_bars[i].values() if n not in plans[i].strips]
    straps = [n for n in bus_nets if n in gate_straps or sum(n in row_nets[i] for i in active) > 1]
    strap_pitch = line_w + d.rule("m1_space") + BUS_EXTRA_SPACE
    strap_x = {n: -RING_GAP_X - k * strap_pitch - line_w // 2 for k, n in enumerate(straps)}

    # ROWS
    left = 0
    ix1 = left - RING_GAP_X - len(straps) * strap_pitch - (STRAP_GAP if straps else 0)
    ix1 = -ceil_grid(-ix1)
    # Active rows are spaced evenly, each as deep and as tall (buses included) as the largest, so
    # that a common centroid in the arrangement stays one in the drawing.
    extents = [_row_extent(kit, kind, w, p.strips, p.gates) for p in plans]
    depth = max(-extents[i][0] for i in active)
    height = max(extents[i][1] for i in active)
    buses = max(len(row_nets[i]) for i in active)
    y = 0
    tap_lines = {}
    for i, plan in enumerate(plans):
        if i > 0:
            tap_lines[i] = y
            y += tap_line_height(d)
        below = -extents[i][0] if plan.dummy_row else depth
        y0 = snap(y + (RING_GAP_BELOW if i > 0 else 0) + below)
        row = _draw_row(d, kind, w, left, y0, plan.strips, plan.gates)
        out.rows.append(row)
        if plan.dummy_row:
            y = row.top + ROW_GAP
        else:
            first = y0 + height + BUS_ABOVE_BAR
            out.bus_y[i] = {n: first + k * bus_pitch for k, n in enumerate(row_nets[i])}
            last = first + (buses - 1) * bus_pitch + bus_h if buses else y0 + height
            y = last + (ROW_GAP if i < len(plans) - 1 else 0)
    iy1 = -RING_GAP_BELOW
    iy2 = y + RING_GAP_ABOVE
    ix2 = max(r.x2 for r in out.rows) + RING_GAP_X
    out.ring = ring = draw_ring(d, ring_kind, ix1, iy1, ix2, iy2)
    ox1, oy1, ox2, oy2 = ring.outer

    # a tap line under every row above the first, joined to the ring's sides
    for ly in tap_lines.values():
        draw_tap_line(d, ring_kind, ix1, ix2, ly)

    def landing(cx, cy):
        # Where the local conductor is narrower than the via onto it (Metal1 under Via1 on
        # SG13G2), a landing pad is added under the via.
        d.box("cont_local", cx - c // 2, cy - c // 2, cx + c // 2, cy + c // 2)
        if land is not None:
            d.box("local", cx - c // 2 - land_end, cy - c // 2 - land, cx + c // 2 + land_end, cy + c // 2 + land)

    # STRIP ROUTING
    riser_at = {}
    widths = {}
    strap_points = {n: [] for n in straps}
    for i, (plan, row) in enumerate(zip(plans, out.rows)):
        floor = iy1 if i == 0 else tap_lines.get(i)
        bars = row_bars.get(i, {})
        for s in row.strips:
            cx = (s.x1 + s.x2) // 2
            if s.net == ring_net:
                d.box("local", s.x1, floor, s.x2, s.local.top)
                continue
            ly1, ly2 = s.local.bottom + land_end, s.local.top - land_end
            n = max(1, (ly2 - ly1 + cs) // (c + cs))
            used = n * c + (n - 1) * cs
            ys = snap(ly1 + (ly2 - ly1 - used) // 2)
            for k in range(n):
                d.box("cont_local", cx - c // 2, ys + k * (c + cs), cx + c // 2, ys + k * (c + cs) + c)
            if land is not None:
                # widened where the strip is too short for the metal's minimum area
                height = used + 2 * land_end
                width = -(-int(round(kit.RULES["local_area"][0] * 1e6)) // height)
                half = max(c // 2 + land, ceil_grid(-(-width // 2)))
                d.box("local", cx - half, ys - land_end, cx + half, ys + used + land_end)
                widths[id(s)] = (cx - half, cx + half)
            by = out.bus_y[i][s.net]
            vy1 = by + m2v
            d.box("m1", cx - line_w // 2, ys - m1ee, cx + line_w // 2, vy1 + v + m1ve)
            d.box("via1", cx - v // 2, vy1, cx + v // 2, vy1 + v)
            riser_at.setdefault(s.net, (cx, (ys + vy1) // 2))
            if s.net == bars.get("bar") and row.bar_local is not None:   # diode connection
                landing(cx, (row.bar_cont_y[0] + row.bar_cont_y[1]) // 2)
        # gate bars with no strip of their net reach out to the net's strap
        for kind_of_bar, local in (("bar", row.bar_local), ("under", row.under_local)):
            net = bars.get(kind_of_bar)
            if net is None or net in plan.strips:
                continue
            sx = strap_x[net]
            d.box("local", sx - c // 2 - land_end, local.bottom, local.left, local.top)
            cy = (local.bottom + local.top) // 2
            landing(sx, cy)
            strap_points[net].append((cy - c // 2 - m1ee, cy + c // 2 + m1ee))
            riser_at.setdefault(net, (sx, cy))
        # dummy pads to the rail strips
        le = d.rule("local_encl_cont_end")
        for k, g in enumerate(row.gates):
            if g.contact != "pad":
                continue
            px1, py1, px2, py2 = g.pad_cont
            d.box("local", row.strips[k].x1, py1 - le, row.strips[k + 1].x2, py2 + le)
            # down to the pad as wide as the strip's landing, which leaves no notch
            for strip in (row.strips[k], row.strips[k + 1]):
                sx1, sx2 = widths.get(id(strip), (strip.x1, strip.x2))
                d.box("local", sx1, py1 - le, sx2, strip.local.top)

    # BUSES AND STRAPS
    for i in active:
        for n, by in out.bus_y[i].items():
            d.box("m2", ox1, by, ox2, by + bus_h)
    for n in straps:
        sx = strap_x[n]
        spans = list(strap_points[n])
        for i in active:
            if n in out.bus_y[i]:
                by = out.bus_y[i][n]
                d.box("via1", sx - v // 2, by + m2v, sx + v // 2, by + m2v + v)
                spans.append((by + m2v - m1ve, by + m2v + v + m1ve))
        d.box("m1", sx - line_w // 2, min(a for a, _ in spans), sx + line_w // 2, max(b for _, b in spans))

    # RECORD
    for i, (plan, row) in enumerate(zip(plans, out.rows)):
        yc = (row.y1 + row.y2) / 2 * kit.DBU
        for k, (gate, g) in enumerate(zip(plan.gates, row.gates)):
            col, group = plan.slots[k]
            dummy = gate[0] == "DUMMY"
            if dummy:
                drain = source = gate[2]
            else:
                dev = desc.devices[gate[0]]
                drain, source = dev.d, dev.s
            out.fingers.append(Finger(device=gate[0], group=group, gate=gate[2], drain=drain, source=source,
                                      x=(g.x1 + g.x2) / 2 * kit.DBU, y=yc, l=gate[1], row=i, column=col,
                                      dummy=dummy or plan.dummy_row))
    out.riser_at = riser_at
    return out


def arrangement_of(desc, rows):
    return placement.arrange({g.name: g.units for g in desc.groups.values()}, rows)
