# sutmirrorlib

sutmirrorlib draws current-mode analog computing cells with klayout.db, writes the
matching ngspice netlist of each from the same description, and signs every cell off.
The first family is the weighted current-mirror butterfly of a current-mode FFT that
feeds an analog decoder: signals are currents from 10 nA to 1 uA, linear over 40 dB.
Kits: SKY130 (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, 1.8 V) and SG13G2
(sg13_lv_nmos, sg13_lv_pmos, 1.2 V).

Built so far: the unit MOS drawing of both kits, the cell description, the netlist
writer, the placement generator and the array primitives (m:n mirror, matched pair,
guard rings) with the layout check, the cells `unit_nmirror`, `unit_pmirror` and
`pair_nmos` on both kits with the mirrors' four benches, and the sizing model with its
fitted device tables. What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which `make test` prints.

## Commands (a fresh machine)

    make          # local virtual environment (.venv), then every layout (GDS) and
                  # netlist of the kits done so far under build/KIT/
    make test     # pytest, the build, `signoff run` on each configuration, the
                  # kit's own LVS on SG13G2 (make lvs-kit), the layout check of every
                  # built cell (make check), then prints signoff/pending

`make test` is the test command; `.ci/run` installs what it needs and calls it.

## Tools the project needs

ngspice, magic, netgen and klayout on PATH, the kits sky130A and ihp-sg13g2 under
`$PDK_ROOT`, and `signoff`, the machine's sign-off command. `signoff run
signoff/butterfly_KIT.toml` runs DRC (the kit's KLayout deck, and on SKY130 also
Magic's full rules), LVS (Magic and netgen), R/C extraction, and every bench at the
five corners of the specification on the extracted netlists. Its last line is the
verdict, and only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
every failure stands in `signoff/pending`.

On SG13G2 the kit's own KLayout LVS deck runs as a second LVS (`make lvs-kit`). It
prints one line per cell, and a mismatch fails `make test` unless the cell stands in
`signoff/pending` under `sutmirrorlib:lvs-kit:CELL`.

## Where things are

| path | what |
|---|---|
| `sutmirrorlib/kits/` | one kit table a kit: GDS layers, the drawing rules used (each with its rule name), devices, supply, grid |
| `sutmirrorlib/mos.py` | unit MOS drawing: the device core (diffusion, contacts, gates), then the gate bar and dummy pads |
| `sutmirrorlib/peer.py` | XOR of the SG13G2 device core against the kit's SG13_dev PCell (`tests/test_peer_xor.py`, cases in `tests/cases/peer_xor.toml`) |
| `sutmirrorlib/lvskit.py` | the kit's KLayout LVS on the SG13G2 cells (`make lvs-kit`) |
| `sutmirrorlib/primitives/placement.py` | the placement generator: 1-D and 2-D common-centroid arrangements of device groups, and the least centroid offset their counts allow |
| `sutmirrorlib/primitives/array.py` | an arrangement drawn as rows of segments with end dummies, dummy rows, gate bars, buses and straps, and its placement record |
| `sutmirrorlib/primitives/mirror.py`, `pair.py`, `ring.py` | the m:n mirror, the matched pair, guard rings (substrate p+, well n+) |
| `sutmirrorlib/blocks/mirror.py` | library cells drawn from their description, through the primitive it names |
| `sutmirrorlib/checks/layout.py` | the layout check: centroids, end dummies and rings read back from the GDS (`python -m sutmirrorlib check`, `make check`) |
| `sutmirrorlib/describe.py`, `sutmirrorlib/cells/` | the cell descriptions and their validation |
| `sutmirrorlib/netlist.py` | the ngspice netlist of a description |
| `sutmirrorlib/sizing.py` | the sizing model: budgets of a mirror at every corner from the fitted tables in `tests/cases/sizing/`, and the search over sizes |
| `sutmirrorlib/handcalc.py` | the self-cascode mirror's hand-calculated gain error, compared with ngspice by a test |
| `benches/` | ngspice decks run by signoff (kit-neutral; no models loaded) |
| `signoff/` | sign-off configuration per kit, the locked limits, `pending` |
| `study/` | design studies with their own decks (they load models themselves) |
| `tests/` | pytest; `tests/cases/` inputs the project writes |
| `doc/` | `design_review.rst` (the review table: each finding, its severity, fix and covering test or run), `unit-mirror-study.md` and `sg13g2-unit-mirror-study.md` (topology and sizes of the unit mirrors on each kit), `second-review-probes.md`, `runs.md` (what the sign-off costs), `primitives.md` (the placement generator, the array primitives and the unit mirrors rebuilt from them), `layout-check.md`, `gradient-study.md` (decks in `study/gradient/`), `sizing.md` (the sizing model and the topology decision), `range-end-probe.md`, `topology-sky130.md`, `topology-sg13g2.md`, and `low-current-end-125c.md` (the bound per interface and the three attempts at the SG13G2 low end, decks in `study/low_current_125c/`) |

Build the cells of one kit alone: `.venv/bin/python -m sutmirrorlib build --kit sg13g2 --out build/sg13g2`.
Check one drawn cell: `.venv/bin/python -m sutmirrorlib check --kit sg13g2 --gds build/sg13g2/gds/unit_nmirror.gds --cell unit_nmirror`.

Budgets of a cell as drawn, or the model's pick over its fitted sizes:

    .venv/bin/python -m sutmirrorlib.sizing --kit sky130 --cell unit_nmirror
    .venv/bin/python -m sutmirrorlib.sizing --kit sg13g2 --cell twiddle --topology simple --pick

The device tables are fitted by `tests/cases/sizing/fit.py --kit KIT` (about 2 min of
ngspice and 8 min of fitting on one core).
