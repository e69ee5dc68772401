from dataclasses import dataclass, field

import klayout.db as kdb

from sutmirrorlib.mos import Drawer, ceil_grid, draw_row, snap
from sutmirrorlib.primitives import placement
from sutmirrorlib.primitives.ring import draw_ring

# LAYOUT MARGINS (nm)
# Room above the kit's rules, not rules themselves.
BUS_EXTRA_SPACE = 200   # added to the second-metal spacing between buses
BUS_ABOVE_BAR = 300     # first bus above the gate bar
RING_GAP_X = 600        # row end to the ring's inner edge, or to the first strap
STRAP_GAP = 600         # last strap to the ring's inner edge
RING_GAP_BELOW = 450    # dummy pads to the ring's inner edge, or to the rail line below
RING_GAP_ABOVE = 400    # last bus to the ring's inner edge
ROW_GAP = 400           # a row's last bus (or a dummy row's top) to the next rail line
RAIL_LINE = 300         # height of the rail line under each row above the first
RAIL_GAP = 400          # ring (or its well) to a feed-through rail
RAIL_WIDTH = 500
RAIL_PITCH = 900
LARGEST_ROWS = 4        # rows tried for placement rows = "smallest"


class ArrayError(ValueError):
    pass


@dataclass
class RowPlan:
    dummy_row: bool
    strips: list
    gates: list             # (device, L, gate net, "bar" or "pad")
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
    bus_y: dict = field(default_factory=dict)    # net: y of its bus in every active row
    bus_height: int = 0


# SEGMENT PLAN
# A segment of a chain [b, t]: rail | b | n1 | t | term | t | n1 | b | rail, so neighbouring
# segments share a rail strip.
def segment(desc, group):
    chain = desc.groups[group].chain
    half_g, half_s = [], []
    for name in chain:
        dev = desc.devices[name]
        for f in range(dev.nf):
            half_g.append((dev.name, dev.l, dev.g, "bar"))
            half_s.append(dev.d if f % 2 == 0 else dev.s)
    gates = half_g + list(reversed(half_g))
    strips = half_s + list(reversed(half_s[:-1])) + [desc.rail]
    return strips, gates


def dummy_of(gates, rail):
    return [("DUMMY", g[1], rail, "pad") for g in gates]


def plan_rows(desc, arrangement):
    rail = desc.rail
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
        plans.insert(0, RowPlan(True, [rail] * len(below.strips), dummy_of(below.gates, rail), below.slots))
        plans.append(RowPlan(True, [rail] * len(above.strips), dummy_of(above.gates, rail), above.slots))
    return plans


def _row_extent(kit, kind, w, strips, gates):
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    row = draw_row(Drawer(kit, layout, layout.create_cell("extent")), kind, w, 0, 0, strips, gates)
    return row.bottom, row.top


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
# Rows are stacked from the bottom, each with its dummy pads, diffusion, gate bar and second-metal
# buses. The first row's rail strips run down into the ring; every other row has a rail line in the
# local conductor that reaches the ring's sides. Buses of one net in several rows are joined by
# first-metal straps left of the rows.
def draw(d, desc, arrangement, ring_kind):
    kit = d.kit
    kind = desc.kind
    w = next(iter(desc.devices.values())).w
    rail = desc.rail
    plans = plan_rows(desc, arrangement)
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

    # BUS NETS
    bus_nets = []
    for plan in plans:
        for s in plan.strips:
            if s != rail and s not in bus_nets:
                bus_nets.append(s)
    active = [i for i, p in enumerate(plans) if not p.dummy_row]
    row_nets = {i: [n for n in bus_nets if n in plans[i].strips] for i in active}
    straps = [n for n in bus_nets if sum(n in row_nets[i] for i in active) > 1]
    strap_pitch = line_w + d.rule("m1_space") + BUS_EXTRA_SPACE

    # ROWS
    left = 0
    ix1 = left - RING_GAP_X - len(straps) * strap_pitch - (STRAP_GAP if straps else 0)
    ix1 = -ceil_grid(-ix1)
    y = 0
    rail_lines = []
    for i, plan in enumerate(plans):
        if i > 0:
            rail_lines.append(y)
            y += RAIL_LINE
        bottom, _ = _row_extent(kit, kind, w, plan.strips, plan.gates)
        y0 = snap(y + (RING_GAP_BELOW if i > 0 else 0) - bottom)
        row = draw_row(d, kind, w, left, y0, plan.strips, plan.gates)
        out.rows.append(row)
        if plan.dummy_row:
            y = row.top + ROW_GAP
        else:
            first = row.top + BUS_ABOVE_BAR
            out.bus_y[i] = {n: first + k * bus_pitch for k, n in enumerate(row_nets[i])}
            last = first + (len(row_nets[i]) - 1) * bus_pitch + bus_h if row_nets[i] else row.top
            y = last + (ROW_GAP if i < len(plans) - 1 else 0)
    iy1 = -RING_GAP_BELOW
    iy2 = y + RING_GAP_ABOVE
    ix2 = max(r.x2 for r in out.rows) + RING_GAP_X
    out.ring = ring = draw_ring(d, ring_kind, ix1, iy1, ix2, iy2)
    ox1, oy1, ox2, oy2 = ring.outer

    # rail lines to the ring's sides
    for ly in rail_lines:
        d.box("local", ix1, ly, ix2, ly + RAIL_LINE)

    # STRIP ROUTING
    # Where the local conductor is narrower than the via onto it (Metal1 under Via1 on SG13G2),
    # a landing pad is added under each via column.
    land = d.rule("local_encl_cont_local") if "local_encl_cont_local" in kit.RULES else None
    land_end = d.rule("local_encl_cont_local_end") if land is not None else 0
    riser_at = {}
    for i, (plan, row) in enumerate(zip(plans, out.rows)):
        floor = iy1 if i == 0 else rail_lines[i - 1]
        bar_nets = {g.net for g in row.gates if g.contact == "bar"}
        if len(bar_nets) > 1:
            raise ArrayError(f"{desc.cell}: the active gates of a row must share one net, found {bar_nets}")
        bar_net = next(iter(bar_nets), None)
        if bar_net is not None and bar_net not in plan.strips:
            raise ArrayError(f"{desc.cell}: row {i} holds no strip of its gate net {bar_net}")
        for s in row.strips:
            cx = (s.x1 + s.x2) // 2
            if s.net == rail:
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
            by = out.bus_y[i][s.net]
            vy1 = by + m2v
            d.box("m1", cx - line_w // 2, ys - m1ee, cx + line_w // 2, vy1 + v + m1ve)
            d.box("via1", cx - v // 2, vy1, cx + v // 2, vy1 + v)
            riser_at.setdefault(s.net, (cx, (ys + vy1) // 2))
            if s.net == bar_net and row.bar_local is not None:   # diode connection
                my = (row.bar_cont_y[0] + row.bar_cont_y[1]) // 2
                d.box("cont_local", cx - c // 2, my - c // 2, cx + c // 2, my + c // 2)
                if land is not None:
                    d.box("local", cx - c // 2 - land_end, my - c // 2 - land,
                          cx + c // 2 + land_end, my + c // 2 + land)
        # dummy pads to the rail strips
        le = d.rule("local_encl_cont_end")
        for k, g in enumerate(row.gates):
            if g.contact != "pad":
                continue
            px1, py1, px2, py2 = g.pad_cont
            d.box("local", row.strips[k].x1, py1 - le, row.strips[k + 1].x2, py2 + le)

    # BUSES AND STRAPS
    for i in active:
        for n, by in out.bus_y[i].items():
            d.box("m2", ox1, by, ox2, by + bus_h)
    for k, n in enumerate(straps):
        sx = left - RING_GAP_X - k * strap_pitch - line_w // 2
        ys = [out.bus_y[i][n] for i in active if n in out.bus_y[i]]
        d.box("m1", sx - line_w // 2, min(ys) + m2v - m1ve, sx + line_w // 2, max(ys) + m2v + v + m1ve)
        for by in ys:
            d.box("via1", sx - v // 2, by + m2v, sx + v // 2, by + m2v + v)

    # RECORD
    for i, (plan, row) in enumerate(zip(plans, out.rows)):
        yc = (row.y1 + row.y2) / 2 * kit.DBU
        for k, (gate, g) in enumerate(zip(plan.gates, row.gates)):
            col, group = plan.slots[k]
            dummy = gate[0] == "DUMMY"
            if dummy:
                drain = source = rail
            else:
                dev = desc.devices[gate[0]]
                drain, source = dev.d, dev.s
            out.fingers.append(Finger(device=gate[0], group=group, gate=gate[2], drain=drain, source=source,
                                      x=(g.x1 + g.x2) / 2 * kit.DBU, y=yc, row=i, column=col,
                                      dummy=dummy or plan.dummy_row))
    out.riser_at = riser_at
    return out


def arrangement_of(desc, rows):
    return placement.arrange({g.name: g.units for g in desc.groups.values()}, rows)
