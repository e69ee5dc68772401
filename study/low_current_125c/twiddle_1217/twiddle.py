#!/usr/bin/env python3
import argparse
import datetime
import hashlib
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "harness"))
import lc  # noqa: E402
from lc import HarnessError  # noqa: E402

DEFAULT_CELLS = "../regulated_input/cells.spice"
INPUT_UNITS = 17
BRANCHES = 4
BRANCH_UNITS = 12
TARGET = 0.70711
SHARED = {"in", "out", "g", "xi", "xo", "VDD", "VSS", "vdd", "vss", "0"}
OUT_PORTS = [f"o{b}" for b in range(1, BRANCHES + 1)]
TWIDDLE_PORTS = ["in", *OUT_PORTS, "ibias", "VDD", "VSS"]
STEP_WINDOW = "31.005u"


# CELL FROM THE UNIT MIRROR

def group(line):
    """Signal group of an instance line of the unit mirror: MI, MCI, MO, MCO or None."""
    found = re.match(r"X(MCI|MCO|MI|MO)\d*$", line.split()[0], re.I)
    return found.group(1).upper() if found else None


def split_line(line):
    words = line.split()
    nodes = [w for w in words[1:] if "=" not in w]
    params = [w for w in words[1:] if "=" in w]
    return words[0], nodes[:-1], nodes[-1], params


def join_line(name, nodes, model, params):
    return " ".join([name, *nodes, model, *params])


def unit_parts(path, cell="lc_pmirror"):
    """Signal groups and the rest of the unit mirror in a cells file; HarnessError when it cannot be used."""
    if not os.path.isfile(path):
        raise HarnessError(f"no cells file {path}")
    with open(path) as f:
        text = f.read()
    cells = lc.subckts(text)
    if cell not in cells:
        raise HarnessError(f"{path}: no subcircuit {cell}")
    if cells[cell][0] != lc.PORTS:
        raise HarnessError(f"{path}: {cell} has ports {' '.join(cells[cell][0])}, not {' '.join(lc.PORTS)}")
    for name in cells:
        lc.instances(cells, name)
    parts = {"MI": [], "MCI": [], "MO": [], "MCO": [], "rest": []}
    for line in cells[cell][1]:
        if line.split()[0].startswith("."):
            continue
        parts[group(line) or "rest"].append(line)
    for key in ("MI", "MCI", "MO", "MCO"):
        if not parts[key]:
            raise HarnessError(f"{path}: {cell} has no X{key} instance")
    return text, cells, parts


def private_nodes(lines):
    found = set()
    for line in lines:
        found |= set(split_line(line)[1])
    return found - SHARED


def expand(lines, tag, rename):
    out = []
    for line in lines:
        name, nodes, model, params = split_line(line)
        out.append(join_line(f"{name}_{tag}", [rename.get(n, n) for n in nodes], model, params))
    return out


def one_finger(lines, key):
    """The first instance of a group, after checking that every instance of it has the same size."""
    sizes = {tuple(sorted(split_line(line)[3])) for line in lines}
    if len(sizes) != 1:
        raise HarnessError(f"the {key} instances differ in size, so no one finger stands for the unit")
    return lines[:1]


def resize(lines, size):
    """Signal fingers with their w and l replaced, size as (w, l) in um."""
    out = []
    for line in lines:
        name, nodes, model, params = split_line(line)
        params = [f"w={size[0]:g}u" if p.startswith("w=") else f"l={size[1]:g}u" if p.startswith("l=") else p
                  for p in params]
        out.append(join_line(name, nodes, model, params))
    return out


def twiddle_cell(parts, name="lc_twiddle", cap_scale=1.0, loop=False, unit="finger", tail_scale=1, size=None,
                 cascode=None):
    """17 input units and four branches of 12 output units around the unit mirror's own amplifier.

    With loop the amplifier's sense gate is cut from xi, as in the attempt's loop variants: xi becomes
    lb on the signal side and lf on the amplifier side.
    """
    sense = {"xi": "lf"} if loop else {}
    side = {"xi": "lb"} if loop else {}
    groups = {key: one_finger(parts[key], key) if unit == "finger" else parts[key] for key in ("MI", "MCI", "MO", "MCO")}
    if size:
        groups["MI"], groups["MO"] = resize(groups["MI"], size), resize(groups["MO"], size)
    if cascode:
        groups["MCI"], groups["MCO"] = resize(groups["MCI"], cascode), resize(groups["MCO"], cascode)
    inputs = groups["MI"] + groups["MCI"]
    outputs = groups["MO"] + groups["MCO"]
    inner_in = private_nodes(inputs)
    inner_out = private_nodes(outputs)

    L = [f".subckt {name} {' '.join(TWIDDLE_PORTS)}{' lf lb' if loop else ''}", "* input units"]
    for u in range(INPUT_UNITS):
        L += expand(inputs, f"u{u}", {**side, **{n: f"{n}_u{u}" for n in inner_in}})
    for b in range(1, BRANCHES + 1):
        L.append(f"* branch {b}")
        for u in range(BRANCH_UNITS):
            rename = {"out": f"o{b}", "xo": f"xo{b}", **{n: f"{n}_b{b}u{u}" for n in inner_out}}
            L += expand(outputs, f"b{b}u{u}", rename)
    L.append("* amplifier, bias and compensation")
    for line in parts["rest"]:
        item, nodes, model, params = split_line(line)
        nodes = [sense.get(n, n) for n in nodes]
        if model == "cap_cmim" and cap_scale != 1.0 and "in" in nodes and "g" in nodes:
            params = [scale_side(p, cap_scale) for p in params]
        if nodes[0] == "t" and tail_scale != 1:
            params = [f"m={int(p.split('=')[1]) * tail_scale}" if p.startswith("m=") else p for p in params]
        L.append(join_line(item, nodes, model, params))
    return L + [f".ends {name}"]


def scale_side(param, factor):
    """Scale a w= or l= of a square-law capacitor so that its area scales by factor."""
    key, text = param.split("=", 1)
    if key.lower() not in ("w", "l"):
        return param
    side = lc.value(text) * factor ** 0.5
    return f"{key}={side:.3f}u"


def count_units(lines):
    """Signal instances of a twiddle cell by group and by branch."""
    counts = {"MI": 0, "MCI": 0}
    for line in lines:
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        found = re.match(r"X(MCI|MCO|MI|MO)\d*_(u\d+|b(\d)u\d+)$", words[0])
        if not found:
            continue
        key = found.group(1) if found.group(3) is None else f"{found.group(1)}{found.group(3)}"
        counts[key] = counts.get(key, 0) + 1
    return counts


# BENCHES

def twiddle_bench(deck, tag, source, loop=""):
    """Twiddle driven by lc_nmirror from an ideal reference, every branch into its own lc_nmirror input."""
    L = deck.lines
    L.append(f"{source[0]}{tag} vdd d{tag} {source[1]}")
    deck.cell(f"{tag}D", f"d{tag} dout{tag}", "lc_nmirror")
    L.append(f"V{tag}I in{tag} dout{tag} 0")
    outs = " ".join(f"o{b}{tag}" for b in range(1, BRANCHES + 1))
    deck.cell(f"{tag}T", f"in{tag} {outs}", "lc_twiddle", loop)
    for b in range(1, BRANCHES + 1):
        L.append(f"V{tag}O{b} o{b}{tag} l{b}{tag} 0")
        deck.cell(f"{tag}L{b}", f"l{b}{tag} term", "lc_nmirror")


def probes(tag):
    return [f"i(v{tag}i)"] + [f"i(v{tag}o{b})" for b in range(1, BRANCHES + 1)]


def head(title, lib, temp, vdd, seed=None):
    L = [f"* 12:17 twiddle of the regulated input, {title}, {lib}, {temp} C, {vdd} V",
         "* written by study/low_current_125c/twiddle_1217/twiddle.py",
         f".lib {{PDK_ROOT}}/{lc.MODELS}/cornerMOSlv.lib {lib}{'' if seed is None else '_mismatch'}",
         f".lib {{PDK_ROOT}}/{lc.MODELS}/cornerCAP.lib cap_typ"]
    if seed is not None:
        L.append(f".option seed={seed}")
    return L + [lc.OPTIONS, ".include cells.spice", ".include feed.spice", ".include twiddle.spice"]


def dc_deck(name, lib, temp, vdd, ibias, steps=True):
    deck = lc.Deck(ibias)
    deck.lines = [f"Vdd vdd 0 {vdd}", f"Vterm term 0 {vdd / 2:g}", "Vctl ctl 0 12", ""]
    deck.lines.append("* DC")
    twiddle_bench(deck, "w", ("B", "I=1e-8*pow(10,v(ctl)/6)"))
    for j, (a, b) in enumerate(lc.STEPS if steps else []):
        deck.lines.append(f"* STEP {a} TO {b}")
        twiddle_bench(deck, f"s{j}", ("I", f"PULSE({a} {b} 1u 10n 10n 1 2)"))
    ctl = [*lc.control(temp), "dc vctl 0 12 1", f"wrdata {name}_dc.txt {' '.join(probes('w'))}"]
    if steps:
        vectors = " ".join(p for j in range(len(lc.STEPS)) for p in probes(f"s{j}"))
        ctl += [f"tran 10n {STEP_WINDOW} 0 10n", f"wrdata {name}_tr.txt {vectors}"]
    return head("DC and steps", lib, temp, vdd) + [""] + deck.lines + [""] + ctl + [".endc", ".end"]


def op_deck(name, lib, temp, vdd, ibias, current):
    deck = lc.Deck(ibias)
    deck.lines = [f"Vdd vdd 0 {vdd}", f"Vterm term 0 {vdd / 2:g}", ""]
    twiddle_bench(deck, "w", ("I", current))
    ctl = [*lc.control(temp), "op", f"wrdata {name}_op.txt {' '.join(probes('w'))}"]
    return head(f"operating point at {current}A", lib, temp, vdd) + [""] + deck.lines + [""] + ctl + [".endc", ".end"]


def mc_deck(name, lib, temp, vdd, ibias, samples=lc.SAMPLES, seed=lc.SEED):
    deck = lc.Deck(ibias)
    deck.lines = [f"Vdd vdd 0 {vdd}", f"Vterm term 0 {vdd / 2:g}", ""]
    for s in range(samples):
        twiddle_bench(deck, f"m{s}", ("I", f"{lc.MC_INPUT:g}"))
    vectors = " ".join(f"i(vm{s}i) i(vm{s}o1)" for s in range(samples))
    ctl = [*lc.control(temp), "op", f"wrdata {name}_mc.txt {vectors}", ".endc", ".end"]
    return head("Monte Carlo at 100 nA", lib, temp, vdd, seed=seed) + [""] + deck.lines + [""] + ctl


def loop_deck(name, lib, temp, vdd, ibias):
    deck = lc.Deck(ibias)
    deck.lines = [f"Vdd vdd 0 {vdd}", f"Vterm term 0 {vdd / 2:g}", ""]
    for j, label in enumerate(lc.LOOP_INPUTS):
        tag = f"g{j}"
        twiddle_bench(deck, tag, ("I", label), loop=f" lf{tag} lb{tag}")
        deck.lines += [f"L{tag} lb{tag} lf{tag} 1e9", f"C{tag} lf{tag} ac{tag} 1", f"V{tag}A ac{tag} 0 dc 0 ac 1"]
    deck.lines = [line.replace("lc_twiddle", "lc_twiddle_loop") if line.startswith("Xg") else line
                  for line in deck.lines]
    ctl = [*lc.control(temp), "ac dec 20 1 1e10"]
    for j in range(len(lc.LOOP_INPUTS)):
        ctl.append(f"wrdata {name}_loop{j}.txt v(lbg{j}) v(lfg{j})")
    return head("loop gain", lib, temp, vdd) + [""] + deck.lines + [""] + ctl + [".endc", ".end"]


# MEASURES

def weights(dc):
    """w(I)/0.70711 - 1 in %, one row per branch."""
    return np.array([100 * (dc[f"i(vwo{b})"] / dc["i(vwi)"] / TARGET - 1) for b in range(1, BRANCHES + 1)])


def worst_weight(err, currents):
    """Signed weight error of largest magnitude over branches and currents, its branch and current in nA."""
    k = int(np.argmax(np.abs(err)))
    b, p = divmod(k, err.shape[1])
    return err[b, p], b + 1, currents[p] * 1e9


def slowest(t, tr, j):
    """Slowest branch of step j: (settling us, overshoot %, band exits), or None if one never settles."""
    found = []
    for b in range(1, BRANCHES + 1):
        try:
            found.append(lc.step(t, tr[f"i(vs{j}o{b})"]))
        except lc.NotSettled:
            return None
    return max(found, key=lambda s: s[0])


def split_deck(name, s):
    return f"mcs_{name}_{s}.sp"


def split_output(run, name, s):
    return os.path.join(run, f"{name}_{s}_mc.txt")


def available(run, name):
    """Kinds of corner name whose output and clean log are in run, and whether the Monte Carlo op fell back
    to a transient."""
    files = {"dc": ("dc", "dc"), "steps": ("tr", "dc"), "mc": ("mc", "mc"), "loop": ("loop0", "loop")}
    found, fallback = set(), False
    for kind, (suffix, deck) in files.items():
        log = os.path.join(run, f"{deck}_{name}.log")
        if not os.path.isfile(os.path.join(run, f"{name}_{suffix}.txt")):
            continue
        if not os.path.isfile(log):
            raise HarnessError(f"{run}: {name}_{suffix}.txt has no log {os.path.basename(log)}")
        if lc.check_log(f"{deck}_{name}.sp", log, fallback_ok=kind == "mc"):
            fallback = True
            continue
        found.add(kind)
    # Monte Carlo split into one deck a sample, seeds 1 to 40
    split = [split_output(run, name, s) for s in range(lc.SAMPLES)]
    if "mc" not in found and all(os.path.isfile(f) for f in split):
        for s in range(lc.SAMPLES):
            deck = split_deck(name, s)
            log = os.path.join(run, deck[:-3] + ".log")
            if not os.path.isfile(log):
                raise HarnessError(f"{run}: no log {os.path.basename(log)}")
            fallback |= lc.check_log(deck, log, fallback_ok=True)
        if not fallback:
            found.add("mc")
    return found, fallback


def measure(run, name, kinds=("dc", "steps", "mc", "loop")):
    r = {}
    path = lambda suffix: os.path.join(run, f"{name}_{suffix}.txt")     # noqa: E731
    if "dc" in kinds:
        dc, ctl = lc.vectors(path("dc"), f"dc_{name}.sp")
        if len(ctl) != lc.POINTS or ctl[-1] != 12:
            raise HarnessError(f"dc_{name}.sp: the sweep ran {len(ctl)} points ending at {ctl[-1]}")
        err = weights(dc)
        currents = 1e-8 * 10 ** (ctl / 6)
        r["w10"] = err[:, 0]
        r["w1u"] = err[:, -1]
        r["worst"], r["worst_branch"], r["worst_at"] = worst_weight(err, currents)
    if "dc" in kinds and "steps" in kinds:
        tr, t = lc.vectors(path("tr"), f"dc_{name}.sp")
        for j in range(len(lc.STEPS)):
            try:
                r["step", j] = slowest(t, tr, j)
            except ValueError as error:
                raise HarnessError(f"dc_{name}.sp, step {lc.STEPS[j]}: {error}")
    if "mc" in kinds:
        if os.path.isfile(path("mc")):
            data, _ = lc.vectors(path("mc"), f"mc_{name}.sp")
            samples = [(data, s) for s in range(lc.SAMPLES)]
        else:
            samples = [(lc.vectors(split_output(run, name, s), split_deck(name, s))[0], 0) for s in range(lc.SAMPLES)]
        try:
            ratio = np.array([data[f"i(vm{s}o1)"][0] / data[f"i(vm{s}i)"][0] for data, s in samples])
        except KeyError as error:
            raise HarnessError(f"{path('mc')}: no vector {error}")
        r["mc_mean"] = np.mean(ratio)
        r["mc_sigma"] = 100 * np.std(ratio, ddof=1) / np.mean(ratio)
    if "loop" in kinds:
        for j in range(len(lc.LOOP_INPUTS)):
            f, T = lc.read_ac(path(f"loop{j}"))
            r["loop", j] = lc.margin(f, T)
    return r


# RUN

def cells_commit(path):
    folder = os.path.dirname(os.path.abspath(path))
    try:
        head = subprocess.run(["git", "-C", folder, "log", "-1", "--format=%h %cd", "--date=short", "--",
                               os.path.basename(path)], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        head = ""
    with open(path, "rb") as f:
        digest = hashlib.sha256(f.read()).hexdigest()[:12]
    return head or "not in git", digest


def build(run, cells_path, cap_scale, unit="finger", tail_scale=1, size=None, cascode=None, keep=False):
    _, _, parts = unit_parts(cells_path)
    if keep:
        os.makedirs(run, exist_ok=True)
        shutil.copy(cells_path, os.path.join(run, "cells.spice"))
        with open(os.path.join(run, "feed.spice"), "w") as f:
            f.write("* unit_pmirror_c of study/topology_sg13g2/cells.spice, renamed by lc.py\n" + lc.feed_cell() + "\n")
    else:
        lc.stage(run, cells_path)
    options = {"cap_scale": cap_scale, "unit": unit, "tail_scale": tail_scale, "size": size, "cascode": cascode}
    lines = (twiddle_cell(parts, **options) + [""] + twiddle_cell(parts, "lc_twiddle_loop", loop=True, **options))
    with open(os.path.join(run, "twiddle.spice"), "w") as f:
        f.write("* written by study/low_current_125c/twiddle_1217/twiddle.py from the lc_pmirror of "
                f"{os.path.abspath(cells_path)}\n" + "\n".join(lines) + "\n")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="?", default=DEFAULT_CELLS)
    parser.add_argument("--ibias", type=float, default=0.1, help="uA into every ibias pin")
    parser.add_argument("--cap-scale", type=float, default=1.0, help="area factor of the in-g compensation MIM")
    parser.add_argument("--size", help="W/L in um of the MI and MO fingers in place of the unit mirror's")
    parser.add_argument("--cascode", help="W/L in um of the MCI and MCO devices in place of the unit mirror's")
    parser.add_argument("--tail-scale", type=int, default=1, help="factor on the amplifier tail's m")
    parser.add_argument("--corners", help="comma-separated corners of a scouting run, written to RUN/partial.txt")
    parser.add_argument("--only", default="dc,steps,mcsplit,loop")
    parser.add_argument("--jobs", type=int, default=lc.JOBS, help="ngspice runs at once")
    parser.add_argument("--run", default=os.path.join(HERE, "run", "sg13g2"), help="scratch folder of the decks")
    parser.add_argument("--keep", action="store_true", help="add decks to RUN without clearing it")
    parser.add_argument("--collect", action="store_true",
                        help="run nothing, report what RUN holds into results.txt")
    parser.add_argument("--unit", choices=("finger", "mirror"), default="finger",
                        help="a unit is one MI finger with one MCI, or the unit mirror's whole input side")
    args = parser.parse_args()
    kinds = set(args.only.split(","))

    corners = [c for c in lc.CORNERS if args.corners is None or c[0] in args.corners.split(",")]
    root = lc.pdk_root()
    version = lc.ngspice_version()
    run = args.run
    size = tuple(float(x) for x in args.size.split("/")) if args.size else None
    cascode = tuple(float(x) for x in args.cascode.split("/")) if args.cascode else None
    if args.collect:
        with open(args.cells, "rb") as named, open(os.path.join(args.run, "cells.spice"), "rb") as used:
            if named.read() != used.read():
                raise HarnessError(f"{args.run} was run with other cells than {args.cells}")
        R = {}
        for name, *_ in corners:
            kinds, fallback = available(args.run, name)
            R[name] = measure(args.run, name, kinds)
            if fallback:
                R[name]["mc_mean"] = R[name]["mc_sigma"] = "no op"
        lines = report(R, args, version, {"dc", "steps", "mc", "loop"})
        with open(os.path.join(HERE, "results.txt"), "w") as f:
            f.write("\n".join(lines) + "\n")
        print("\n".join(lines))
        return
    build(run, args.cells, args.cap_scale, args.unit, args.tail_scale, size, cascode, args.keep)

    decks = []
    for name, lib, temp, vdd in corners:
        todo = [("dc", dc_deck(name, lib, temp, vdd, args.ibias, steps="steps" in kinds))] if "dc" in kinds else []
        if "mc" in kinds:
            todo.append(("mc", mc_deck(name, lib, temp, vdd, args.ibias)))
        if "loop" in kinds:
            todo.append(("loop", loop_deck(name, lib, temp, vdd, args.ibias)))
        for kind, lines in todo:
            deck = f"{kind}_{name}.sp"
            lc.write_deck(run, deck, lines, root)
            decks.append(deck)
        # one bench a deck converges where 40 in one deck stall in gmin stepping
        for sample in range(lc.SAMPLES if "mcsplit" in kinds else 0):
            lines = mc_deck(f"{name}_{sample}", lib, temp, vdd, args.ibias, 1, sample + 1)
            lc.write_deck(run, split_deck(name, sample), lines, root)
            decks.append(split_deck(name, sample))
    lc.run_decks(run, sorted(decks, key=lambda d: ("mc_", "mcs_", "dc_", "loop_").index(d[:d.index("_") + 1])), args.jobs)

    kinds = {"mc" if k == "mcsplit" else k for k in kinds}
    R = {name: measure(run, name, kinds) for name, *_ in corners}
    lines = report(R, args, version, kinds)
    full = args.corners is None and kinds == {"dc", "steps", "mc", "loop"}
    out = os.path.join(HERE, "results.txt") if full else os.path.join(run, "partial.txt")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def report(R, args, version, kinds):
    head, digest = cells_commit(args.cells)
    L = [f"# 12:17 twiddle of the regulated input on SG13G2, {datetime.date.today().isoformat()}, {version}, "
         "one thread per deck",
         "# written by study/low_current_125c/twiddle_1217/twiddle.py; decks run/sg13g2/*_CORNER.sp",
         f"# unit cell lc_pmirror of {args.cells} (last commit {head}, sha256 {digest})",
         f"# 17 input units, 4 branches of 12 units; ibias {args.ibias:g} uA into every cell from its own "
         "unit_pmirror_c copy; in-g MIM area x {:g}, amplifier tail x {:d}".format(args.cap_scale, args.tail_scale),
         "# driver lc_nmirror from an ideal reference, every branch into its own lc_nmirror input parked at VDD/2",
         ""]
    return L + report_tables(R, kinds)


def pick(R, c, key, fmt=None, index=None):
    """A figure of corner c for the report, or 'not run' where its deck was not run."""
    if key not in R[c]:
        return "not run"
    found = R[c][key] if index is None else R[c][key][index]
    return found if fmt is None else fmt(found)


def weight_table(R, names):
    row = lc.row
    L = []
    L.append("# WEIGHT: w(I)/0.70711 - 1 in %, branch at 10 nA and 1 uA; worst = signed worst over 13 currents "
             "10 nA..1 uA and 4 branches")
    for b in range(BRANCHES):
        L.append(row(f"weight at 10 nA, branch {b + 1}, %", [pick(R, c, "w10", index=b) for c in names], "+.3f"))
    for b in range(BRANCHES):
        L.append(row(f"weight at 1 uA, branch {b + 1}, %", [pick(R, c, "w1u", index=b) for c in names], "+.3f"))
    L.append(row("worst weight, %", [pick(R, c, "worst") for c in names], "+.3f"))
    L.append(row("worst at branch / nA", [pick(R, c, "worst_at", lambda at: f"{R[c]['worst_branch']}/{at:.1f}") for c in names], ""))
    L.append("")
    return L


def report_tables(R, kinds):
    names = list(R)
    row = lc.row
    L = [row("corner", names, ""), ""]
    if "dc" in kinds:
        L += weight_table(R, names)
    if "steps" in kinds:
        L.append("# SETTLING: 1 % settling in us from the step's midpoint / overshoot in % of the step / band exits,")
        L.append("# slowest of the four branches, final value 30 us after the step")
        for j, (a, b) in enumerate(lc.STEPS):
            L.append(row(f"{a}A -> {b}A", [pick(R, c, ("step", j), lc.fmt_step) for c in names], ""))
        L.append("")
    if "loop" in kinds:
        L.append("# LOOP GAIN T = -v(lb)/v(lf) of the input amplifier: unity-gain frequency in MHz / phase margin in deg")
        for j, label in enumerate(lc.LOOP_INPUTS):
            L.append(row(f"input amplifier {label}A", [pick(R, c, ("loop", j), lc.fmt_loop) for c in names], ""))
        L.append("")
    if "mc" in kinds:
        L.append(f"# MONTE CARLO: {lc.SAMPLES} benches at 100 nA, mismatch sections, ratio Iout(branch 1)/Iin; one deck "
                 f"with .option seed={lc.SEED}, or one deck a bench with seeds 1 to {lc.SAMPLES}")
        L.append(row("mean", [pick(R, c, "mc_mean") for c in names], ".5f"))
        L.append(row("sigma/mean, %", [pick(R, c, "mc_sigma") for c in names], ".3f"))
        L.append("")
    return L


if __name__ == "__main__":
    try:
        main()
    except HarnessError as error:
        sys.exit(f"error: {error}")
