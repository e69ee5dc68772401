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
# Short and long keys of KLayout's LVS database, as far as the reader needs them.
KEYS = {"J": "layout", "H": "reference", "Z": "xref", "X": "circuit", "L": "log", "M": "entry",
        "B": "description", "N": "net", "D": "device", "P": "pin", "I": "name", "E": "param"}
STATUS = {"1": "match", "0": "nomatch", "X": "mismatch", "W": "warning", "S": "skipped"}
SEVERITY = {"E": "error", "W": "warning", "I": "info"}
TOKEN = re.compile(r"""\s*(?:(\()|(\))|'((?:[^'\\]|\\.)*)'|"((?:[^"\\]|\\.)*)"|([^\s()'"]+)(\()?)""")
SHOWN_DEVICES = 2


@dataclass
class Node:
    key: str
    items: list

    def nodes(self, key):
        return [i for i in self.items if isinstance(i, Node) and KEYS.get(i.key, i.key) == key]

    def words(self):
        return [i for i in self.items if isinstance(i, str)]


def tokens(text):
    body = "\n".join(l for l in text.splitlines() if not l.lstrip().startswith("#"))
    pos, out = 0, []
    while True:
        m = TOKEN.match(body, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            out.append(("(", ""))
        elif m.group(2):
            out.append((")", ""))
        elif m.group(3) is not None or m.group(4) is not None:
            raw = m.group(3) if m.group(3) is not None else m.group(4)
            out.append(("word", re.sub(r"\\(.)", r"\1", raw)))
        elif m.group(6):
            out.append(("key", m.group(5)))
        else:
            out.append(("word", m.group(5)))
    if body[pos:].strip():
        raise CheckError(f"unreadable text at offset {pos}")
    return out


def parse(text):
    stack = [Node("", [])]
    for kind, value in tokens(text):
        if kind == ")":
            if len(stack) == 1:
                raise CheckError("unbalanced ')'")
            done = stack.pop()
            stack[-1].items.append(done)
        elif kind in ("(", "key"):
            stack.append(Node(value, []))
        else:
            stack[-1].items.append(value)
    if len(stack) != 1:
        raise CheckError("unbalanced '('")
    return stack[0]


def pair_status(node):
    third = node.items[2] if len(node.items) > 2 else None
    return STATUS.get(third, third) if isinstance(third, str) else "none"


# A device pair with a warning has its partner but other parameters, which fails the circuit.
def pair_good(node):
    status = pair_status(node)
    if KEYS.get(node.key, node.key) == "device":
        return status == "match"
    return status in ("match", "warning")


def error_messages(circuit):
    out = []
    for log in circuit.nodes("log"):
        for entry in log.nodes("entry"):
            if SEVERITY.get(next(iter(entry.words()), "")) == "error":
                out.append(" ".join(w for d in entry.nodes("description") for w in d.words()))
    return out


# device id in its circuit -> "name model L=.. W=.."
def device_table(section):
    abstracts = {w[0]: w[1] for d in section.nodes("device") if len(w := d.words()) >= 2}
    table = {}
    for circuit in section.nodes("circuit"):
        cname = next(iter(circuit.words()), "").lower()
        for dev in circuit.nodes("device"):
            words = dev.words()
            if len(words) < 2:
                continue
            names = [w for n in dev.nodes("name") for w in n.words()[:1]]
            sizes = ["=".join(e.words()[:2]) for e in dev.nodes("param") if e.words()[:1] in (["L"], ["W"])]
            table[(cname, words[0])] = " ".join(names + [abstracts.get(words[1], words[1])] + sizes)
    return table


def device_findings(circuit, layout_name, schematic_name, layout_devices, schematic_devices):
    out = []
    for inner in circuit.nodes("xref"):
        for pair in inner.nodes("device"):
            if pair_good(pair):
                continue
            ids = [w if isinstance(w, str) else None for w in pair.items[:2]]
            sides = []
            if ids[0]:
                sides.append("layout " + layout_devices.get((layout_name.lower(), ids[0]), ids[0]))
            if ids[1]:
                sides.append("schematic " + schematic_devices.get((schematic_name.lower(), ids[1]), ids[1]))
            out.append(" against ".join(sides) if len(sides) == 2 else sides[0] + " unpaired")
    return out


def read_report(path, cell):
    if not path.is_file():
        raise CheckError(f"no report {path}")
    text = path.read_text(errors="replace")
    if not text.startswith("#%lvsdb-klayout"):
        raise CheckError(f"{path} is not a KLayout LVS database")
    top = parse(text)
    xrefs = top.nodes("xref")
    if len(xrefs) != 1 or not xrefs[0].nodes("circuit"):
        raise CheckError(f"{path} holds no cross-reference")
    circuits = xrefs[0].nodes("circuit")
    if not any(c.items and isinstance(c.items[0], str) and c.items[0].lower() == cell.lower() for c in circuits):
        raise CheckError(f"{path} holds no cross-reference of {cell}")
    layout_devices = {k: v for s in top.nodes("layout") for k, v in device_table(s).items()}
    schematic_devices = {k: v for s in top.nodes("reference") for k, v in device_table(s).items()}

    findings = []
    for circuit in circuits:
        ends = (circuit.items + [None, None])[:2]
        layout_name, schematic_name = (w if isinstance(w, str) else None for w in ends)
        status = pair_status(circuit)
        counts = dict.fromkeys(("device", "net", "pin", "circuit"), 0)
        for inner in circuit.nodes("xref"):
            for pair in inner.items:
                if isinstance(pair, Node) and not pair_good(pair):
                    kind = KEYS.get(pair.key, pair.key)
                    counts[kind] = counts.get(kind, 0) + 1
        errors = error_messages(circuit)
        if status in ("match", "warning") and not any(counts.values()) and not errors:
            continue
        if layout_name is None:
            findings.append(f"{schematic_name}: no layout circuit")
            continue
        if schematic_name is None:
            findings.append(f"{layout_name}: no schematic circuit")
            continue
        head = layout_name if status in ("match", "warning") else f"{layout_name} {status}"
        unmatched = ", ".join(f"{n} {k}{'s' if n > 1 else ''}" for k, n in counts.items() if n)
        parts = [unmatched + " unmatched"] if unmatched else []
        devices = device_findings(circuit, layout_name, schematic_name, layout_devices, schematic_devices)
        if devices:
            more = len(devices) - SHOWN_DEVICES
            parts.append(", ".join(devices[:SHOWN_DEVICES]) + (f" and {more} more" if more > 0 else ""))
        parts += errors[:1]
        if len(errors) > 1:
            parts.append(f"{len(errors) - 1} more error{'s' if len(errors) > 2 else ''}")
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
