import klayout.db as kdb

from sutmirrorlib.mos import Drawer
from sutmirrorlib.primitives import array
from sutmirrorlib.primitives.array import RAIL_GAP, RAIL_PITCH, RAIL_WIDTH


RING_SUPPLY = {"ptap": "VSS", "ntap": "VDD"}


# m:n mirror: every group a chain on the one gate net, any number of outputs, one unit device
def draw(desc, rows=None):
    gates = {dev.g for dev in desc.devices.values()}
    if len(gates) != 1:
        raise array.ArrayError(f"{desc.cell}: a mirror's devices share one gate net, found {sorted(gates)}")
    return cell(desc, rows)


# A cell of one array in its ring, rows as the description asks or the count that gives the
# smallest cell.
def cell(desc, rows=None):
    rows = desc.rows if rows is None else rows
    if rows != "smallest":
        return _draw(desc, rows)
    best = None
    total = sum(g.segments for g in desc.groups.values())
    for n in range(1, min(array.LARGEST_ROWS, total) + 1):
        try:
            drawn = _draw(desc, n)
        except array.ArrayError:
            if n == 1:
                raise
            continue        # an arrangement this array cannot draw, such as a row without the gate net
        area = drawn[1].bbox().area()
        if best is None or area < best[0]:
            best = (area, drawn)
    return best[1]


def _draw(desc, rows):
    kit = desc.kit
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell(desc.cell)
    d = Drawer(kit, layout, cell)
    ring_kind = "ptap" if desc.kind == "nmos" else "ntap"
    ring_net = RING_SUPPLY[ring_kind]
    arr = array.draw(d, desc, array.arrangement_of(desc, rows), ring_kind, ring_net)
    ring = arr.ring
    ox1, oy1, ox2, oy2 = ring.outer

    # feed-through rails above the ring
    top_edge = oy2
    if kit.RINGS[ring_kind]["well"]:
        top_edge = oy2 + d.rule("nwell_encl_ntap")
    extra = {}
    for j, p in enumerate(desc.feedthrough):
        ry1 = top_edge + RAIL_GAP + j * RAIL_PITCH
        extra[p] = d.box("m1", ox1, ry1, ox2, ry1 + RAIL_WIDTH)

    # PORT LABELS
    bus_row = {}
    for i in sorted(arr.bus_y):
        for n, by in arr.bus_y[i].items():
            bus_row.setdefault(n, by)
    for p in desc.ports:
        if p == ring_net:
            x, y, lay = (ox1 + ox2) // 2, oy1 + ring.width // 2, "m1"
            d.box("m1_pin", ox1, oy1, ox2, oy1 + ring.width)
        elif p in extra:
            b = extra[p]
            x, y, lay = b.center().x, b.center().y, "m1"
            d.box("m1_pin", b.left, b.bottom, b.right, b.top)
        elif p in bus_row:
            by = bus_row[p]
            x, y, lay = (ox1 + ox2) // 2, by + arr.bus_height // 2, "m2"
            d.box("m2_pin", ox1, by, ox2, by + arr.bus_height)
        else:
            raise array.ArrayError(f"{desc.cell}: port {p} has no shape to label")
        d.label(kit.ROLES[f"{lay}_label"], p, x, y)

    # inner nets, named for the layout check
    for n, (x, y) in arr.riser_at.items():
        if n not in desc.ports:
            d.label(kit.ROLES["net_label"], n, x, y)
    return layout, cell, arr
