import argparse
import os
import sys
import tempfile
from pathlib import Path

from sutmirrorlib import describe, netlist
from sutmirrorlib.blocks import mirror
from sutmirrorlib.checks import layout as layout_check


# a failed write leaves no half-written GDS or netlist behind
def _write_atomic(path, write):
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".tmp_", suffix=path.suffix)
    os.close(fd)
    try:
        write(tmp)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)


def build_cell(desc, out):
    layout, cell, _ = mirror.build(desc)
    text = netlist.subckt(desc)
    gds = out / "gds" / f"{desc.cell}.gds"
    sp = out / "spice" / f"{desc.cell}.spice"
    _write_atomic(gds, lambda t: layout.write(t))
    _write_atomic(sp, lambda t: Path(t).write_text(text))
    return gds, sp


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m sutmirrorlib")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="layouts and netlists of one kit")
    b.add_argument("--kit", required=True)
    b.add_argument("--out", required=True)
    b.add_argument("--cells", nargs="*")
    b.add_argument("--description", help="build one description file instead of the library's cells")
    c = sub.add_parser("check", help="read a drawn cell back and check its placement, dummies and rings")
    c.add_argument("--kit", required=True)
    c.add_argument("--gds", required=True)
    c.add_argument("--cell", required=True)
    c.add_argument("--description", help="description file instead of the library's own for the cell")
    a = ap.parse_args(argv)
    if a.cmd == "check":
        code, text = layout_check.run(a.kit, a.gds, a.cell, a.description)
        print(text, file=sys.stderr if code == 2 else sys.stdout)
        return code
    out = Path(a.out)
    try:
        if a.description:
            descs = [describe.load(a.description, a.kit)]
        else:
            names = a.cells or describe.cell_names()
            descs = [describe.load_cell(n, a.kit) for n in names]
    except describe.DescriptionError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for desc in descs:
        gds, sp = build_cell(desc, out)
        print(f"built {gds} {sp}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
