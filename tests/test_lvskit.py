import os
import shutil
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import CASES
from sutmirrorlib import lvskit

LVSKIT = CASES / "lvskit"
CELL = "probe_nmos"


def result(deck_log, report):
    return lvskit.read_result(LVSKIT / deck_log, LVSKIT / report, CELL)


def pending_file(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("# Rows may only narrow the locked list.\n"
                    + "".join(f"{k}    reason\n" for k in keys))
    return path


# RESULT READING
def test_match():
    r = result("match.deck.txt", "match.lvsdb")
    assert r.matched and r.detail == ""


def test_mismatch_names_both_devices():
    r = result("mismatch.deck.txt", "mismatch.lvsdb")
    assert not r.matched
    assert r.detail.startswith(f"{CELL} nomatch: 2 devices, ")
    assert "schematic M1 sg13_lv_nmos L=1.5 W=2 unpaired" in r.detail
    assert "layout sg13_lv_nmos L=1 W=2 unpaired" in r.detail


def test_port_error_in_a_matched_circuit_is_a_mismatch():
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(LVSKIT / "port.lvsdb"))
    assert [p.status() for p in lvs.xref().each_circuit_pair()] == [kdb.NetlistCrossReference.Match]
    r = result("port.deck.txt", "port.lvsdb")
    assert not r.matched
    assert r.detail == f"{CELL}: Port mismatch 'gate' vs. 'G'"


def damaged(tmp_path, source, edit):
    path = tmp_path / source
    path.write_text(edit((LVSKIT / source).read_text()))
    return path


@pytest.mark.parametrize("deck_log,report", [
    ("match.deck.txt", "absent.lvsdb"),            # no report
    ("absent.deck.txt", "match.lvsdb"),            # no log
    ("match.deck.txt", "match.deck.txt"),          # not a database
    ("match.deck.txt", "mismatch.lvsdb"),          # log and report disagree
    ("mismatch.deck.txt", "match.lvsdb"),
    ("match.deck.txt", "port.lvsdb"),
    ("port.deck.txt", "match.lvsdb"),
])
def test_unreadable_result_fails(deck_log, report):
    with pytest.raises(lvskit.CheckError):
        result(deck_log, report)


def test_truncated_report_fails(tmp_path):
    report = damaged(tmp_path, "match.lvsdb", lambda text: text[:len(text) // 2])
    with pytest.raises(lvskit.CheckError, match="not a readable LVS database"):
        lvskit.read_result(LVSKIT / "match.deck.txt", report, CELL)


def test_report_without_cross_reference_fails(tmp_path):
    report = damaged(tmp_path, "match.lvsdb", lambda text: text[:text.index("\nZ(") + 1])
    with pytest.raises(lvskit.CheckError, match="holds no cross-reference$"):
        lvskit.read_result(LVSKIT / "match.deck.txt", report, CELL)


def test_log_without_verdict_fails(tmp_path):
    def drop_verdict(text):
        return "".join(line for line in text.splitlines(True) if lvskit.MATCH_LINE not in line)

    log = damaged(tmp_path, "match.deck.txt", drop_verdict)
    with pytest.raises(lvskit.CheckError, match="no single verdict"):
        lvskit.read_result(log, LVSKIT / "match.lvsdb", CELL)


def test_report_of_another_cell_fails():
    with pytest.raises(lvskit.CheckError, match="no cross-reference of unit_nmirror"):
        lvskit.read_result(LVSKIT / "match.deck.txt", LVSKIT / "match.lvsdb", "unit_nmirror")


# PENDING LIST
def test_mismatch_not_listed_fails(tmp_path):
    pending = pending_file(tmp_path, "sutmirrorlib:lvs-kit:unit_nmirror", "sutmirrorlib:sizing:*")
    ok, line = lvskit.judge(CELL, lambda: result("mismatch.deck.txt", "mismatch.lvsdb"), pending)
    assert not ok
    assert line.startswith(f"lvs-kit {CELL}: MISMATCH (")


@pytest.mark.parametrize("key", [f"sutmirrorlib:lvs-kit:{CELL}", "sutmirrorlib:lvs-kit:*"])
def test_mismatch_listed_is_open(tmp_path, key):
    pending = pending_file(tmp_path, key)
    ok, line = lvskit.judge(CELL, lambda: result("mismatch.deck.txt", "mismatch.lvsdb"), pending)
    assert ok
    assert line.startswith(f"lvs-kit {CELL}: open, MISMATCH (")
    assert line.endswith(f"under {key}")


def test_listing_does_not_excuse_a_check_that_cannot_run(tmp_path):
    pending = pending_file(tmp_path, "sutmirrorlib:lvs-kit:*")
    report = damaged(tmp_path, "match.lvsdb", lambda text: text[:len(text) // 2])
    ok, line = lvskit.judge(CELL, lambda: lvskit.read_result(LVSKIT / "match.deck.txt", report, CELL),
                            pending)
    assert not ok
    assert "FAIL (cannot judge" in line


# DECK RUN
def write_cell(build, cell, netlist):
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "spice").mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.create_cell(cell)
    layout.write(str(build / "gds" / f"{cell}.gds"))
    (build / "spice" / f"{cell}.spice").write_text(netlist)


def test_missing_gds_fails(tmp_path, capsys):
    (tmp_path / "build" / "spice").mkdir(parents=True)
    (tmp_path / "build" / "spice" / f"{CELL}.spice").write_text(f".subckt {CELL} a\n.ends {CELL}\n")
    deck = tmp_path / "run_lvs.py"
    deck.write_text("")
    code = lvskit.main([CELL, "--deck", str(deck), "--build", str(tmp_path / "build"),
                        "--out", str(tmp_path / "out"), "--pending", str(pending_file(tmp_path))])
    assert code == 1
    assert f"lvs-kit {CELL}: FAIL (cannot judge: no layout" in capsys.readouterr().out


@pytest.mark.parametrize("body,message", [
    ("", "no deck log"),                           # exits 0 and writes nothing
    ("raise SystemExit(3)", "exited with status 3"),
])
def test_deck_that_leaves_no_result_fails(tmp_path, monkeypatch, body, message):
    monkeypatch.setattr(lvskit.shutil, "which", lambda name: name)
    write_cell(tmp_path / "build", CELL, f".subckt {CELL} a\n.ends {CELL}\n")
    run_dir = tmp_path / "out" / CELL
    run_dir.mkdir(parents=True)
    shutil.copy(LVSKIT / "match.deck.txt", run_dir / f"{CELL}.log")       # an earlier run's result
    shutil.copy(LVSKIT / "match.lvsdb", run_dir / f"{CELL}.lvsdb")
    deck = tmp_path / "run_lvs.py"
    deck.write_text(body + "\n")
    with pytest.raises(lvskit.CheckError, match=message):
        lvskit.run_deck(CELL, tmp_path / "build", run_dir, deck)


# NETLIST FOR THE DECK
def test_deck_netlist_from_the_writer_forms():
    text = (f".subckt {CELL} in out VDD VSS\n"
            "XMIB xi in VDD VDD sg13_lv_pmos w=4u l=3u m=4\n"
            "XMIT in in xi VDD sg13_lv_pmos w=4 l=0.75 m=20\n"
            "XSUB a b other_cell\n"
            f".ends {CELL}\n")
    lines = lvskit.deck_netlist(text).splitlines()
    assert lines[1] == "MMIB xi in VDD VDD sg13_lv_pmos w=4u l=3u m=4"
    assert lines[2] == "MMIT in in xi VDD sg13_lv_pmos w=4u l=0.75u m=20"
    assert lines[3] == "XSUB a b other_cell"


@pytest.mark.parametrize("size", ["w=2e-6", "w=2n", "w={wpar}"])
def test_deck_netlist_refuses_other_sizes(size):
    with pytest.raises(lvskit.CheckError):
        lvskit.deck_netlist(f"XM1 d g s b sg13_lv_nmos {size} l=1 m=1\n")


# THE KIT'S DECK ON A DRAWN NMOS
# Drawn without the kit's PCell: W = 2 um, L = 1 um, one finger, a p+ tap on the source.
def draw_nmos(path, cell, labels=("d", "g", "VSS")):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    shapes = [
        ((1, 0), (0, 0, 1680, 2000)),           # Activ
        ((5, 0), (340, -180, 1340, 2580)),      # GatPoly, up to its contact
        ((6, 0), (70, 920, 230, 1080)),         # Cont: drain, source, gate, tap
        ((6, 0), (1450, 920, 1610, 1080)),
        ((6, 0), (760, 2340, 920, 2500)),
        ((6, 0), (1450, -1680, 1610, -1520)),
        ((8, 0), (70, 0, 230, 2000)),           # Metal1
        ((8, 0), (1450, -1700, 1610, 2000)),
        ((8, 0), (640, 2230, 1040, 2600)),
        ((1, 0), (1200, -1800, 1800, -1400)),   # tap
        ((14, 0), (1000, -2000, 2000, -1200)),  # pSD
    ]
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(kdb.Box(*box))
    for name, x, y in zip(labels, (150, 840, 1530), (1000, 2420, -600)):
        top.shapes(layout.layer(8, 25)).insert(kdb.Text(name, kdb.Trans(x, y)))
    layout.write(str(path))


def test_kit_deck_on_a_drawn_nmos(tmp_path, capsys):
    pdk = os.environ.get("PDK_ROOT", "")
    deck = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not pdk or not deck.is_file():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2: the kit's LVS deck cannot run")
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH: the kit's LVS deck cannot run")
    cell = "probe_nmos"
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    (build / "spice").mkdir()
    draw_nmos(build / "gds" / f"{cell}.gds", cell)
    pending = pending_file(tmp_path)
    args = [cell, "--deck", str(deck), "--build", str(build), "--out", str(tmp_path / "out"),
            "--pending", str(pending)]

    # netlist as the writer gives it: X lines, sizes in um without a unit
    netlist = build / "spice" / f"{cell}.spice"
    netlist.write_text(f".subckt {cell} d g VSS\nXM1 d g VSS VSS sg13_lv_nmos w=2 l=1 m=1\n.ends {cell}\n")
    assert lvskit.main(args) == 0, capsys.readouterr().out
    assert capsys.readouterr().out.strip() == f"lvs-kit {cell}: match"

    netlist.write_text(f".subckt {cell} d g VSS\nXM1 d g VSS VSS sg13_lv_nmos w=2 l=1.5 m=1\n.ends {cell}\n")
    assert lvskit.main(args) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"lvs-kit {cell}: MISMATCH (")
    assert "layout sg13_lv_nmos L=1 W=2" in out and "schematic M1 sg13_lv_nmos L=1.5 W=2" in out
