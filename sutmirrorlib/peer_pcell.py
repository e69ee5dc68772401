# Run as: klayout -zz -r peer_pcell.py -rd cases=CASES.toml -rd out=PEER.gds -rd pin_key=N, with
# KLAYOUT_PATH set to the kit's klayout folder so that the SG13_dev library is loaded.
import sys
import tomllib

import klayout.db as db

lib = db.Library.library_by_name("SG13_dev")
if lib is None:
    sys.stderr.write("error: the SG13_dev library did not load; is KLAYOUT_PATH the kit's klayout folder?\n")
    sys.exit(2)
with open(cases, "rb") as f:   # noqa: F821 (set by -rd)
    table = tomllib.load(f)
key = int(pin_key)   # noqa: F821


# PIN LABELS
# The kit's pin function (MkPin) writes no label unless asked, and the pmos code calls it on
# drawing purposes. Each shape it draws for a named terminal gets that name as property pin_key
# in the GDS, so the comparison can leave out exactly those shapes. The function is reached
# through the PCell's own module, which holds it by name.
def labelled(pin_function):
    def pin(self, term, *args, **kwargs):
        first = len(self.getShapes())
        pin_function(self, term, *args, **kwargs)
        if term:
            for shape in self.getShapes()[first:]:
                shape.getShape().set_property(key, term)
    return pin


for kind in ("nmos", "pmos"):
    declaration = lib.layout().pcell_declaration(kind)
    code = getattr(getattr(declaration, "_impl", None), "genLayout", None)
    if code is None or "MkPin" not in code.__globals__:
        sys.stderr.write(f"error: no pin function MkPin found in the SG13_dev {kind} PCell\n")
        sys.exit(2)
    code.__globals__["MkPin"] = labelled(code.__globals__["MkPin"])

# DEVICES
layout = db.Layout()
layout.technology_name = "sg13g2"
for i, case in enumerate(table["case"]):
    params = {"w": f"{case['w'] * case['fingers']:.4f}u", "l": f"{case['l']:.4f}u", "ng": str(case["fingers"])}
    device = layout.create_cell(case["kind"], "SG13_dev", params)
    if device is None:
        sys.stderr.write(f"error: SG13_dev has no PCell {case['kind']!r}\n")
        sys.exit(2)
    top = layout.create_cell(f"case{i}")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
layout.write(out)   # noqa: F821
