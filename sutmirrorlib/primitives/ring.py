from dataclasses import dataclass

from sutmirrorlib.mos import contact_column, snap


@dataclass
class Ring:
    kind: str
    outer: tuple    # (x1, y1, x2, y2) of the tap, dbu
    inner: tuple
    width: int


def _contacts_along(d, a1, a2, b1, horizontal):
    c = d.rule("cont_size")
    for (p1, p2) in contact_column(d, a1, a2, 0):
        if horizontal:
            d.box("cont", p1, b1, p2, b1 + c)
        else:
            d.box("cont", b1, p1, b1 + c, p2)


def _mcons_along(d, a1, a2, b1, horizontal):
    c = d.rule("cont_local_size")
    s = d.rule("cont_local_space")
    n = max(1, (a2 - a1 + s) // (c + s))
    used = n * c + (n - 1) * s
    start = snap(a1 + (a2 - a1 - used) // 2)
    for i in range(n):
        p1 = start + i * (c + s)
        if horizontal:
            d.box("cont_local", p1, b1, p1 + c, b1 + c)
        else:
            d.box("cont_local", b1, p1, b1 + c, p1 + c)


# ptap or ntap ring, closed, strapped in local interconnect and first metal; inner edge in dbu
def draw_ring(d, kind, ix1, iy1, ix2, iy2):
    k = d.kit
    c = d.rule("cont_size")
    te = d.rule("tap_encl_cont")
    w = c + 2 * te
    ox1, oy1, ox2, oy2 = ix1 - w, iy1 - w, ix2 + w, iy2 + w
    sides = [(ox1, oy1, ox2, iy1), (ox1, iy2, ox2, oy2), (ox1, iy1, ix1, iy2), (ix2, iy1, ox2, iy2)]
    spec = k.RINGS[kind]
    imp = d.rule("imp_encl_diff")
    for (x1, y1, x2, y2) in sides:
        d.box("tap", x1, y1, x2, y2)
        d.box("local", x1, y1, x2, y2)
        d.box("m1", x1, y1, x2, y2)
    # implant, four sides overlapping at the corners
    for (x1, y1, x2, y2) in [(ox1 - imp, oy1 - imp, ox2 + imp, iy1 + imp),
                             (ox1 - imp, iy2 - imp, ox2 + imp, oy2 + imp),
                             (ox1 - imp, iy1 + imp, ix1 + imp, iy2 - imp),
                             (ix2 - imp, iy1 + imp, ox2 + imp, iy2 - imp)]:
        d.box(spec["imp"], x1, y1, x2, y2)
    # contacts, full length on top and bottom
    _contacts_along(d, ox1 + te, ox2 - te, oy1 + te, True)
    _contacts_along(d, ox1 + te, ox2 - te, iy2 + te, True)
    gap = d.rule("cont_space") - te
    _contacts_along(d, iy1 + gap, iy2 - gap, ox1 + te, False)
    _contacts_along(d, iy1 + gap, iy2 - gap, ix2 + te, False)
    mc = d.rule("cont_local_size")
    mo = (w - mc) // 2
    ms = d.rule("cont_local_space")
    _mcons_along(d, ox1 + mo, ox2 - mo, oy1 + mo, True)
    _mcons_along(d, ox1 + mo, ox2 - mo, iy2 + mo, True)
    _mcons_along(d, iy1 + ms, iy2 - ms, ox1 + mo, False)
    _mcons_along(d, iy1 + ms, iy2 - ms, ix2 + mo, False)
    if spec["well"]:
        e = d.rule("nwell_encl_ntap")
        d.box(spec["well"], ox1 - e, oy1 - e, ox2 + e, oy2 + e)
    return Ring(kind=kind, outer=(ox1, oy1, ox2, oy2), inner=(ix1, iy1, ix2, iy2), width=w)


def tap_line_height(d):
    return d.rule("cont_size") + 2 * d.rule("tap_encl_cont")


# Tap line across a ring, from its inner edge on one side to the other, so that no diffusion of a
# tall array lies beyond the kit's latch-up reach from a tap. Returns its height.
def draw_tap_line(d, kind, x1, x2, y1):
    te = d.rule("tap_encl_cont")
    w = tap_line_height(d)
    imp = d.rule("imp_encl_diff")
    d.box("tap", x1, y1, x2, y1 + w)
    d.box("local", x1, y1, x2, y1 + w)
    d.box(d.kit.RINGS[kind]["imp"], x1 - imp, y1 - imp, x2 + imp, y1 + w + imp)
    # contacts stop a contact space short of the ring's own side columns
    gap = d.rule("cont_space")
    _contacts_along(d, x1 + te + gap, x2 - te - gap, y1 + te, True)
    return w
