import klayout.db as kdb

from sutmirrorlib.mos import Drawer, ceil_grid, draw_row, um, snap
from sutmirrorlib.primitives.ring import draw_ring

# LAYOUT MARGINS (nm)
# Room above the kit's rules, not rules themselves.
BUS_EXTRA_SPACE = 200   # added to the second-metal spacing between buses
BUS_ABOVE_BAR = 300     # first bus above the gate bar
RING_GAP_X = 600        # row end to the ring's inner edge (tap-to-diffusion and implant spacing)
RING_GAP_BELOW = 450    # dummy pads to the ring's inner edge
RING_GAP_ABOVE = 400    # last bus to the ring's inner edge
RAIL_GAP = 400          # ring (or its well) to a feed-through rail
RAIL_WIDTH = 500
RAIL_PITCH = 900


def um2_to_dbu2(area):
    return int(round(area * 1e6))


# Segment of a chain [b, t]: rail | b | n1 | t | term | t | n1 | b | rail, so neighbouring
# segments share a rail strip. Dummies sit between rail strips, gates tied to the rail.
def row_plan(desc):
    rail = desc.rail
    strips = [rail]
    gates = []
    first = desc.groups[desc.pattern[0]].chain[0]
    last = desc.groups[desc.pattern[-1]].chain[0]
    for _ in range(desc.dummies):
        gates.append(("DUMMY", desc.devices[first].l, rail, "pad"))
        strips.append(rail)
    for letter in desc.pattern:
        chain = desc.groups[letter].chain
        devs = [desc.devices[n] for n in chain]
        half_g, half_s = [], []
        for dv in devs:                       # up from the rail, nf fingers each
            for f in range(dv.nf):
                half_g.append((dv.name, dv.l, dv.g, "bar"))
                half_s.append(dv.d if f % 2 == 0 else dv.s)
        gates += half_g
        strips += half_s
        # mirror image back down to the rail
        back = list(reversed(half_s[:-1])) + [rail]
        gates += list(reversed(half_g))
        strips += back
    for _ in range(desc.dummies):
        gates.append(("DUMMY", desc.devices[last].l, rail, "pad"))
        strips.append(rail)
    return strips, gates


def build(desc):
    kit = desc.kit
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell(desc.cell)
    d = Drawer(kit, layout, cell)
    kind = desc.kind
    w = next(iter(desc.devices.values())).w
    strips, gates = row_plan(desc)
    bar_nets = {g[2] for g in gates if g[3] == "bar"}
    if len(bar_nets) != 1:
        raise ValueError(f"{desc.cell}: the row's active gates must share one net, found {bar_nets}")
    bar_net = bar_nets.pop()
    row = draw_row(d, kind, w, 0, 0, strips, gates)

    c = d.rule("cont_local_size")
    cs = d.rule("cont_local_space")
    m1e = d.rule("m1_encl_ct")
    m1ee = d.rule("m1_encl_ct_end")
    v = d.rule("via1_size")
    m1v = d.rule("m1_encl_via1")
    m1ve = d.rule("m1_encl_via1_end")
    m2v = d.rule("m2_encl_via1")
    line_w = max(v + 2 * m1v, c + 2 * m1e)

    # SECOND-METAL BUSES
    bus_nets = []
    for s in row.strips:
        if s.net != desc.rail and s.net not in bus_nets:
            bus_nets.append(s.net)
    bus_h = v + 2 * m2v
    bus_pitch = bus_h + d.rule("m2_space") + BUS_EXTRA_SPACE
    bus_y0 = row.top + BUS_ABOVE_BAR
    bus_y = {n: bus_y0 + i * bus_pitch for i, n in enumerate(bus_nets)}

    # GUARD RING
    ix1, ix2 = row.x1 - RING_GAP_X, row.x2 + RING_GAP_X
    iy1 = row.bottom - RING_GAP_BELOW
    iy2 = (bus_y0 + (len(bus_nets) - 1) * bus_pitch + bus_h + RING_GAP_ABOVE) if bus_nets \
        else row.top + RING_GAP_ABOVE
    ringkind = "ptap" if kind == "nmos" else "ntap"
    ring = draw_ring(d, ringkind, ix1, iy1, ix2, iy2)

    # STRIP ROUTING
    # Where the local conductor is narrower than the via onto it (Metal1 under Via1 on SG13G2),
    # a landing pad is added under each via column.
    land = d.rule("local_encl_cont_local") if "local_encl_cont_local" in kit.RULES else None
    land_end = d.rule("local_encl_cont_local_end") if land is not None else 0
    for s in row.strips:
        cx = (s.x1 + s.x2) // 2
        if s.net == desc.rail:
            # rail strips straight down into the ring
            d.box("local", s.x1, iy1, s.x2, s.local.top)
            continue
        # up to the bus
        ly1, ly2 = s.local.bottom + land_end, s.local.top - land_end
        n = max(1, (ly2 - ly1 + cs) // (c + cs))
        used = n * c + (n - 1) * cs
        y = snap(ly1 + (ly2 - ly1 - used) // 2)
        for i in range(n):
            d.box("cont_local", cx - c // 2, y + i * (c + cs), cx + c // 2, y + i * (c + cs) + c)
        if land is not None:
            # widened where the strip is too short for the metal's minimum area
            height = used + 2 * land_end
            width = -(-um2_to_dbu2(kit.RULES["local_area"][0]) // height)
            half = max(c // 2 + land, ceil_grid(-(-width // 2)))
            d.box("local", cx - half, y - land_end, cx + half, y + used + land_end)
        by = bus_y[s.net]
        vy1 = by + m2v
        d.box("m1", cx - line_w // 2, y - m1ee, cx + line_w // 2, vy1 + v + m1ve)
        d.box("via1", cx - v // 2, vy1, cx + v // 2, vy1 + v)
        if s.net == bar_net and row.bar_local is not None:   # diode connection
            my = (row.bar_cont_y[0] + row.bar_cont_y[1]) // 2
            d.box("cont_local", cx - c // 2, my - c // 2, cx + c // 2, my + c // 2)
            if land is not None:
                d.box("local", cx - c // 2 - land_end, my - c // 2 - land,
                      cx + c // 2 + land_end, my + c // 2 + land)
    # dummy pads to the rail strips
    for i, g in enumerate(row.gates):
        if g.contact != "pad":
            continue
        left, right = row.strips[i], row.strips[i + 1]
        px1, py1, px2, py2 = g.pad_cont
        le = d.rule("local_encl_cont_end")
        d.box("local", left.x1, py1 - le, right.x2, py2 + le)
    # buses out to the cell edges
    for n, by in bus_y.items():
        d.box("m2", ring.outer[0], by, ring.outer[2], by + bus_h)
    # feed-through rail above the ring
    ox1, oy1, ox2, oy2 = ring.outer
    extra = {}
    top_edge = oy2
    if kit.RINGS[ringkind]["well"]:
        top_edge = oy2 + d.rule("nwell_encl_ntap")
    for j, p in enumerate(desc.feedthrough):
        ry1 = top_edge + RAIL_GAP + j * RAIL_PITCH
        extra[p] = d.box("m1", ox1, ry1, ox2, ry1 + RAIL_WIDTH)
    # PORT LABELS
    for p in desc.ports:
        if p == desc.rail:
            x, y, lay = (ox1 + ox2) // 2, oy1 + ring.width // 2, "m1"
            d.box("m1_pin", ox1, oy1, ox2, oy1 + ring.width)
        elif p in extra:
            b = extra[p]
            x, y, lay = b.center().x, b.center().y, "m1"
            d.box("m1_pin", b.left, b.bottom, b.right, b.top)
        elif p in bus_y:
            x, y, lay = (ox1 + ox2) // 2, bus_y[p] + bus_h // 2, "m2"
            d.box("m2_pin", ox1, bus_y[p], ox2, bus_y[p] + bus_h)
        else:
            raise ValueError(f"{desc.cell}: port {p} has no shape to label")
        d.label(kit.ROLES[f"{lay}_label"], p, x, y)
    return layout, cell, row, ring
