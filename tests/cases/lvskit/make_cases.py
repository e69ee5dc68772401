import os
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[2]), str(HERE.parents[1])]

from sutmirrorlib import lvskit          # noqa: E402
from test_lvskit import CELL, draw_nmos  # noqa: E402

MADE_BY = "written by tests/cases/lvskit/make_cases.py: the kit's LVS deck on a one-device cell"
CASES = {
    "match": ("w=2 l=1", ("d", "g", "VSS")),
    "mismatch": ("w=2 l=1.5", ("d", "g", "VSS")),
    "port": ("w=2 l=1", ("d", "gate", "VSS")),
}


def main():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    deck = kit / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not deck.is_file():
        sys.exit("PDK_ROOT does not hold ihp-sg13g2")

    for name, (sizes, labels) in CASES.items():
        with tempfile.TemporaryDirectory() as scratch:
            build = Path(scratch) / "build"
            (build / "gds").mkdir(parents=True)
            (build / "spice").mkdir()
            draw_nmos(build / "gds" / f"{CELL}.gds", CELL, labels)
            (build / "spice" / f"{CELL}.spice").write_text(
                f".subckt {CELL} d g VSS\nXM1 d g VSS VSS sg13_lv_nmos {sizes} m=1\n.ends {CELL}\n")
            run_dir = Path(scratch) / "run"
            print(name, lvskit.run_deck(CELL, build, run_dir, deck))

            # Keep only the comparison part of the log, because the rest names this machine's paths.
            log = (run_dir / f"{CELL}.log").read_text().splitlines(keepends=True)
            start = next(i for i, line in enumerate(log) if "LVS Comparison" in line)
            (HERE / f"{name}.deck.txt").write_text(f"# {MADE_BY}\n" + "".join(log[start:]))
            database = (run_dir / f"{CELL}.lvsdb").read_text().splitlines(keepends=True)
            (HERE / f"{name}.lvsdb").write_text("".join(database[:1] + [f"# {MADE_BY}\n"] + database[1:]))


if __name__ == "__main__":
    main()
