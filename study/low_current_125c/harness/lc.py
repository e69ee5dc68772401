#!/usr/bin/env python3
import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HARNESS = os.path.dirname(os.path.abspath(__file__))
STUDY = os.path.dirname(os.path.dirname(HARNESS))
sys.path.insert(0, STUDY)
from common.mirror_study import NotSettled, knee_at_load, load, ngspice_version, settle  # noqa: E402

KIT = "ihp-sg13g2"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
KIT_FILES = (f"{MODELS}/cornerMOSlv.lib", f"{MODELS}/cornerCAP.lib", "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi")
DRAWN_CELLS = os.path.join(STUDY, "topology_sg13g2", "cells.spice")
CORNERS = [("tt", "mos_tt", 27, 1.2), ("ss_cold", "mos_ss", -40, 1.08), ("ss_hot", "mos_ss", 125, 1.08),
           ("ff_cold", "mos_ff", -40, 1.32), ("ff_hot", "mos_ff", 125, 1.32)]
OPTIONS = ".options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15"
PORTS = ["in", "out", "ibias", "VDD", "VSS"]
LOOP_PORTS = PORTS + ["lf", "lb"]
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

POINTS = 13                    # 10 nA x 10^(k/6), k = 0..12
CTL_241 = 14.292102            # 10 nA x 10^(ctl/6) = 2.41 uA
STEPS = [("10n", "100n"), ("100n", "1u"), ("900n", "1u"), ("1u", "100n")]
T_STEP_MID = 1.005e-6
T_INITIAL = 0.9e-6
T_RAMP = 1e-6
T_START_WINDOW = 40e-6
START_INPUTS = ["10n", "1u"]
LOOP_INPUTS = ["10n", "100n", "1u", "2.41u"]
SAMPLES = 40
SEED = 1
MC_INPUT = 1e-7
KNEE_STEP = 0.005
MARGIN = 0.1
JOBS = 2


class HarnessError(SystemExit):
    pass


# ATTEMPT FOLDER

def subckts(text):
    """Every .subckt of a netlist: name -> (ports, body lines), continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if current:
                raise HarnessError(f"cells.spice: .subckt {words[1]} opens inside {current}")
            current = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            found[current] = (ports, [])
        elif key == ".ends":
            if not current:
                raise HarnessError("cells.spice: .ends without .subckt")
            current = None
        elif current:
            found[current][1].append(line)
        elif not key.startswith("."):
            raise HarnessError(f"cells.spice: element outside a subcircuit: {line}")
    if current:
        raise HarnessError(f"cells.spice: .subckt {current} is not closed")
    return found


def instances(cells, name, scale=1.0, seen=()):
    """Kit devices of a cell, flattened: (model, w, l, m) with m multiplied through the hierarchy."""
    if name in seen:
        raise HarnessError(f"cells.spice: {name} instantiates itself")
    out = []
    for line in cells[name][1]:
        words = line.split()
        if words[0].startswith("."):
            continue
        if words[0][0].upper() != "X":
            raise HarnessError(f"cells.spice: {name} holds a non-kit element: {line}")
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes[-1]
        m = scale * float(params.get("m", "1"))
        if model in cells:
            out += instances(cells, model, m, seen + (name,))
        elif model in KIT_DEVICES:
            try:
                w = value(params["w"])
                l = value(params["l"])
            except KeyError:
                raise HarnessError(f"cells.spice: {name}: no w= or l= on {words[0]}")
            out.append((model, w, l, m))
        else:
            raise HarnessError(f"cells.spice: {name}: {words[0]} uses {model}, neither a kit device nor a "
                               "subcircuit of the file")
    return out


def value(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    found = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text.strip())
    if not found:
        raise HarnessError(f"cells.spice: cannot read the size {text}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0) / 1e-6      # um


def read_attempt(folder):
    paths = [os.path.join(folder, f) for f in ("attempt.toml", "cells.spice")]
    for path in paths:
        if not os.path.isfile(path):
            raise HarnessError(f"no {os.path.basename(path)} in {os.path.abspath(folder)}")
    try:
        with open(paths[0], "rb") as f:
            attempt = tomllib.load(f)
    except tomllib.TOMLDecodeError as err:
        raise HarnessError(f"attempt.toml: {err}")
    with open(paths[1]) as f:
        text = f.read()
    cells = subckts(text)

    for key, kind in (("name", str), ("ibias_ua", (int, float))):
        if not isinstance(attempt.get(key), kind):
            raise HarnessError(f"attempt.toml: {key} is missing or of the wrong type")
    if not attempt["ibias_ua"] > 0:
        raise HarnessError("attempt.toml: ibias_ua must be positive")
    for cell in ("lc_nmirror", "lc_pmirror"):
        if cell not in cells:
            raise HarnessError(f"cells.spice: no subcircuit {cell}")
        if cells[cell][0] != PORTS:
            raise HarnessError(f"cells.spice: {cell} has ports {' '.join(cells[cell][0])}, not {' '.join(PORTS)}")
    loops = attempt.get("loop", [])
    for loop in loops:
        for key in ("polarity", "cell", "name"):
            if not isinstance(loop.get(key), str):
                raise HarnessError(f"attempt.toml: a [[loop]] has no {key}")
        if loop["polarity"] not in ("n", "p"):
            raise HarnessError(f"attempt.toml: loop {loop['name']}: polarity {loop['polarity']} is not n or p")
        if loop["cell"] not in cells:
            raise HarnessError(f"attempt.toml: loop {loop['name']}: no subcircuit {loop['cell']} in cells.spice")
        if cells[loop["cell"]][0] != LOOP_PORTS:
            raise HarnessError(f"cells.spice: {loop['cell']} has ports {' '.join(cells[loop['cell']][0])}, "
                               f"not {' '.join(LOOP_PORTS)}")
    for cell in cells:
        instances(cells, cell)
    return attempt, text, cells


def feed_cell():
    with open(DRAWN_CELLS) as f:
        drawn = f.read()
    body = re.search(r"^\.subckt unit_pmirror_c .*?^\.ends\b.*?$", drawn, re.S | re.M)
    if not body:
        raise HarnessError(f"no unit_pmirror_c in {DRAWN_CELLS}")
    return body.group(0).replace("unit_pmirror_c", "lc_feed")


# BENCHES

class Deck:
    def __init__(self, ibias):
        self.lines = []
        self.ibias = ibias

    def cell(self, inst, nodes, cell, loop="", supply="vdd"):
        """One cell with its own bias feed, a copy of the drawn PMOS mirror from an ideal reference."""
        self.lines += [f"Ib{inst} f{inst} 0 {self.ibias:g}u",
                       f"XF{inst} f{inst} b{inst} vdd 0 lc_feed",
                       f"X{inst} {nodes} b{inst} {supply} 0{loop} {cell}"]

    def bench(self, tag, pol, source, out="term", dut=None, loop="", supply=False):
        """DUT driven by the complementary cell and read at its pins, output into the next input or a source."""
        driver, other = ("lc_pmirror", "lc_nmirror") if pol == "n" else ("lc_nmirror", "lc_pmirror")
        dut = dut or other
        L = self.lines
        if pol == "n":
            L.append(f"{source[0]}{tag} d{tag} 0 {source[1]}")
            self.cell(f"{tag}D", f"d{tag} dout{tag}", driver)
            L.append(f"V{tag}I dout{tag} in{tag} 0")
        else:
            L.append(f"{source[0]}{tag} vdd d{tag} {source[1]}")
            self.cell(f"{tag}D", f"d{tag} dout{tag}", driver)
            L.append(f"V{tag}I in{tag} dout{tag} 0")
        if supply:
            L.append(f"V{tag}S vdd s{tag} 0")
        self.cell(f"{tag}U", f"in{tag} out{tag}", dut, loop, f"s{tag}" if supply else "vdd")
        if out == "term":
            if pol == "n":
                L.append(f"V{tag}O l{tag} out{tag} 0")
            else:
                L.append(f"V{tag}O out{tag} l{tag} 0")
            self.cell(f"{tag}L", f"l{tag} term", driver)
        elif pol == "n":
            L.append(f"V{tag}O {out} out{tag} 0")
        else:
            L.append(f"V{tag}O out{tag} {out} 0")


def head(title, lib, temp, vdd, seed=None):
    L = [f"* Low-current end at 125 C, {title}, {lib}, {temp} C, {vdd} V",
         "* written by study/low_current_125c/harness/lc.py",
         f".lib {{PDK_ROOT}}/{MODELS}/cornerMOSlv.lib {lib}{'' if seed is None else '_mismatch'}",
         f".lib {{PDK_ROOT}}/{MODELS}/cornerCAP.lib cap_typ"]
    # The kit draws every instance's mismatch while the deck is parsed, before any control line runs,
    # so the seed goes into the netlist.
    if seed is not None:
        L.append(f".option seed={seed}")
    return L + [OPTIONS, ".include cells.spice", ".include feed.spice"]


def control(temp):
    return [".control", "pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi", "set num_threads=1",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"option temp={temp}"]


def main_deck(name, lib, temp, vdd, ibias, steps=True):
    deck = Deck(ibias)
    L = head("DC, headroom and steps", lib, temp, vdd)
    deck.lines = [f"Vdd vdd 0 {vdd}", f"Vterm term 0 {vdd / 2:g}", "Vctl ctl 0 12", "Vsw vsw 0 0",
                  "Bswp vswp 0 V=v(vdd)-v(vsw)", ""]
    drive = ("B", "I=1e-8*pow(10,v(ctl)/6)")
    deck.lines.append("* DC")
    deck.bench("n", "n", drive, supply=True)
    deck.bench("p", "p", drive, supply=True)
    deck.lines.append("* HEADROOM AT 2.41 UA")
    deck.bench("hn", "n", ("I", "2.41u"), out="vsw")
    deck.bench("hp", "p", ("I", "2.41u"), out="vswp")
    for j, (a, b) in enumerate(STEPS if steps else []):
        deck.lines.append(f"* STEP {a} TO {b}")
        for pol in "np":
            deck.bench(f"s{j}{pol}", pol, ("I", f"PULSE({a} {b} 1u 10n 10n 1 2)"))

    dc = "i(vni) i(vno) i(vpi) i(vpo) v(inn) v(outn) v(inp) v(outp) i(vns) i(vps)"
    ctl = [*control(temp),
           "dc vctl 0 12 1", f"wrdata {name}_dc.txt {dc}",
           f"alter vctl dc={CTL_241}", "op", f"wrdata {name}_op.txt {dc}", "alter vctl dc=12",
           f"dc vsw 0 {vdd} {KNEE_STEP}", f"wrdata {name}_hr.txt i(vhno) i(vhpo)"]
    if steps:
        vectors = " ".join(f"i(vs{j}{pol}o)" for j in range(len(STEPS)) for pol in "np")
        ctl += ["tran 10n 31.005u 0 10n", f"wrdata {name}_tr.txt {vectors}"]
    return L + [""] + deck.lines + [""] + ctl + [".endc", ".end"]


def mc_deck(name, lib, temp, vdd, ibias, samples=SAMPLES, seed=SEED):
    deck = Deck(ibias)
    L = head("Monte Carlo at 100 nA", lib, temp, vdd, seed=seed)
    deck.lines = [f"Vdd vdd 0 {vdd}", f"Vterm term 0 {vdd / 2:g}", ""]
    for s in range(samples):
        for pol in "np":
            deck.bench(f"m{s}{pol}", pol, ("I", f"{MC_INPUT:g}"))
    vectors = " ".join(f"i(vm{s}{pol}i) i(vm{s}{pol}o)" for s in range(samples) for pol in "np")
    ctl = [*control(temp), "op", f"wrdata {name}_mc.txt {vectors}", ".endc", ".end"]
    return L + [""] + deck.lines + [""] + ctl


def start_deck(name, lib, temp, vdd, ibias):
    deck = Deck(ibias)
    L = head("start-up from zero", lib, temp, vdd)
    # The DC values are the corner's supply, so the op gives the operating point, while the transient
    # with uic starts every node at 0 and ramps the supply and the load's parking node.
    deck.lines = [f"Vdd vdd 0 dc {vdd} PWL(0 0 {T_RAMP:g} {vdd})",
                  f"Vterm term 0 dc {vdd / 2:g} PWL(0 0 {T_RAMP:g} {vdd / 2:g})", ""]
    for label in START_INPUTS:
        for pol in "np":
            deck.bench(f"u{label}{pol}", pol, ("I", label))
    vectors = " ".join(f"i(vu{label}{pol}o)" for label in START_INPUTS for pol in "np")
    ctl = [*control(temp), "op", f"wrdata {name}_startop.txt {vectors}",
           f"tran 10n {T_RAMP + T_START_WINDOW:g} 0 10n uic", f"wrdata {name}_start.txt {vectors}", ".endc", ".end"]
    return L + [""] + deck.lines + [""] + ctl


def loop_deck(name, lib, temp, vdd, ibias, loops):
    deck = Deck(ibias)
    L = head("loop gain", lib, temp, vdd)
    deck.lines = [f"Vdd vdd 0 {vdd}", f"Vterm term 0 {vdd / 2:g}", ""]
    vectors = []
    for k, loop in enumerate(loops):
        deck.lines.append(f"* LOOP {loop['name'].upper()}")
        for j, label in enumerate(LOOP_INPUTS):
            tag = f"g{k}x{j}"
            deck.bench(tag, loop["polarity"], ("I", label), dut=loop["cell"], loop=f" lf{tag} lb{tag}")
            # 1 GH closes the loop at DC only, 1 F carries the ac source onto lf
            deck.lines += [f"L{tag} lb{tag} lf{tag} 1e9", f"C{tag} lf{tag} ac{tag} 1", f"V{tag}A ac{tag} 0 dc 0 ac 1"]
            vectors.append(f"v(lb{tag}) v(lf{tag})")
    ctl = [*control(temp), "ac dec 20 1 1e10"]
    for k in range(len(loops)):
        for j in range(len(LOOP_INPUTS)):
            ctl.append(f"wrdata {name}_loop{k}_{j}.txt {vectors[k * len(LOOP_INPUTS) + j]}")
    return L + [""] + deck.lines + [""] + ctl + [".endc", ".end"]


# RUNS

# ngspice falls back to a transient operating point when gmin and source stepping fail, and that
# point has given unsettled currents on these cells (+74.7 % against -0.01 % settled), so it is
# refused like an error. Only a Monte Carlo deck may end that way: its corner prints 'no op'.
ERROR = re.compile(r"\berror\b|Transient op started", re.I)
FALLBACK = "Transient op started"


def check_log(deck, log, fallback_ok=False):
    """True where the log shows only the transient operating-point fallback and fallback_ok allows it."""
    with open(log) as f:
        bad = [line.strip() for line in f if ERROR.search(line)]
    if fallback_ok and bad and all(FALLBACK in line for line in bad):
        return True
    if bad:
        raise HarnessError(f"ngspice error in {log} ({deck}): {bad[0]}")
    return False


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise HarnessError(f"PDK_ROOT is not set: set it to the folder that holds {KIT}")
    for f in KIT_FILES:
        if not os.path.isfile(os.path.join(root, f)):
            raise HarnessError(f"no {KIT} under PDK_ROOT={root} (missing {f})")
    return root


def stage(run, cells):
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    shutil.copy(cells, os.path.join(run, "cells.spice"))
    with open(os.path.join(run, "feed.spice"), "w") as f:
        f.write("* unit_pmirror_c of study/topology_sg13g2/cells.spice, renamed by lc.py\n" + feed_cell() + "\n")


def write_deck(run, deck, lines, root):
    with open(os.path.join(run, deck), "w") as f:
        f.write("\n".join(lines).replace("{PDK_ROOT}", root) + "\n")


def run_decks(run, decks, jobs=JOBS):
    env = dict(os.environ, OMP_NUM_THREADS="1")

    def ngspice(deck):
        log = os.path.join(run, os.path.splitext(deck)[0] + ".log")
        with open(log, "w") as f:
            rc = subprocess.call(["ngspice", "-b", deck], cwd=run, env=env, stdout=f, stderr=subprocess.STDOUT)
        return deck, log, rc

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(ngspice, decks))
    unsettled = set()
    for deck, log, rc in results:
        if rc != 0:
            raise HarnessError(f"ngspice {os.path.join(run, deck)} returned {rc}, see {log}")
        if check_log(os.path.join(run, deck), log, fallback_ok=deck.startswith("mc_")):
            unsettled.add(deck)
    return unsettled


def vectors(path, deck):
    if not os.path.isfile(path):
        raise HarnessError(f"{deck} wrote no {os.path.basename(path)}, see its log")
    try:
        data, scale = load(path)
    except ValueError as err:
        raise HarnessError(f"{path}: {err}")
    for key, column in data.items():
        if not np.all(np.isfinite(column)):
            raise HarnessError(f"{path}: {key} is not a number somewhere")
    return data, scale


# MEASURES

def worst(x):
    """Signed value of largest magnitude, and its index."""
    k = int(np.argmax(np.abs(x)))
    return x[k], k


def errors(dc, pol):
    """Iout/Iin - 1 in % of the DC bench over its sweep."""
    return 100 * (dc[f"i(v{pol}o)"] / dc[f"i(v{pol}i)"] - 1)


def ratios(path, deck, pol, samples=SAMPLES):
    mc, _ = vectors(path, deck)
    try:
        return np.array([mc[f"i(vm{s}{pol}o)"][0] / mc[f"i(vm{s}{pol}i)"][0] for s in range(samples)])
    except KeyError as err:
        raise HarnessError(f"{path}: no vector {err}")


def step(t, i):
    """1 % settling in us, overshoot in % of the step, and band exits after the first entry."""
    ts, ini, fin, band = settle(t, i, T_STEP_MID, T_INITIAL, interpolate=True)
    after = t > T_STEP_MID
    sign = np.sign(fin - ini)
    over = max(0.0, np.max(sign * (i[after] - fin))) / abs(fin - ini) * 100
    inside = np.abs(i[after] - fin) <= band
    first = int(np.argmax(inside))
    exits = int(np.sum(inside[first:-1] & ~inside[first + 1:]))
    return ts * 1e6, over, exits


def arrival(t, i, target, t_from=T_RAMP, window=T_START_WINDOW):
    """Time from t_from until i stays within 1 % of target; NotSettled if that is not seen in the window."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or len(t) < 2:
        raise ValueError("the start-up record needs matching time and current samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i)) and np.isfinite(target)) or target == 0:
        raise ValueError("the start-up record or its target is not a finite, nonzero number")
    if t[-1] < t_from + window * (1 - 1e-9):
        raise ValueError(f"the start-up record ends at {t[-1]:.4g} s, before {t_from + window:.4g} s")
    keep = t <= t_from + window * (1 + 1e-9)
    t, i = t[keep], i[keep]
    dev = np.abs(i - target) - 0.01 * abs(target)
    out = np.where(dev > 0)[0]
    if not len(out):
        return 0.0
    k = out[-1]
    if k >= len(t) - 2:
        raise NotSettled(f"no start: {i[-1]:.4g} A at {t[-1]:.4g} s against {target:.4g} A")
    tc = t[k] + (t[k + 1] - t[k]) * dev[k] / (dev[k] - dev[k + 1])
    return max(0.0, tc - t_from)


def read_ac(path):
    """Frequency and the complex loop gain -v(lb)/v(lf) of a wrdata file of v(lb) v(lf)."""
    if not os.path.isfile(path):
        raise HarnessError(f"no loop-gain output {path}")
    with open(path) as f:
        header = f.readline().split()
        body = f.read()
    if not body.strip():
        raise HarnessError(f"{path}: no loop-gain samples")
    try:
        data = np.atleast_2d(np.loadtxt(body.splitlines()))
    except ValueError as err:
        raise HarnessError(f"{path}: {err}")
    if len(header) != 5 or data.shape[1] != 5 or data.shape[0] < 2:
        raise HarnessError(f"{path}: expected frequency and two complex vectors in 5 columns, got "
                           f"{len(header)} names and data of shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise HarnessError(f"{path}: not a number in the loop gain")
    f = data[:, 0]
    lb = data[:, 1] + 1j * data[:, 2]
    lf = data[:, 3] + 1j * data[:, 4]
    if np.any(np.diff(f) <= 0) or np.any(lf == 0):
        raise HarnessError(f"{path}: frequency does not rise or v(lf) is zero")
    return f, -lb / lf


def margin(f, T):
    """Unity-gain frequency and phase margin at the first fall of |T| through 1, T at the lowest frequency,
    and the number of later falls through 1; frequency and margin are None with no fall."""
    mag = np.log10(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))
    down = np.where((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    if not len(down):
        return None, None, T[0].real, 0
    k = down[0]
    x = mag[k] / (mag[k] - mag[k + 1])
    lf = np.log10(f[k]) + x * (np.log10(f[k + 1]) - np.log10(f[k]))
    return 10 ** lf, 180 + phase[k] + x * (phase[k + 1] - phase[k]), T[0].real, len(down) - 1


# COST

def cost(cells, cell):
    devices = instances(cells, cell)
    gate = sum(w * l * m for model, w, l, m in devices if model in MOS)
    count = sum(m for model, *_, m in devices if model in MOS)
    cap = sum(w * l * m for model, w, l, m in devices if model == "cap_cmim")
    return gate, count, cap


# REPORT

def row(label, values, fmt):
    cells = [v if isinstance(v, str) else format(v, fmt) for v in values]
    return f"{label:34} " + " ".join(f"{c:>16}" for c in cells)


def main(folder=".", only=None):
    folder = os.path.abspath(folder)
    corners = [c for c in CORNERS if only is None or c[0] in only]
    if only is not None and len(corners) != len(set(only)):
        raise HarnessError(f"unknown corner in {','.join(only)}; the corners are {' '.join(c[0] for c in CORNERS)}")
    attempt, text, cells = read_attempt(folder)
    ibias = float(attempt["ibias_ua"])
    loops = attempt.get("loop", [])
    root = pdk_root()
    version = ngspice_version()

    run = os.path.join(folder, "run")
    stage(run, os.path.join(folder, "cells.spice"))

    decks = []
    for name, lib, temp, vdd in corners:
        kinds = [("lc", main_deck(name, lib, temp, vdd, ibias)), ("mc", mc_deck(name, lib, temp, vdd, ibias)),
                 ("start", start_deck(name, lib, temp, vdd, ibias))]
        if loops:
            kinds.append(("loop", loop_deck(name, lib, temp, vdd, ibias, loops)))
        for kind, lines in kinds:
            deck = f"{kind}_{name}.sp"
            write_deck(run, deck, lines, root)
            decks.append(deck)
    # longest decks first
    unsettled = run_decks(run, sorted(decks, key=lambda d: ("lc_", "mc_", "loop_", "start_").index(d[:d.index("_") + 1])))

    R = {}
    for name, lib, temp, vdd in corners:
        R[name] = measure(run, name, vdd, ibias, loops, mc_unsettled=f"mc_{name}.sp" in unsettled)
    lines = report(attempt, R, cells, version, loops)
    # A run over some corners is a scouting run and never replaces results.txt.
    if only is None:
        out = os.path.join(folder, "results.txt")
    else:
        out = os.path.join(run, "partial.txt")
        lines[0] += f", corners {' '.join(R)} only"
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def measure(run, name, vdd, ibias, loops, mc_unsettled=False):
    r = {}
    path = lambda suffix: os.path.join(run, f"{name}_{suffix}.txt")     # noqa: E731
    deck = f"lc_{name}.sp"
    dc, ctl = vectors(path("dc"), deck)
    if len(ctl) != POINTS or ctl[-1] != 12:
        raise HarnessError(f"{deck}: the gain sweep ran {len(ctl)} points ending at {ctl[-1]}")
    op, _ = vectors(path("op"), deck)
    hr, vsw = vectors(path("hr"), deck)
    tr, t = vectors(path("tr"), deck)
    currents = 1e-8 * 10 ** (ctl / 6)

    for pol in "np":
        err = errors(dc, pol)
        w, k = worst(err)
        r[pol, "g1"] = err[-1]
        r[pol, "worst"] = w
        r[pol, "worst_at"] = currents[k] * 1e9
        own = dc[f"i(v{pol}s)"][-1] - (0 if pol == "n" else dc["i(vpi)"][-1] + dc["i(vpo)"][-1])
        r[pol, "bias"] = ibias + own * 1e6
        r[pol, "vin10"] = dc[f"v(in{pol})"][0]
        r[pol, "vin241"] = op[f"v(in{pol})"][0]
        # the load's voltage, from the DUT's own rail
        vload = op[f"v(out{pol})"][0] if pol == "n" else vdd - op[f"v(out{pol})"][0]
        try:
            r[pol, "knee"] = knee_at_load(vsw, hr[f"i(vh{pol}o)"], vload)
        except ValueError as err:
            raise HarnessError(f"{deck}, {pol}mos knee at 2.41 uA: {err}")
        for j in range(len(STEPS)):
            try:
                r[pol, "step", j] = step(t, tr[f"i(vs{j}{pol}o)"])
            except NotSettled:
                r[pol, "step", j] = None
            except ValueError as err:
                raise HarnessError(f"{deck}, {pol}mos step {STEPS[j][0]} -> {STEPS[j][1]}: {err}")
    r["m_np"] = r["p", "vin241"] - r["n", "knee"] - MARGIN
    r["m_pn"] = vdd - r["n", "vin241"] - r["p", "knee"] - MARGIN

    for pol in "np":
        if mc_unsettled:
            r[pol, "mc_mean"] = r[pol, "mc_sigma"] = "no op"
            continue
        ratio = ratios(path("mc"), f"mc_{name}.sp", pol)
        r[pol, "mc_mean"] = np.mean(ratio)
        r[pol, "mc_sigma"] = 100 * np.std(ratio, ddof=1) / np.mean(ratio)

    deck = f"start_{name}.sp"
    sop, _ = vectors(path("startop"), deck)
    st, ts = vectors(path("start"), deck)
    for label in START_INPUTS:
        for pol in "np":
            key = f"i(vu{label}{pol}o)"
            try:
                r[pol, "start", label] = arrival(ts, st[key], sop[key][0]) * 1e6
            except NotSettled:
                r[pol, "start", label] = None
            except ValueError as err:
                raise HarnessError(f"{deck}, {pol}mos start-up at {label}A: {err}")

    for k, loop in enumerate(loops):
        for j in range(len(LOOP_INPUTS)):
            f, T = read_ac(path(f"loop{k}_{j}"))
            r["loop", k, j] = margin(f, T)
    return r


def report(attempt, R, cells, version, loops):
    names = list(R)
    date = datetime.date.today().isoformat()
    ibias = float(attempt["ibias_ua"])
    pols = (("n", "N"), ("p", "P"))
    L = [f"# Low-current end at 125 C: {attempt['name']}, {date}, {version}, one thread per deck",
         "# written by study/low_current_125c/harness/lc.py from attempt.toml and cells.spice; decks run/*_CORNER.sp",
         "# models cornerMOSlv.lib mos_tt / mos_ss / mos_ff (Monte Carlo: the *_mismatch sections, "
         f".option seed={SEED}), cornerCAP.lib cap_typ",
         f"# ibias {ibias:g} uA into every cell, each from its own copy of unit_pmirror_c fed by an ideal reference",
         "# N = lc_nmirror driven by lc_pmirror, P = lc_pmirror driven by lc_nmirror; each output into the input of",
         "# the complementary cell, whose output is at VDD/2; currents read at the DUT pins.",
         "",
         row("corner", names, ""), ""]

    def table(title, entries):
        L.append(f"# {title}")
        for label, key, fmt in entries:
            for pol, P in pols:
                L.append(row(f"{label} {P}", [R[c][pol, key] for c in names], fmt))
        L.append("")

    table("DC: error Iout/Iin - 1 in %; range = signed worst over 13 currents 10 nA..1 uA, at the current in nA",
          [("error at 1 uA, %", "g1", "+.3f"), ("range error, %", "worst", "+.3f"), ("range error at, nA", "worst_at", ".1f")])
    table("BIAS: ibias and the cell's own draw from VDD beyond its signal, at 1 uA, uA", [("bias current, uA", "bias", ".3f")])

    L.append("# HEADROOM: input pin voltage to VSS with the real driver; knee at 2.41 uA from the DUT's own rail,")
    L.append("# lowest output voltage with Iout within 1 % of Iout at the load's voltage; margins judged at ss_cold")
    for label, key, fmt in (("input at 10 nA, V", "vin10", ".4f"), ("input at 2.41 uA, V", "vin241", ".4f"),
                            ("knee at 2.41 uA, V", "knee", ".4f")):
        for pol, P in pols:
            L.append(row(f"{label} {P}", [R[c][pol, key] for c in names], fmt))
    L.append(row("m_np = Vin_p - knee_n - 0.1, V", [R[c]["m_np"] for c in names], "+.3f"))
    L.append(row("m_pn = VDD - Vin_n - knee_p - 0.1, V", [R[c]["m_pn"] for c in names], "+.3f"))
    L.append("")

    L.append("# SETTLING: 1 % settling in us from the step's midpoint / overshoot in % of the step / band exits,")
    L.append("# step into the driver's input reference, final value 30 us after the step")
    for j, (a, b) in enumerate(STEPS):
        for pol, P in pols:
            L.append(row(f"{a}A -> {b}A {P}", [fmt_step(R[c][pol, "step", j]) for c in names], ""))
    L.append("")

    L.append(f"# START-UP: supply 0 -> VDD in {T_RAMP * 1e6:g} us from every node at 0, time in us from the ramp's end")
    L.append(f"# until the output stays within 1 % of its operating point; 'no start' if not within {T_START_WINDOW * 1e6:g} us")
    for label in START_INPUTS:
        for pol, P in pols:
            L.append(row(f"input {label}A {P}", ["no start" if R[c][pol, "start", label] is None
                                                 else f"{R[c][pol, 'start', label]:.2f}" for c in names], ""))
    L.append("")

    if loops:
        L.append("# LOOP GAIN T = -v(lb)/v(lf): unity-gain frequency in MHz / phase margin in deg at the first fall of")
        L.append("# |T| through 1, +k when |T| falls through 1 k more times above it; with no fall T0, the loop gain at 1 Hz")
        for k, loop in enumerate(loops):
            for j, label in enumerate(LOOP_INPUTS):
                L.append(row(f"{loop['name']} {loop['polarity'].upper()} {label}A",
                             [fmt_loop(R[c]["loop", k, j]) for c in names], ""))
        L.append("")
    else:
        L.append("# LOOP GAIN: the attempt declares no loop")
        L.append("")

    L.append(f"# MONTE CARLO: {SAMPLES} copies of each bench at 100 nA, mean and sigma/mean of Iout/Iin;")
    L.append("# 'no op' where ngspice reached the operating point only by its transient fallback")
    for pol, P in pols:
        L.append(row(f"mean {P}", [R[c][pol, "mc_mean"] for c in names], ".5f"))
    for pol, P in pols:
        L.append(row(f"sigma/mean, % {P}", [R[c][pol, "mc_sigma"] for c in names], ".3f"))
    L.append("")

    L.append("# COST: gate area = sum of w l m over MOS instances, MOS count = sum of m, MIM area, bias into ibias")
    for cell in ("lc_nmirror", "lc_pmirror"):
        gate, count, cap = cost(cells, cell)
        L.append(f"{cell:12} gate area {gate:8.2f} um2  MOS {count:5.0f}  MIM {cap:8.1f} um2  ibias {ibias:g} uA")
    return L


def fmt_step(s):
    return "not settled" if s is None else f"{s[0]:.2f}/{s[1]:.2f}/{s[2]:d}"


def fmt_loop(m):
    fu, pm, t0, more = m
    if fu is None:
        return f"T0 {t0:.3g}"
    return f"{fu / 1e6:.4g}/{pm:.1f}" + (f" +{more}" if more else "")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", help="comma-separated corners of a scouting run, written to run/partial.txt")
    args = parser.parse_args()
    main(only=args.corners.split(",") if args.corners else None)
