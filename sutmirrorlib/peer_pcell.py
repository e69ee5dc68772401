# Run as: klayout -zz -r peer_pcell.py -rd cases=CASES.toml -rd out=PEER.gds, with KLAYOUT_PATH set
# to the kit's klayout folder so that the SG13_dev library is loaded.
import sys
import tomllib

import klayout.db as db

lib = db.Library.library_by_name("SG13_dev")
if lib is None:
    sys.stderr.write("error: the SG13_dev library did not load; is KLAYOUT_PATH the kit's klayout folder?\n")
    sys.exit(2)
with open(cases, "rb") as f:   # noqa: F821 (set by -rd)
    table = tomllib.load(f)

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
