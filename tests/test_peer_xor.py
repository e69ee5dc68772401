import shutil

import klayout.db as kdb
import pytest

from conftest import CASES
from sutmirrorlib import describe, peer
from sutmirrorlib.kits import sg13g2
from sutmirrorlib.mos import draw_mos

CASE_FILE = CASES / "peer_xor.toml"


CASE_LIST = peer.load_cases(CASE_FILE)


def case_id(c):
    return f"{c['kind']}-w{c['w']}-l{c['l']}-f{c['fingers']}"


@pytest.fixture(scope="module")
def peer_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("peer")
    cases = folder / "cases.toml"
    lines = []
    for c in CASE_LIST:
        lines += ["[[case]]", f'kind = "{c["kind"]}"', f"w = {c['w']}", f"l = {c['l']}",
                  f"fingers = {c['fingers']}", ""]
    cases.write_text("\n".join(lines))
    return peer.draw_peer(cases, folder / "peer.gds")


@pytest.fixture(scope="module")
def results(peer_gds):
    return peer.compare(peer_gds, CASE_LIST)


# every SG13G2 cell size, as drawn in one segment (2 nf fingers), is in the fixed list
def test_cell_sizes_in_list():
    listed = {(c["kind"], c["w"], c["l"], c["fingers"]) for c in CASE_LIST}
    for name in describe.cell_names():
        desc = describe.load_cell(name, "sg13g2")
        for dev in desc.devices.values():
            key = (dev.kind, dev.w, dev.l, 2 * dev.nf)
            assert key in listed, f"{name}.{dev.name} {key} is not in {CASE_FILE.name}"


def test_list_size():
    kinds = {c["kind"] for c in CASE_LIST}
    assert len(CASE_LIST) >= 8 and kinds == {"nmos", "pmos"}
    assert any(c["fingers"] == 1 for c in CASE_LIST) and any(c["fingers"] > 1 for c in CASE_LIST)


# A listed miss must differ by exactly its listed XOR areas; any other difference fails.
@pytest.mark.parametrize("index", range(len(CASE_LIST)), ids=[case_id(c) for c in CASE_LIST])
def test_core_equals_pcell(index, results):
    case = CASE_LIST[index]
    diff = peer.differing(results[index])
    if case.get("miss"):
        assert diff == case["miss_xor"], f"XOR area per layer, um2: {diff}, listed {case['miss_xor']}"
        pytest.xfail(f"listed miss, XOR {diff} um2: {case['miss']}")
    assert not diff, f"XOR area per layer, um2: {diff}"


# PIN SHAPES OF THE PCELL RUN
PMOS = next(i for i, c in enumerate(CASE_LIST) if c["kind"] == "pmos")


def read_peer(peer_gds, index):
    layout = kdb.Layout()
    layout.read(str(peer_gds))
    return layout, layout.cell(f"case{index}")


def pin_shapes(layout, cell):
    found = []
    for index in [cell.cell_index(), *cell.called_cells()]:
        for li in layout.layer_indexes():
            for shape in layout.cell(index).shapes(li).each():
                term = shape.property(peer.PIN_KEY)
                if term is not None:
                    info = layout.get_info(li)
                    found.append((term, (info.layer, info.datatype), shape))
    return found


def library_device(index):
    case = CASE_LIST[index]
    layout, cell, _ = draw_mos(sg13g2, case["kind"], case["w"], case["l"], case["fingers"],
                               gate_contact=False)
    return layout, cell


@pytest.mark.parametrize("index", range(len(CASE_LIST)), ids=[case_id(c) for c in CASE_LIST])
def test_peer_labels_pin_shapes(index, peer_gds):
    layout, cell = read_peer(peer_gds, index)
    found = pin_shapes(layout, cell)
    terms = sorted(term for term, _, _ in found)
    assert terms == (["B", "D", "G", "S"] if CASE_LIST[index]["kind"] == "pmos" else ["D", "G", "S"])
    for term, key, _ in found:
        assert key in peer.PIN_LAYERS[term], (term, key)
    bulk = [shape for term, key, shape in found if term == "B"]
    for shape in bulk:
        assert shape.area() * layout.dbu ** 2 == pytest.approx(0.09)


def test_square_added_to_library_device_is_seen(peer_gds):
    layout, cell = read_peer(peer_gds, PMOS)
    square = next(shape.box for term, _, shape in pin_shapes(layout, cell) if term == "B")
    ours, our_cell = library_device(PMOS)
    our_cell.shapes(ours.layer(40, 0)).insert(square)
    assert peer.differing(peer.compare_cells(layout, cell, ours, our_cell)) == {"40/0": 0.09}

    ours, our_cell = library_device(PMOS)
    labelled = our_cell.shapes(ours.layer(40, 0)).insert(square)
    labelled.set_property(peer.PIN_KEY, "B")
    assert peer.differing(peer.compare_cells(layout, cell, ours, our_cell)) == {"40/0": 0.09}


def test_pin_square_without_label_is_seen(peer_gds):
    layout, cell = read_peer(peer_gds, PMOS)
    bulk = next(shape for term, _, shape in pin_shapes(layout, cell) if term == "B")
    bulk.prop_id = 0
    ours, our_cell = library_device(PMOS)
    assert peer.differing(peer.compare_cells(layout, cell, ours, our_cell)) == {"40/0": 0.09}

    layout, cell = read_peer(peer_gds, PMOS)
    square = next(shape.box for term, _, shape in pin_shapes(layout, cell) if term == "B")
    cell.shapes(layout.layer(40, 0)).insert(square)
    assert peer.differing(peer.compare_cells(layout, cell, ours, our_cell)) == {"40/0": 0.09}


# CHECK OF THE CHECK
def peer_layout(kind="nmos", w=2.0, l=1.0, fingers=2):
    layout, cell, _ = draw_mos(sg13g2, kind, w, l, fingers, gate_contact=False)
    return layout, cell


# a labelled square off the device, on the peer side only
@pytest.mark.parametrize("layer, key, term, seen", [
    ((40, 0), peer.PIN_KEY, "B", {}),
    ((40, 0), peer.PIN_KEY, "X", {"40/0": 0.09}),
    ((40, 0), peer.PIN_KEY + 1, "B", {"40/0": 0.09}),
    ((1, 0), peer.PIN_KEY, "B", {"Activ 1/0": 0.09}),
    ((8, 0), peer.PIN_KEY, "G", {"Metal1 8/0": 0.09}),
], ids=["bulk-on-substrate", "foreign-terminal", "other-property", "bulk-on-activ", "gate-on-metal1"])
def test_pin_label_leaves_out_only_its_own_shapes(layer, key, term, seen):
    a, ca = peer_layout("pmos")
    b, cb = peer_layout("pmos")
    square = ca.shapes(a.layer(*layer)).insert(kdb.Box(-1000, -1000, -700, -700))
    square.set_property(key, term)
    assert peer.differing(peer.compare_cells(a, ca, b, cb)) == seen


# a left-out pin shape takes no area from a drawn shape under it, and leaves no copy behind
def test_pin_shape_is_skipped_not_subtracted():
    a, ca = peer_layout("pmos")
    b, cb = peer_layout("pmos")
    box = kdb.Box(-1000, -1000, -700, -700)
    ca.shapes(a.layer(8, 0)).insert(box)
    ca.shapes(a.layer(8, 0)).insert(box).set_property(peer.PIN_KEY, "S")
    cb.shapes(b.layer(8, 0)).insert(box)
    assert peer.differing(peer.compare_cells(a, ca, b, cb)) == {}

    a, ca = peer_layout("pmos")
    ca.shapes(a.layer(8, 0)).insert(box).set_property(peer.PIN_KEY, "S")
    assert peer.differing(peer.compare_cells(a, ca, b, cb)) == {"Metal1 8/0": 0.09}


def test_identical_cells_are_empty():
    a, ca = peer_layout()
    b, cb = peer_layout()
    assert peer.differing(peer.compare_cells(a, ca, b, cb)) == {}


def test_one_grid_step_is_seen():
    a, ca = peer_layout()
    b, cb = peer_layout()
    cb.transform(kdb.Trans(5, 0))
    diff = peer.differing(peer.compare_cells(a, ca, b, cb))
    for name in peer.CORE:
        assert any(k.startswith(name + " ") for k in diff), diff


def test_wider_device_is_seen():
    a, ca = peer_layout(w=2.0)
    b, cb = peer_layout(w=2.005)
    diff = peer.differing(peer.compare_cells(a, ca, b, cb))
    assert "Activ 1/0" in diff and "GatPoly 5/0" in diff


def test_layer_only_on_one_side_is_seen():
    a, ca = peer_layout()
    b, cb = peer_layout()
    cb.shapes(b.layer(40, 0)).insert(kdb.Box(0, 0, 300, 300))
    assert peer.differing(peer.compare_cells(a, ca, b, cb)) == {"40/0": 0.09}


def test_pin_and_text_left_out():
    a, ca = peer_layout()
    b, cb = peer_layout()
    cb.shapes(b.layer(8, 2)).insert(kdb.Box(0, 0, 300, 300))
    cb.shapes(b.layer(63, 0)).insert(kdb.Text("nmos", 0, 0))
    assert peer.differing(peer.compare_cells(a, ca, b, cb)) == {}


def test_empty_peer_cell_fails():
    a, _ = peer_layout()
    empty = a.create_cell("empty")
    b, cb = peer_layout()
    with pytest.raises(peer.PeerError, match="draws no Activ"):
        peer.compare_cells(a, empty, b, cb)


def test_missing_or_garbled_peer_fails(tmp_path):
    cases = peer.load_cases(CASE_FILE)
    with pytest.raises(peer.PeerError, match="no peer GDS"):
        peer.compare(tmp_path / "none.gds", cases)
    bad = tmp_path / "bad.gds"
    bad.write_text("not a GDS file\n")
    with pytest.raises(peer.PeerError, match="unreadable"):
        peer.compare(bad, cases)
    short = tmp_path / "short.gds"
    layout, _ = peer_layout()
    layout.cell(layout.top_cell().cell_index()).name = "case0"
    layout.write(str(short))
    with pytest.raises(peer.PeerError, match="no cell case1"):
        peer.compare(short, cases)


def test_bad_cases_fail(tmp_path):
    for text, message in [("[[case]]\nkind = 'nmos'\nw = 1\nl = 1\n", "fingers"),
                          ("[[case]]\nkind = 'nokit'\nw = 1\nl = 1\nfingers = 1\n", "kind"),
                          ("[[case]]\nkind = 'pmos'\nw = -1\nl = 1\nfingers = 1\n", "w must"),
                          ("[[case\n", "garbled"),
                          ("", "no \\[\\[case\\]\\]"),
                          ("[[case]]\nkind = 'pmos'\nw = 1\nl = 1\nfingers = 1\nmiss = 'pin'\n", "miss_xor")]:
        path = tmp_path / "cases.toml"
        path.write_text(text)
        with pytest.raises(peer.PeerError, match=message):
            peer.load_cases(path)
    with pytest.raises(peer.PeerError, match="cannot read"):
        peer.load_cases(tmp_path / "none.toml")


def test_no_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(peer.PeerError, match="klayout is not on PATH"):
        peer.draw_peer(CASE_FILE, tmp_path / "peer.gds")


def test_bad_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(peer.PeerError, match="no klayout folder"):
        peer.draw_peer(CASE_FILE, tmp_path / "peer.gds")
