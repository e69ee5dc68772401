from dataclasses import dataclass, field
from fractions import Fraction
import math

import klayout.db as kdb


def um(x):
    return int(round(x * 1000.0))


def snap(v, grid_dbu=5):
    return int(round(v / grid_dbu)) * grid_dbu


class Drawer:
    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self._idx = {}

    def layer(self, name):
        if name not in self._idx:
            ln, dt = self.kit.LAYERS[name]
            self._idx[name] = self.layout.layer(ln, dt)
        return self._idx[name]

    def role(self, role):
        return self.kit.ROLES.get(role)

    def box(self, role_or_layer, x1, y1, x2, y2):
        name = self.kit.ROLES.get(role_or_layer, role_or_layer)
        if name is None:
            return None
        b = kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name)).insert(b)
        return b

    def label(self, layer_name, text, x, y):
        self.cell.shapes(self.layer(layer_name)).insert(kdb.Text(text, kdb.Trans(x, y)))

    def rule(self, name):
        return rule(self.kit, name)


def rule(kit, name):
    return um(kit.RULES[name][0])


@dataclass
class Strip:
    net: str
    x1: int
    x2: int
    cont_y: list            # (y1, y2) of each contact
    local: kdb.Box = None   # local-interconnect (or first-metal) shape on the strip


@dataclass
class Gate:
    device: str
    net: str
    x1: int
    x2: int
    contact: str            # "bar", "under" or "pad"


@dataclass
class Row:
    kind: str
    w: int
    y1: int
    y2: int
    x1: int
    x2: int
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    bar: kdb.Box = None         # poly bar of the active gates
    bar_local: kdb.Box = None   # its local interconnect
    bar_cont_y: tuple = None
    bottom: int = 0             # lowest drawn y of the row (pads included)
    top: int = 0                # highest drawn y of the row (bar included)


def contact_column(d, y1, y2, end_encl):
    c = d.rule("cont_size")
    s = d.rule("cont_space")
    if d.kit.CONTACT_ROWS == "spread":
        return spread_column(y1, y2, end_encl, c, s)
    span = y2 - y1 - 2 * end_encl
    n = max(1, (span + s) // (c + s))
    used = n * c + (n - 1) * s
    start = snap(y1 + (y2 - y1 - used) // 2)
    return [(start + i * (c + s), start + i * (c + s) + c) for i in range(n)]


# As many contacts as fit at the minimum pitch, spread evenly between the end enclosures, each
# edge cut down onto the 5 nm grid (the SG13_dev PCells' contact rows, in exact arithmetic).
def spread_column(y1, y2, end_encl, c, s):
    h = y2 - y1
    n = max(1, math.floor(Fraction(h - 2 * end_encl + s, c + s) + Fraction(1, 1000)))
    if n == 1:
        starts = [Fraction(h - c, 2)]
    else:
        pitch = Fraction(h - 2 * end_encl - c, n - 1)
        starts = [end_encl + i * pitch for i in range(n)]
    return [(y1 + grid_floor(y), y1 + grid_floor(y + c)) for y in starts]


def grid_floor(v, grid_dbu=5):
    return math.floor(Fraction(v) / grid_dbu + Fraction(1, 1000)) * grid_dbu


def ceil_grid(v, grid_dbu=5):
    return -(-v // grid_dbu) * grid_dbu


# ROW SPANS
# Diffusion strips and gates along the row, in database units from x0. An end strip holds its
# contact column and the diffusion's end rules, an inner strip one contact column between gates.
def row_spans(kit, x0, strips, gates):
    assert len(strips) == len(gates) + 1
    c = rule(kit, "cont_size")
    cg = rule(kit, "cont_space_gate")
    end_enc = max(rule(kit, "diff_encl_cont_end"), rule(kit, "diff_encl_cont"))
    inner = c + 2 * cg
    outer = ceil_grid(max(cg + c + end_enc, rule(kit, "diff_ext_gate"))) + um(kit.ROW_END_EXTRA)
    strip_spans, gate_spans = [], []
    x = x0
    for i in range(len(strips)):
        width = outer if i in (0, len(strips) - 1) else inner
        strip_spans.append((x, x + width))
        x += width
        if i < len(gates):
            length = um(gates[i][1])
            gate_spans.append((x, x + length))
            x += length
    return strip_spans, gate_spans


# CORE
# Diffusion, implant, source and drain contacts with their first conductor, and the gate poly
# between the diffusion's end caps. The gate contacts come after, in draw_gate_contacts.
def draw_core(d, kind, w, x0, y0, strips, gates):
    k = d.kit
    W = um(w)
    c = d.rule("cont_size")
    cg = d.rule("cont_space_gate")
    end_enc = max(d.rule("diff_encl_cont_end"), d.rule("diff_encl_cont"))
    strip_spans, gate_spans = row_spans(k, x0, strips, gates)
    row = Row(kind=kind, w=W, y1=y0, y2=y0 + W, x1=x0, x2=strip_spans[-1][1])
    conts = contact_column(d, y0, y0 + W, end_enc)
    for i, net in enumerate(strips):
        sx1, sx2 = strip_spans[i]
        cx1 = sx2 - cg - c if i == 0 else sx1 + cg
        row.strips.append(Strip(net=net, x1=cx1, x2=cx1 + c, cont_y=conts))
    for (dev, L, gnet, how), (gx1, gx2) in zip(gates, gate_spans):
        row.gates.append(Gate(device=dev, net=gnet, x1=gx1, x2=gx2, contact=how))
    x = row.x2
    dev = k.DEVICES[kind]
    d.box("active", x0, y0, x, y0 + W)
    imp_x = d.rule("imp_encl_diff")
    imp_y = d.rule("imp_encl_gate") if "imp_encl_gate" in k.RULES else imp_x
    d.box(dev["imp"], x0 - imp_x, y0 - imp_y, x + imp_x, y0 + W + imp_y)

    # strip contacts, side enclosure zero (li.5, M1.c)
    le = d.rule("local_encl_cont_end")
    for s in row.strips:
        for (cy1, cy2) in s.cont_y:
            d.box("cont", s.x1, cy1, s.x2, cy2)
        ly1 = s.cont_y[0][0] - le
        ly2 = s.cont_y[-1][1] + le
        if k.LOCAL_COVERS_ACTIVE:
            ly1, ly2 = min(ly1, y0), max(ly2, y0 + W)
        s.local = d.box("local", s.x1, ly1, s.x2, ly2)

    # gate poly and marker
    endcap = d.rule("poly_endcap")
    for g in row.gates:
        d.box("gate", g.x1, y0 - endcap, g.x2, y0 + W + endcap)
        d.box("gate_mark", g.x1, y0 - endcap, g.x2, y0 + W + endcap)
    row.top = y0 + W + endcap
    row.bottom = y0 - endcap
    return row


# GATE CONTACTS
# Active gates meet in one contacted poly bar above the row; dummies each get a pad below. Gates
# marked "under" are left for a second bar below the row, which the array draws.
def draw_gate_contacts(d, row):
    y0, W = row.y1, row.w
    c = d.rule("cont_size")
    endcap = d.rule("poly_endcap")
    pe = d.rule("poly_encl_cont")
    pee = d.rule("poly_encl_cont_end")
    # poly contact to diffusion, or to the p implant's edge around p diffusion
    pcd = d.rule("polycont_space_diff")
    if "polycont_space_psdm" in d.kit.RULES:
        pcd = max(pcd, d.rule("polycont_space_psdm") + d.rule("imp_encl_diff"))
    npc = d.rule("npc_encl_polycont") if "npc_encl_polycont" in d.kit.RULES else 0

    act = [g for g in row.gates if g.contact == "bar"]
    lift = 70
    if act:
        bx1, bx2 = min(g.x1 for g in act), max(g.x2 for g in act)
        if any(g.contact != "bar" and g.x1 < bx2 and bx1 < g.x2 for g in row.gates):
            # gates under the bar's span that it does not join (dummy slots, a pair's second
            # input) stop at their end cap, so the bar clears them by the poly spacing
            lift = max(lift, endcap + d.rule("poly_space") - max(endcap, pcd - pee))
    bar_y1 = y0 + W + snap(max(endcap, pcd - pee) + lift)
    bar_c1 = bar_y1 + pee
    bar_c2 = bar_c1 + c
    bar_y2 = bar_c2 + pee
    if act:
        bx1 = min(g.x1 for g in act)
        bx2 = max(g.x2 for g in act)
        for g in act:
            d.box("gate", g.x1, y0 + W + endcap, g.x2, bar_y1)
        row.bar = d.box("gate", bx1, bar_y1, bx2, bar_y2)
        row.bar_cont_y = (bar_c1, bar_c2)
        for g in act:
            cx = snap((g.x1 + g.x2) // 2 - c // 2)
            if g.x2 - g.x1 < c + 2 * pe:
                cx = g.x1  # narrow gate: the bar carries the contact
            d.box("cont", cx, bar_c1, cx + c, bar_c2)
        row.bar_local = d.box("local", bx1, bar_c1, bx2, bar_c2)
        d.box("poly_cont_mark", bx1 - npc, bar_c1 - npc, bx2 + npc, bar_c2 + npc)
        row.top = bar_y2

    pad_c2 = y0 - pcd
    pad_c1 = pad_c2 - c
    for g in row.gates:
        if g.contact != "pad":
            continue
        gx1, gx2 = g.x1, g.x2
        cx1 = snap((gx1 + gx2) // 2 - c // 2)
        px1 = min(gx1, cx1 - pe)
        px2 = max(gx2, cx1 + c + pe)
        d.box("gate", gx1, pad_c1 - pee, gx2, y0 - endcap)
        d.box("gate", px1, pad_c1 - pee, px2, pad_c2 + pee)
        d.box("cont", cx1, pad_c1, cx1 + c, pad_c2)
        d.box("poly_cont_mark", cx1 - npc, pad_c1 - npc, cx1 + c + npc, pad_c2 + npc)
        g.pad_cont = (cx1, pad_c1, cx1 + c, pad_c2)
        row.bottom = min(row.bottom, pad_c1 - pee, pad_c1 - npc)
    return row


# Row: strip, gate, strip, ... with gates as (device, L in um, gate net, "bar" or "pad").
def draw_row(d, kind, w, x0, y0, strips, gates):
    row = draw_core(d, kind, w, x0, y0, strips, gates)
    return draw_gate_contacts(d, row)


def mos_strips(n_fingers, d_net="D", s_net="S"):
    return [s_net if i % 2 == 0 else d_net for i in range(n_fingers + 1)]


def draw_mos(kit, kind, w, l, fingers, layout=None, name=None, gate_contact=True):
    if w < kit.MIN_W - 1e-9 or l < kit.MIN_L - 1e-9:
        raise ValueError(f"w={w} l={l} um is under the kit's minimum w={kit.MIN_W} l={kit.MIN_L} um")
    layout = layout or kdb.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell(name or f"{kind}_w{w}_l{l}_f{fingers}".replace(".", "p"))
    d = Drawer(kit, layout, cell)
    strips = mos_strips(fingers)
    gates = [("M1", l, "G", "bar") for _ in range(fingers)]
    row = draw_core(d, kind, w, 0, 0, strips, gates)
    if gate_contact:
        draw_gate_contacts(d, row)
    well = kit.DEVICES[kind]["well"]
    if well:
        e = d.rule("nwell_encl_pdiff")
        d.box(well, row.x1 - e, row.y1 - e, row.x2 + e, row.y2 + e)
    return layout, cell, row
