import argparse
import fnmatch
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
TIME_LIMIT = 900        # s, one cell
PENDING_KEY = "sutmirrorlib:lvs-kit:{cell}"


class CheckError(Exception):
    pass


@dataclass
class Result:
    matched: bool
    detail: str = ""


# NETLIST FOR THE DECK
# The deck reads only M lines as devices, and reads w and l in metres. An X line to
# sg13_lv_nmos becomes a call of an empty subcircuit, and w=2 becomes W = 2e6 um.
SIZE_UM = re.compile(r"^(\d+\.?\d*|\.\d+)u?$")


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def deck_netlist(text):
    out = []
    for line in joined_lines(text):
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "XxMm" or fields[5].lower() not in MOS_MODELS:
            out.append(line)
            continue
        params = []
        for field in fields[6:]:
            key, _, value = field.partition("=")
            if key.lower() in ("w", "l"):
                size = SIZE_UM.match(value)
                if not size:
                    raise CheckError(f"{fields[0]}: {field} is not a size in um")
                field = f"{key}={size.group(1)}u"
            params.append(field)
        out.append(" ".join(["M" + fields[0][1:]] + fields[1:6] + params))
    return "\n".join(out) + "\n"


# LVS DATABASE
XREF = kdb.NetlistCrossReference
PAIRED = (XREF.Match, XREF.MatchWithWarning)
SHOWN_DEVICES = 2


# A device pair with a warning has its partner but other parameters, which fails the circuit.
def paired(pair, strict=False):
    if pair.first() is None or pair.second() is None:
        return False
    return pair.status() == XREF.Match if strict else pair.status() in PAIRED


def device_text(device):
    model = device.device_class()
    words = ([device.name] if device.name else []) + [model.name]
    return " ".join(words + [f"{p}={device.parameter(p):g}" for p in ("L", "W") if model.has_parameter(p)])


def device_findings(xref, circuit):
    out = []
    for pair in xref.each_device_pair(circuit):
        if paired(pair, strict=True):
            continue
        ends = (("layout", pair.first()), ("schematic", pair.second()))
        sides = [f"{side} {device_text(device)}" for side, device in ends if device]
        out.append(" against ".join(sides) if len(sides) == 2 else sides[0] + " unpaired")
    return out


# The deck's port check (flag_missing_ports) logs its errors with the circuit only, and
# klayout.db gives no access to that log, so the check is repeated here on the net pairs.
# Names are compared without case because the SPICE reference is case-insensitive and the
# database does not keep that flag.
def port_errors(xref, circuit):
    def port_name(net):
        return net.name or next((ref.pin().name() for ref in net.each_pin()), "")

    out = []
    for pair in xref.each_net_pair(circuit):
        layout, schematic = pair.first(), pair.second()
        if not (layout and schematic and schematic.pin_count()):
            continue
        if port_name(layout).lower() != port_name(schematic).lower():
            out.append(f"Port mismatch '{layout.expanded_name()}' vs. '{schematic.expanded_name()}'")
    return out


def read_report(path, cell):
    if not path.is_file():
        raise CheckError(f"no report {path}")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as e:
        raise CheckError(f"{path} is not a readable LVS database ({e})")
    xref = lvs.xref()
    if xref is None or not xref.circuit_count():
        raise CheckError(f"{path} holds no cross-reference")
    pairs = list(xref.each_circuit_pair())
    if not any(c and c.name.lower() == cell.lower() for p in pairs for c in (p.first(), p.second())):
        raise CheckError(f"{path} holds no cross-reference of {cell}")

    findings = []
    for pair in pairs:
        layout, schematic = pair.first(), pair.second()
        if layout is None:
            findings.append(f"{schematic.name}: no layout circuit")
            continue
        if schematic is None:
            findings.append(f"{layout.name}: no schematic circuit")
            continue
        counts = {}
        for kind, each in (("device", xref.each_device_pair), ("net", xref.each_net_pair),
                           ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            counts[kind] = sum(not paired(p, strict=kind == "device") for p in each(pair))
        ports = port_errors(xref, pair) if layout.name.lower() == cell.lower() else []
        status = pair.status()
        if status in PAIRED and not any(counts.values()) and not ports:
            continue

        head = layout.name if status in PAIRED else f"{layout.name} {status.to_s().lower()}"
        unmatched = ", ".join(f"{n} {k}{'s' if n > 1 else ''}" for k, n in counts.items() if n)
        parts = [unmatched + " unmatched"] if unmatched else []
        devices = device_findings(xref, pair)
        if devices:
            more = len(devices) - SHOWN_DEVICES
            parts.append(", ".join(devices[:SHOWN_DEVICES]) + (f" and {more} more" if more > 0 else ""))
        parts += ports
        findings.append(f"{head}: {'; '.join(parts)}" if parts else head)
    return findings


def read_result(log, report, cell):
    if not log.is_file():
        raise CheckError(f"no deck log {log}")
    text = log.read_text(errors="replace")
    said_match = MATCH_LINE in text
    said_mismatch = MISMATCH_LINE in text
    if said_match == said_mismatch:
        raise CheckError(f"no single verdict in {log}")
    findings = read_report(report, cell)
    if said_match and findings:
        raise CheckError(f"the log says match, the report does not: {findings[0]}")
    if said_mismatch and not findings:
        raise CheckError("the log says mismatch, the report shows none")
    return Result(said_match, " | ".join(findings))


# PENDING LIST
def pending_key(cell, path):
    if not path.is_file():
        return None
    wanted = PENDING_KEY.format(cell=cell)
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#") and fnmatch.fnmatchcase(wanted, fields[0]):
            return fields[0]
    return None


# DECK RUN
def run_deck(cell, build, run_dir, deck):
    gds = build / "gds" / f"{cell}.gds"
    spice = build / "spice" / f"{cell}.spice"
    for path, what in ((gds, "layout"), (spice, "netlist"), (deck, "deck")):
        if not path.is_file():
            raise CheckError(f"no {what} {path}")
    if shutil.which("klayout") is None:
        raise CheckError("klayout is not on PATH")

    # a report left from an earlier run must never be read as this run's
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    netlist = run_dir / f"{cell}.cdl"
    netlist.write_text(deck_netlist(spice.read_text()))

    command = [sys.executable, str(deck), f"--layout={gds.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={cell}"]
    output = run_dir / "deck.out"
    with open(output, "w") as out:
        # run_lvs.py starts klayout through a shell, so a time-out ends the whole group
        proc = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = proc.wait(timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            raise CheckError(f"no result after {TIME_LIMIT} s (see {output})")
    if code != 0:
        raise CheckError(f"the deck exited with status {code} (see {output})")

    stem = gds.name.split(".")[0]
    return read_result(run_dir / f"{stem}.log", run_dir / f"{stem}.lvsdb", cell)


def judge(cell, run, pending):
    try:
        result = run()
    except (CheckError, OSError, ValueError) as e:
        return False, f"lvs-kit {cell}: FAIL (cannot judge: {e})"
    key = pending_key(cell, pending)
    if result.matched:
        return True, f"lvs-kit {cell}: match" + (f" (still listed under {key})" if key else "")
    if key:
        return True, f"lvs-kit {cell}: open, MISMATCH ({result.detail}) under {key}"
    return False, f"lvs-kit {cell}: MISMATCH ({result.detail})"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m sutmirrorlib.lvskit")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--deck", required=True, type=Path, help="the kit's run_lvs.py")
    ap.add_argument("--build", default="build/sg13g2", type=Path, help="folder holding gds/ and spice/")
    ap.add_argument("--out", default="build/lvs-kit", type=Path)
    ap.add_argument("--pending", default="signoff/pending", type=Path)
    a = ap.parse_args(argv)
    passed = True
    for cell in a.cells:
        ok, line = judge(cell, lambda: run_deck(cell, a.build, a.out / cell, a.deck), a.pending)
        print(line, flush=True)
        passed = passed and ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
