# sutmirrorlib

sutmirrorlib draws current-mode analog computing cells with klayout.db, writes the
matching ngspice netlist of each from the same description, and signs every cell off.
The first family is the weighted current-mirror butterfly of a current-mode FFT that
feeds an analog decoder: signals are currents from 10 nA to 1 uA, linear over 40 dB.
Kits: SKY130 (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, 1.8 V) now; SG13G2
(sg13_lv_nmos, sg13_lv_pmos, 1.2 V) next.

Built so far (first slice): the SKY130 unit MOS drawing, the cell description, the
netlist writer, and the cells `unit_nmirror` and `unit_pmirror` with their four
benches. What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which `make test` prints.

## Commands (a fresh machine)

    make          # local virtual environment (.venv), then every layout (GDS) and
                  # netlist of the kits done so far under build/KIT/
    make test     # pytest, the build, `signoff run` on each configuration, then
                  # prints signoff/pending

`make test` is the test command; `.ci/run` installs what it needs and calls it.

## Tools the project needs

ngspice, magic, netgen and klayout on PATH, a kit tree under `$PDK_ROOT` (sky130A),
and `signoff`, the machine's sign-off command. `signoff run signoff/butterfly_sky130.toml`
runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen),
R/C extraction, and every bench at the five corners of the specification on the
extracted netlists. Its last line is the verdict, and only a last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands in
`signoff/pending`.

## Where things are

| path | what |
|---|---|
| `sutmirrorlib/kits/` | one kit table a kit: GDS layers, the drawing rules used (each with its rule name), devices, supply, grid |
| `sutmirrorlib/mos.py` | unit MOS drawing: rows of fingers, contacts, gate bar and dummy pads |
| `sutmirrorlib/primitives/ring.py` | guard rings (substrate p+, well n+) |
| `sutmirrorlib/blocks/mirror.py` | mirror cells drawn whole from their description |
| `sutmirrorlib/describe.py`, `sutmirrorlib/cells/` | the cell descriptions and their validation |
| `sutmirrorlib/netlist.py` | the ngspice netlist of a description |
| `sutmirrorlib/handcalc.py` | the self-cascode mirror's hand-calculated gain error, compared with ngspice by a test |
| `benches/` | ngspice decks run by signoff (kit-neutral; no models loaded) |
| `signoff/` | sign-off configuration per kit, the locked limits, `pending` |
| `study/` | design studies with their own decks (they load models themselves) |
| `tests/` | pytest; `tests/cases/` inputs the project writes |
| `doc/` | `design_review.rst` (the review table: each finding, its severity, fix and covering test or run), `unit-mirror-study.md` (topology and sizes of the unit mirrors), `second-review-probes.md`, `runs.md` (what the sign-off costs) |

Build the cells of one kit alone: `.venv/bin/python -m sutmirrorlib build --kit sky130 --out build/sky130`.
