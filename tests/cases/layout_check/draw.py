import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from sutmirrorlib import describe, kits
from sutmirrorlib.mos import Drawer, draw_row, um
from sutmirrorlib.primitives.ring import draw_ring

HERE = Path(__file__).resolve().parent
CASES = tomllib.loads((HERE / "cases.toml").read_text())
SUPPLY = {"ptap": "VSS", "ntap": "VDD"}

# MARGINS (nm)
ROW_GAP = 600
RING_GAP_X = 600
RING_GAP_Y = 450
GAP_HEIGHT = 1000


def row_plan(desc, text, spacer=None, tie=None):
    length = next(iter(desc.devices.values())).l
    if "v" in text and set(text) != {"v"}:
        raise ValueError(f"row {text!r}: a row of v dummies holds nothing else")
    base = tie if "v" in text else desc.rail
    strips, gates = [base], []
    for ch in text:
        if ch in "dxv":
            gates.append(("DUMMY", spacer if ch == "x" else length, base, "pad"))
            strips.append(base)
            continue
        half_g, half_s = [], []
        for dev in (desc.devices[n] for n in desc.groups[ch].chain):
            for f in range(dev.nf):
                half_g.append((dev.name, dev.l, dev.g, "bar"))
                half_s.append(dev.d if f % 2 == 0 else dev.s)
        gates += half_g + list(reversed(half_g))
        strips += half_s + list(reversed(half_s[:-1])) + [desc.rail]
    return strips, gates


# Every strip and the gate bar get a first-metal riser with the net's text, and dummy pads are
# joined to the rail strips beside them in local interconnect.
def wire(d, desc, row, spec):
    c = d.rule("cont_local_size")
    e = d.rule("m1_encl_ct_end")
    label = d.kit.ROLES["net_label"]
    extra = spec.get("second_text", {})

    def riser(net, cx, cy):
        d.box("cont_local", cx - c // 2, cy - c // 2, cx + c // 2, cy + c // 2)
        d.box("m1", cx - c // 2 - e, cy - c // 2 - e, cx + c // 2 + e, cy + c // 2 + e)
        if net != spec.get("unlabelled"):
            d.label(label, net, cx, cy)
        if net in extra:
            d.label(label, extra[net], cx, cy)

    for s in row.strips:
        riser(s.net, (s.x1 + s.x2) // 2, (row.y1 + row.y2) // 2)
    if row.bar_local is not None:
        net = next(g.net for g in row.gates if g.contact == "bar")
        riser(net, row.bar_local.center().x, row.bar_local.center().y)
    le = d.rule("local_encl_cont_end")
    for i, g in enumerate(row.gates):
        if g.contact != "pad":
            continue
        left, right = row.strips[i], row.strips[i + 1]
        py1, py2 = g.pad_cont[1] - le, g.pad_cont[3] + le
        d.box("local", left.x1, py1, right.x2, py2)
        for s in (left, right):
            d.box("local", s.x1, py1, s.x2, s.local.top)


def move_shapes(d, source, target):
    shapes = d.cell.shapes(d.layer(source))
    if target is not None:
        d.cell.shapes(d.layer(target)).insert(kdb.Region(shapes))
    shapes.clear()


def draw(kit_name, case, out):
    spec = CASES[case]
    kit = kits.get(kit_name)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    letters = "".join(spec["rows"]).replace("d", "").replace("x", "")
    text = (HERE / spec["description"]).read_text()
    for letter in sorted(set(letters)):
        text = text.replace(f'[[group]]\nname = "{letter}"\n',
                            f'[[group]]\nname = "{letter}"\nunits = {letters.count(letter)}\n')
    desc_path = out / f"{case}.toml"
    desc_path.write_text(text)
    desc = describe.load(desc_path, kit_name)

    layout = kdb.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell(desc.cell)
    d = Drawer(kit, layout, cell)
    w = next(iter(desc.devices.values())).w
    rows = []
    y0 = 0
    for row_text in spec["rows"]:
        strips, gates = row_plan(desc, row_text, spec.get("spacer", {}).get(kit_name), spec.get("tie"))
        row = draw_row(d, desc.kind, w, 0, y0, strips, gates)
        wire(d, desc, row, spec)
        rows.append(row)
        y0 = row.top + ROW_GAP + (row.y1 - row.bottom)

    # RING
    x1 = min(r.x1 for r in rows) - RING_GAP_X
    x2 = max(r.x2 for r in rows) + RING_GAP_X
    y1 = min(r.bottom for r in rows) - RING_GAP_Y
    y2 = max(r.top for r in rows) + RING_GAP_Y
    kind = spec["ring"]
    well = kit.DEVICES[desc.kind]["well"]
    if kind != "none":
        ring = draw_ring(d, kind, x1, y1, x2, y2)
        ox1, oy1, ox2, oy2 = ring.outer
        d.label(kit.ROLES["m1_label"], spec.get("supply", SUPPLY[kind]), (ox1 + ox2) // 2, oy1 + ring.width // 2)
        if not spec.get("contacts", True):
            conts = d.cell.shapes(d.layer(kit.ROLES["cont"]))
            band = kdb.Region(kdb.Box(ox1, oy1, ox2, oy2)) - kdb.Region(kdb.Box(x1, y1, x2, y2))
            kept = kdb.Region(conts).outside(band)
            conts.clear()
            conts.insert(kept)
        if spec.get("gap"):
            tap = d.cell.shapes(d.layer(kit.ROLES["tap"]))
            mid = (y1 + y2) // 2
            cut = kdb.Region(tap) - kdb.Region(kdb.Box(x2, mid - GAP_HEIGHT // 2, ox2, mid + GAP_HEIGHT // 2))
            tap.clear()
            tap.insert(cut)
        if spec.get("implant"):
            other = "ntap" if kind == "ptap" else "ptap"
            move_shapes(d, kit.RINGS[kind]["imp"], kit.RINGS[other]["imp"])
            # A ring drawn without an implant layer gets the other kind's over its whole area.
            if kit.RINGS[kind]["imp"] is None:
                d.box(kit.RINGS[other]["imp"], ox1, oy1, ox2, oy2)
    if well and kind != "ntap":
        e = um(kit.RULES["nwell_encl_pdiff"][0])
        d.box(well, x1 + RING_GAP_X - e, y1 + RING_GAP_Y - e, x2 - RING_GAP_X + e, y2 - RING_GAP_Y + e)

    gds = out / f"{case}.gds"
    layout.write(str(gds))
    return gds, desc_path, desc.cell


def main(argv=None):
    ap = argparse.ArgumentParser(description="draw one layout-check test case")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--case", required=True, choices=sorted(CASES))
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    gds, desc_path, cell = draw(a.kit, a.case, a.out)
    print(f"drew {gds} (cell {cell}) with {desc_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
