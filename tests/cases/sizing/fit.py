import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from sutmirrorlib.kitmismatch import KitMismatchError, read_geometry_sigma  # noqa: E402
from sutmirrorlib.sizing import Finger, SizingError, ekv_f, load_table, thermal_voltage  # noqa: E402

# KITS AND CORNERS

@dataclass(frozen=True)
class Kit:
    folder: str
    files: tuple
    supply: dict          # process -> vdd
    finger: dict = None   # polarity -> device line of the sensitivity deck


KITS = {
    "sky130": Kit("sky130A", ("sky130A/libs.tech/combined/sky130.lib.spice",),
                  {"tt": 1.8, "ss": 1.60, "ff": 1.95}),
    "sg13g2": Kit("ihp-sg13g2", ("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
                                 "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"),
                  {"tt": 1.2, "ss": 1.08, "ff": 1.32},
                  {"n": "X{name} d g s{name} 0 sg13_lv_nmos w={w:.6g}u l={l:.6g}u ng=1 m=1",
                   "p": "X{name} dp gp s{name} vdd sg13_lv_pmos w={w:.6g}u l={l:.6g}u ng=1 m=1"}),
}
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ss_hot": ("ss", 125),
           "ff_cold": ("ff", -40), "ff_hot": ("ff", 125)}
PROCESSES = ("tt", "ss", "ff")

LOW, HIGH = 1e-10, 2e-6          # fitted current window per finger, A
SAT_VDS = 0.15                   # output curves enter as gds/I from here up
OUTPUT_TARGETS = (1e-8, 1e-7, 1e-6)
CAP_POINTS = (1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6)    # per-finger drain current, A
CDD_AT = 1e-8
AC_FREQ = 1e6
GATE_STEP = 0.025
SEEDS = range(1, 41)
SENS_STEP = 1e-3                 # relative change of w and l in the sensitivity deck
SENS_POINTS = (1e-10, 1e-9, 1e-8, 1e-7, 1e-6)      # per-finger drain current, A
IJD_FLOOR = 1e-18
JOBS = 2


class FitError(RuntimeError):
    pass


STOPPED = []        # fits stopped at the step limit: their last 100 steps' relative gain


# DECKS

def split_decks(text):
    decks, lines = [], []
    for line in text.splitlines():
        lines.append(line)
        if line.strip().lower() == ".end":
            decks.append("\n".join(lines) + "\n")
            lines = []
    if len(decks) not in (2, 3):
        raise FitError(f"expected a fit deck, a mismatch deck and an optional sensitivity deck, "
                       f"found {len(decks)} decks")
    return decks + [None] * (3 - len(decks))


def sensitivity_lines(kit, sizes):
    devices, saves = [], []
    for name, (w, l) in sorted(sizes.items()):
        for tag, ww, ll in (("o", w, l), ("w", w * (1 + SENS_STEP), l), ("l", w, l * (1 + SENS_STEP))):
            label = f"{name}{tag}"
            if name[0] == "n":
                devices.append(f"Vs{label} s{label} 0 0")
            else:
                devices.append(f"Vs{label} vdd s{label} 0")
            devices.append(kit.finger[name[0]].format(name=label, w=ww, l=ll))
            saves.append(f"i(vs{label})")
    return "\n".join(devices), " ".join(saves)


def instances(deck):
    found = {}
    for m in re.finditer(r"^X(\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+w=([\d.]+)u?\s+l=([\d.]+)u?",
                         deck, re.M | re.I):
        found[m.group(1).lower()] = (float(m.group(2)), float(m.group(3)))
    return found


def fill(deck, values):
    for key, value in values.items():
        deck = deck.replace("{" + key + "}", value)
    left = re.findall(r"\{[A-Z_]+\}", deck)
    if left:
        raise FitError(f"deck placeholders left unfilled: {sorted(set(left))}")
    return deck


def gate_list(vdd):
    return [round(k * GATE_STEP, 4) for k in range(int(vdd / GATE_STEP + 1e-9) + 1)]


# NGSPICE

def ngspice_version():
    text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-\d+(?:\.\d+)*", text)
    if not found:
        raise FitError("ngspice --version did not print a version")
    return found.group(0)


def run_deck(folder):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                       text=True, timeout=3600)
    log = r.stdout + r.stderr
    (folder / "run.log").write_text(log)
    errors = [l for l in log.splitlines() if re.search(r"\berror\b", l, re.I)]
    if r.returncode != 0 or errors:
        raise FitError(f"ngspice failed in {folder.name} (rc {r.returncode}): {errors[:5]}")
    return folder


def run_all(folders):
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(run_deck, folders))


# wrdata output: one header line per block, then rows; complex vectors take two columns
def read_blocks(path):
    if not path.is_file():
        raise FitError(f"ngspice wrote no {path.parent.name}/{path.name}")
    blocks, names, rows = [], None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(f) for f in fields]
        except ValueError:
            if names is not None:
                blocks.append((names, rows))
            names, rows = fields, []
            continue
        if names is None or len(values) != len(names):
            raise FitError(f"garbled {path.parent.name}/{path.name} at line {number}")
        rows.append(values)
    if names is not None:
        blocks.append((names, rows))
    out = []
    for names, rows in blocks:
        data = np.array(rows, dtype=float)
        if data.size == 0 or not np.all(np.isfinite(data)):
            raise FitError(f"empty or non-finite block in {path.parent.name}/{path.name}")
        out.append((names, data))
    return out


def column(block, name, part=0):
    names, data = block
    hits = [k for k, n in enumerate(names) if n.lower() == name]
    if not hits:
        raise FitError(f"no column {name} in the ngspice output")
    return data[:, hits[part]]


# MODEL

def finger(kind, corner, vdd, w, l, x, cgg=((1e-9, 1.0), (1e-8, 1.0)), cdd=0.0, ijd=((0.05, 0.0), (1.0, 0.0))):
    return Finger(kind=kind, corner=corner, temp=CORNERS[corner][1], vdd=vdd, w=w, l=l,
                  i0=math.exp(x[0]), vt=x[1], n=x[2], sigma=x[3], lam=x[4], theta=x[5], dn=x[6],
                  cgg=cgg, cdd=cdd, ijd=ijd)


def levenberg_marquardt(residual, x0, lower, iterations=600, free=None):
    x = np.array(x0, dtype=float)
    free = np.arange(x.size) if free is None else np.asarray(free)
    r = residual(x)
    cost = r @ r
    history = [cost]
    mu = 1e-3
    for _ in range(iterations):
        steps = 1e-6 * np.maximum(1.0, np.abs(x[free]))
        jac = np.empty((r.size, free.size))
        for k, j in enumerate(free):
            shifted = x.copy()
            shifted[j] += steps[k]
            jac[:, k] = (residual(shifted) - r) / steps[k]
        a = jac.T @ jac
        g = jac.T @ r
        while True:
            step = np.zeros_like(x)
            step[free] = np.linalg.solve(a + mu * np.diag(np.diag(a) + 1e-12), -g)
            trial = np.maximum(x + step, lower)
            rt = residual(trial)
            ct = rt @ rt
            if np.isfinite(ct) and ct <= cost:
                break
            mu *= 4.0
            if mu > 1e12:
                return x, r          # no step lowers the cost: a minimum
        done = cost - ct <= 1e-10 * max(cost, 1e-30)
        x, r, cost = trial, rt, ct
        history.append(cost)
        mu = max(mu / 3.0, 1e-12)
        if done:
            return x, r
    # A slow crawl is stopped at the step limit; the entry's comment says so and gives its errors.
    if not np.isfinite(cost):
        raise FitError("the fit did not converge")
    STOPPED.append(history[-101] / cost - 1.0)
    return x, r


# Output conductance decides a mirror's copy error, and it hardly moves ln I, so the output curves
# enter the fit a second time as gds/I, with their own weight.
OUT_WEIGHT = 0.3
OUT_FLOOR = 0.02        # 1/V, so that a flat curve does not weigh without bound
H_VD = 2e-3
DN_STARTS = (0.0, 0.5, 1.5)


def fit_finger(kind, corner, vdd, w, l, vg, vs, vd, cur, out):
    ut = thermal_voltage(CORNERS[corner][1])
    sat = (vs == 0) & (np.abs(vd - vdd / 2) < 1e-6) & (cur > 0)
    slope = np.gradient(np.log(cur[sat]), vg[sat])
    n0 = float(np.clip(1.0 / (slope.max() * ut), 1.05, 3.0))
    mobility = 200e-6 if kind == "nmos" else 60e-6
    i00 = 2 * n0 * mobility * ut ** 2 * w / l
    vt0 = float(np.interp(math.log(i00), np.log(np.maximum(cur[sat], 1e-30)), vg[sat]))
    x0 = [math.log(i00), vt0, n0, 0.01, 0.05, 0.0, 0.0]
    lower = np.array([-80.0, -2.0, 1.0, -1.0, -1.0, 0.0, -5.0])
    logcur = np.log(cur)
    og, od, ogds = out

    def residual(x):
        dev = finger(kind, corner, vdd, w, l, x)
        model = dev.current(vg, vs, vd)
        with np.errstate(divide="ignore", invalid="ignore"):
            transfer = np.where(model > 0, np.log(np.abs(model)), -100.0) - logcur
            up = dev.current(og, 0.0, od + H_VD)
            down = dev.current(og, 0.0, od - H_VD)
            gds = np.where((up > 0) & (down > 0), (np.log(np.abs(up)) - np.log(np.abs(down))) / (2 * H_VD), 10.0)
        output = OUT_WEIGHT * (gds - ogds) / (np.abs(ogds) + OUT_FLOOR)
        return np.concatenate([transfer, output])

    # Transfer shape first with the output terms held, then everything. The SKY130 pfet's slope
    # factor climbs from about 1.7 to 2.2 across the window, which a start at dn = 0 does not reach.
    best = None
    for dn0 in DN_STARTS:
        start = list(x0)
        start[6] = dn0
        x, r = levenberg_marquardt(residual, start, lower, free=[0, 1, 2, 5, 6])
        if best is None or r @ r < best[1]:
            best = (x, r @ r)
    x, r = levenberg_marquardt(residual, best[0], lower)
    return x, r[:vg.size], r[vg.size:] / OUT_WEIGHT


def solve_gate(dev, target, vs, vd, vdd):
    lo, hi = -0.5, vdd + 0.5
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if float(dev.current(mid, vs, vd)) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


# FIT OF ONE PROCESS RUN

def fit_process(folder, kind_names, sizes, vdd, corners):
    dc = read_blocks(folder / "fit_dc.txt")
    ac = read_blocks(folder / "fit_ac.txt")
    op = read_blocks(folder / "fit_op.txt")
    gates = gate_list(vdd)
    if len(dc) != 6 * len(corners) or len(ac) != 2 * len(gates) * len(corners) or len(op) != len(gates) * len(corners):
        raise FitError(f"{folder.name}: expected {6 * len(corners)} dc blocks, found {len(dc)}; "
                       f"{2 * len(gates) * len(corners)} ac blocks, found {len(ac)}")
    results = []
    for c, corner in enumerate(corners):
        dc_blocks = dc[6 * c:6 * c + 6]
        ac_blocks = ac[2 * len(gates) * c:2 * len(gates) * (c + 1)]
        op_blocks = op[len(gates) * c:len(gates) * (c + 1)]
        for name in kind_names:
            kind = "nmos" if name[0] == "n" else "pmos"
            w, l = sizes[name]
            results.append(fit_one(corner, kind, name, w, l, vdd, dc_blocks, ac_blocks, op_blocks, gates))
    return results


def fit_one(corner, kind, name, w, l, vdd, dc_blocks, ac_blocks, op_blocks, gates):
    hot = CORNERS[corner][1] > 100
    vg, vs, vd, cur = [], [], [], []

    # transfer curves, vs = 0 then raised
    for k, block in enumerate(dc_blocks[:5]):
        g, s, d = column(block, "v(g)"), column(block, "v(s)"), column(block, "v(d)")
        i = column(block, f"i(vs{name})")
        keep = (i >= LOW) & (i <= HIGH)
        if k >= 3:
            # With the source above the bulk, its junction leaks into the source ammeter. Keep only
            # currents 100 times the bulk current at vg = 0, which bounds that leakage.
            keep &= i >= 100 * abs(column(block, f"i(vb{name})")[0])
        if hot and k < 3:
            keep |= (g == 0) & (i > 0)
        vg.append(g[keep]); vs.append(s[keep]); vd.append(d[keep]); cur.append(i[keep])

    # output curves at the gate voltages nearest 10 nA, 100 nA, 1 uA
    block = dc_blocks[5]
    g, s, d = column(block, "v(g)"), column(block, "v(s)"), column(block, "v(d)")
    i = column(block, f"i(vs{name})")
    half = np.abs(d - vdd / 2) == np.min(np.abs(d - vdd / 2))
    levels = np.unique(g[half])
    at_half = np.array([i[half][g[half] == v][0] for v in levels])
    rows = set()
    for target in OUTPUT_TARGETS:
        k = int(np.argmin(np.abs(np.log(np.maximum(at_half, 1e-30) / target))))
        if LOW <= at_half[k] <= HIGH:
            rows.add(levels[k])
    og, od, ogds = [], [], []
    for v in sorted(rows):
        keep = (g == v) & (i >= LOW) & (i <= HIGH) & (d >= 0.05 - 1e-9)
        vg.append(g[keep]); vs.append(s[keep]); vd.append(d[keep]); cur.append(i[keep])

        # gds/I where the mirrors' drains sit: saturated, below the supply
        line = (g == v) & (i > 0)
        order = np.argsort(d[line])
        dl, il = d[line][order], i[line][order]
        gds = np.gradient(np.log(il), dl)
        keep = (dl >= SAT_VDS) & (dl <= vdd - 0.05)
        og.append(np.full(int(keep.sum()), v)); od.append(dl[keep]); ogds.append(gds[keep])

    vg, vs, vd, cur = (np.concatenate(a) for a in (vg, vs, vd, cur))
    out = tuple(np.concatenate(a) if a else np.zeros(0) for a in (og, od, ogds))
    if vg.size < 20:
        raise FitError(f"{kind} w={w} l={l} at {corner}: only {vg.size} points in the window")
    STOPPED.clear()
    x, r, rg = fit_finger(kind, corner, vdd, w, l, vg, vs, vd, cur, out)
    stopped = list(STOPPED)
    inside = (cur >= LOW) & (cur <= HIGH)
    worst = float(np.max(np.abs(r[inside]))) * 100
    median = float(np.median(np.abs(r[inside]))) * 100
    worst_gds = float(np.max(np.abs(rg))) * 100 if rg.size else float("nan")

    dev = finger(kind, corner, vdd, w, l, x)

    # capacitances against the model's inversion coefficient
    gate_cap = np.array([column(b, f"i(vg{name})", 1)[0] for b in ac_blocks[0::2]]) / (2 * math.pi * AC_FREQ)
    drain_cap = np.array([column(b, f"i(vd{name})", 1)[0] for b in ac_blocks[1::2]]) / (2 * math.pi * AC_FREQ)
    drain_g = np.array([column(b, f"i(vd{name})", 0)[0] for b in ac_blocks[1::2]])
    op_cur = np.array([column(b, f"i(vs{name})")[0] for b in op_blocks])
    if np.any(gate_cap <= 0) or np.any(drain_cap <= 0):
        raise FitError(f"{kind} w={w} l={l} at {corner}: a capacitance came out non-positive")
    # against the finger's own current, which does not hang on the fitted form
    before = np.maximum.accumulate(np.concatenate([[0.0], op_cur[:-1]]))
    rising = op_cur > before
    log_cur = np.log10(op_cur[rising])
    clipped = [c for c in CAP_POINTS if not log_cur[0] <= math.log10(c) <= log_cur[-1]]
    cgg = tuple((c, float(np.interp(math.log10(c), log_cur, gate_cap[rising]))) for c in CAP_POINTS)
    cdd = float(np.interp(math.log10(CDD_AT), log_cur, drain_cap[rising]))

    # leakage and off current at vgs = 0, vds = vdd
    # The bulk current also carries gate-induced drain leakage (falling with the gate) and impact
    # ionisation (rising with the channel current), neither of which scales like a junction, so
    # the junction leakage at each drain voltage is the least bulk current over the gate sweep.
    leak = []
    for block in dc_blocks[:3]:
        leak.append((float(column(block, "v(d)")[0]), float(np.min(np.abs(column(block, f"i(vb{name})"))))))
    ijd_sim = min(a for _, a in leak)
    ijd = tuple((v, max(a, IJD_FLOOR)) for v, a in leak)
    full = dc_blocks[2]
    off_sim = float(column(full, f"i(vs{name})")[0])
    off_drain = float(column(full, f"i(vd{name})")[0])
    off_model = float(dev.current(0.0, 0.0, vdd))

    # gds/I at 1 uA, vds = vdd/2
    gds_sim = gds_model = None
    on = op_cur > 1e-9
    if op_cur.max() >= 1e-6 and np.all(np.diff(op_cur[on]) > 0):
        gds_sim = float(np.interp(math.log(1e-6), np.log(op_cur[on]), drain_g[on] / op_cur[on]))
        if float(dev.current(vdd + 0.5, 0.0, vdd / 2)) > 1e-6:
            v1 = solve_gate(dev, 1e-6, 0.0, vdd / 2, vdd)
            h = 1e-4
            gds = (dev.current(v1, 0.0, vdd / 2 + h) - dev.current(v1, 0.0, vdd / 2 - h)) / (2 * h)
            gds_model = float(gds / dev.current(v1, 0.0, vdd / 2))

    return dict(kind=kind, corner=corner, temp=CORNERS[corner][1], vdd=vdd, w=w, l=l,
                i0=math.exp(x[0]), vt=x[1], n=x[2], sigma=x[3], lam=x[4], theta=x[5], dn=x[6],
                cgg=cgg, cdd=cdd, ijd=ijd, ijd_sim=ijd_sim, points=int(vg.size), worst=worst,
                median=median, worst_gds=worst_gds, clipped=clipped, stopped=stopped,
                off_sim=off_sim, off_drain=off_drain, off_model=off_model,
                gds_sim=gds_sim, gds_model=gds_model)


# SENSITIVITY
# d ln I / d ln w and d ln l at fixed gate, drain and source voltages, against the gate voltage of
# the mismatch deck, for every size of the fit deck.

def sensitivity(folder, sizes):
    block = read_blocks(folder / "sens_dc.txt")
    if len(block) != 1:
        raise FitError(f"{folder.name}: expected one sensitivity block, found {len(block)}")
    block = block[0]
    gate = block[1][:, 0]
    out = {}
    step = math.log1p(SENS_STEP)
    for name, (w, l) in sorted(sizes.items()):
        drawn, wide, long = (np.abs(column(block, f"i(vs{name}{tag})")) for tag in "owl")
        with np.errstate(divide="ignore", invalid="ignore"):
            gains = (np.log(wide / drawn) / step, np.log(long / drawn) / step)
        kind = "nmos" if name[0] == "n" else "pmos"
        out[(kind, w, l)] = dict(gate=gate, current=drawn, width=gains[0], length=gains[1])
    return out


# Gains at the per-finger currents of the table, read at the gate voltage of each current. Below the
# least current of the sweep (a leaky finger at vgs = 0) and above its greatest (a long finger at
# vgs = vdd) the gain is held at the end of the sweep.
def gains_at_points(entry):
    current = entry["current"]
    start = int(np.argmin(current))
    rising = [start]
    for k in range(start + 1, len(current)):
        if current[k] > current[rising[-1]] and np.isfinite(entry["width"][k]) and np.isfinite(entry["length"][k]):
            rising.append(k)
    if len(rising) < 10 or current[rising[0]] <= 0:
        raise FitError("sensitivity sweep does not rise")
    log_i = np.log(current[rising])
    rows = []
    for target in SENS_POINTS:
        x = math.log(target)
        rows.append((target, float(np.interp(x, log_i, entry["width"][rising])),
                     float(np.interp(x, log_i, entry["length"][rising]))))
    held = [t for t in SENS_POINTS if not log_i[0] <= math.log(t) <= log_i[-1]]
    return rows, held


# MISMATCH
# The kit's own width and length draws (sigma_w, sigma_l) do not scale with 1/sqrt(WL), so their
# share, through the sensitivities above, is taken out before the Pelgrom regression.

def mismatch(folders, sizes, vdd, geometry=None, gains=None):
    diffs, means, gate = {}, {}, None
    for folder in folders:
        block = read_blocks(folder / "mm_dc.txt")
        if len(block) != 1:
            raise FitError(f"{folder.name}: expected one mismatch block, found {len(block)}")
        block = block[0]
        gate = block[1][:, 0]
        for name in sizes:
            if not name.endswith("a"):
                continue
            ia = column(block, f"i(vs{name})")
            ib = column(block, f"i(vs{name[:-1]}b)")
            key = name[:2]
            with np.errstate(divide="ignore", invalid="ignore"):
                diffs.setdefault(key, []).append((ia - ib) / (0.5 * (ia + ib)))
            means.setdefault(key, []).append(0.5 * (ia + ib))
    out = {}
    for kind in ("n", "p"):
        x, y, wt, per_size = [], [], [], []
        full = "nmos" if kind == "n" else "pmos"
        sigma_w, sigma_l = geometry[full] if geometry else (0.0, 0.0)
        for key in sorted(k for k in diffs if k[0] == kind):
            w, l = sizes[key + "1a"]
            d = np.array(diffs[key])
            mean = np.mean(means[key], axis=0)
            with np.errstate(divide="ignore", invalid="ignore"):
                gm_i = np.gradient(np.log(np.maximum(mean, 1e-30)), gate)
                # one device's sigma: a pair's difference carries two draws
                var = np.var(d, axis=0, ddof=1) / 2
            drawn = np.zeros_like(var)
            if sigma_w or sigma_l:
                entry = gains.get((full, w, l)) if gains else None
                if entry is None or not np.allclose(entry["gate"], gate):
                    raise FitError(f"no sensitivity on the mismatch deck's gate sweep for {full} {w}/{l}")
                drawn = (entry["width"] * sigma_w / w) ** 2 + (entry["length"] * sigma_l / l) ** 2
            use = (mean >= LOW) & (mean <= 1e-4) & np.isfinite(var) & np.isfinite(gm_i) & np.isfinite(drawn)
            weak = use & (gm_i >= 0.8 * gm_i[use].max())
            strong = use & (gm_i <= 1.5 * gm_i[use].min())
            for sel in (weak, strong):
                x.append((gm_i[sel] ** 2)); y.append((var[sel] - drawn[sel]) * w * l)
                # relative weights on the measured variance, so that the weak-inversion points do
                # not swamp the strong ones and a difference near 0 gets no undue weight
                wt.append(1.0 / (var[sel] * w * l))
            per_size.append(dict(w=w, l=l, pairs=d.shape[0],
                                 weak_avt=float(np.sqrt(np.mean(var[weak] / gm_i[weak] ** 2) * w * l)),
                                 weak_gm_i=float(np.mean(gm_i[weak])),
                                 strong_sigma=float(np.sqrt(np.mean(var[strong]))),
                                 strong_drawn=float(np.sqrt(np.mean(drawn[strong]))),
                                 strong_gm_i=float(np.mean(gm_i[strong]))))
        x, y, wt = np.concatenate(x), np.concatenate(y), np.concatenate(wt)
        a = np.stack([x, np.ones_like(x)], axis=1) * wt[:, None]
        (avt2, abeta2), *_ = np.linalg.lstsq(a, y * wt, rcond=None)
        out["nmos" if kind == "n" else "pmos"] = dict(avt2=float(avt2), abeta2=float(abeta2), sizes=per_size)
    return out


# TABLE

def fmt(v):
    return f"{v:.6g}"


# The run line and the device entries of a committed table, for --mismatch-only. The entries are
# kept as text, so that the table's device fits stay byte for byte those of their own run.
def kept_devices(path):
    if not path.is_file():
        sys.exit(f"fit.py: --mismatch-only needs the committed table {path}")
    text = path.read_text()
    run = re.search(r'^run = "([^"]*)"$', text, re.M)
    start = re.search(r"^# fit: ", text, re.M)
    if not run or not start:
        sys.exit(f"fit.py: {path.name} has no run line or no device entries")
    return run.group(1).split("; mismatch and sensitivity")[0], text[start.start():]


def write_table(path, kit, run, results, mism, dropped, gains=None, geometry=None, held=None, devices=None):
    lines = [f"# Written by tests/cases/sizing/fit.py: {run}.",
             "# Fit quality is the largest |ln(I_model / I_ngspice)| over the fitted points from",
             f"# {LOW:g} A to {HIGH:g} A, in %. Mismatch coefficients are for one device, so two",
             "# devices differ by sqrt(2) times the sigma they give."]
    lines += [f"# {note}" for note in dropped]
    lines += ["", f'kit = "{kit}"', f'run = "{run}"', ""]
    for kind in ("nmos", "pmos"):
        m = mism[kind]
        lines += [f"[mismatch.{kind}]",
                  f"avt_mv_um = {fmt(math.sqrt(max(m['avt2'], 0)) * 1e3)}",
                  f"abeta_pct_um = {fmt(math.sqrt(max(m['abeta2'], 0)) * 1e2)}"]
        if m["abeta2"] < 0:
            lines.append(f"# the regression gave A_beta^2 = {m['abeta2']:.3g} um^2, below zero, written as 0")
        if geometry and any(geometry[kind]):
            lines.append(f"# regressed after taking out the kit's width and length sigma of "
                         f"{geometry[kind][0] * 1e3:g} and {geometry[kind][1] * 1e3:g} nm")
        lines.append("")
    if gains:
        lines += ["# d ln I / d ln w and d ln l of one finger at fixed voltages against its drain current,",
                  f"# tt, vds = vdd/2, from a {SENS_STEP:g} change of w and l", ""]
    for (kind, w, l), rows in sorted((gains or {}).items()):
        if held and held[(kind, w, l)]:
            lines.append("# held at the end of the sweep at " + ", ".join(f"{t:g}" for t in held[(kind, w, l)]) + " A")
        lines += ["[[sensitivity]]", f'kind = "{kind}"', f"w = {w}", f"l = {l}",
                  "width = [" + ", ".join(f"[{fmt(i)}, {fmt(s)}]" for i, s, _ in rows) + "]",
                  "length = [" + ", ".join(f"[{fmt(i)}, {fmt(s)}]" for i, _, s in rows) + "]", ""]
    for r in results:
        note = (f"# fit: ln I {r['worst']:.2f} % worst, {r['median']:.2f} % median over {r['points']} points; "
                f"gds/I {r['worst_gds']:.1f} % worst")
        if r["ijd_sim"] < IJD_FLOOR:
            note += f"; ijd floored at {IJD_FLOOR:g} A where ngspice gave less (least {r['ijd_sim']:.3g} A)"
        if r["stopped"]:
            note += f"; stopped at the step limit, last 100 steps gained {100 * r['stopped'][-1]:.2g} %"
        if r["clipped"]:
            note += f"; cgg at {r['clipped']} A held at the end of the gate sweep"
        cgg = ", ".join(f"[{fmt(ic)}, {fmt(c)}]" for ic, c in r["cgg"])
        lines += [note, "[[device]]",
                  f'kind = "{r["kind"]}"', f'corner = "{r["corner"]}"',
                  f"temp = {r['temp']}", f"vdd = {r['vdd']}", f"w = {r['w']}", f"l = {r['l']}",
                  f"i0 = {fmt(r['i0'])}", f"vt = {fmt(r['vt'])}", f"n = {fmt(r['n'])}",
                  f"dn = {fmt(r['dn'])}", f"sigma = {fmt(r['sigma'])}", f"lam = {fmt(r['lam'])}",
                  f"theta = {fmt(r['theta'])}",
                  f"cgg = [{cgg}]", f"cdd = {fmt(r['cdd'])}",
                  "ijd = [" + ", ".join(f"[{fmt(v)}, {fmt(a)}]" for v, a in r["ijd"]) + "]", ""]
    text = "\n".join(lines)
    if devices is not None:
        text += "\n" + devices
    path.write_text(text)


# REPORT

def report(kit, results, mism, drawn):
    print(f"\nfit quality, worst |ln I error| in % over {LOW:g}..{HIGH:g} A")
    for kind in ("nmos", "pmos"):
        for corner in CORNERS:
            rs = [r for r in results if r["kind"] == kind and r["corner"] == corner]
            worst = max(rs, key=lambda r: r["worst"])
            print(f"  {kind} {corner:8s} {worst['worst']:7.2f} %  (w={worst['w']} l={worst['l']}),"
                  f" median {np.median([r['worst'] for r in rs]):.2f} %")
    print("\noff current at ff_hot, vgs = 0, vds = vdd (source current; drain current adds the junction)")
    for r in results:
        if r["corner"] == "ff_hot" and (r["kind"], r["w"], r["l"]) in drawn:
            err = (r["off_model"] / r["off_sim"] - 1) * 100
            print(f"  {r['kind']} {r['w']}/{r['l']}: model {r['off_model']:.3e} A, ngspice {r['off_sim']:.3e} A"
                  f" ({err:+.1f} %), drain {r['off_drain']:.3e} A")
    print("\ngds/I at 1 uA, vds = vdd/2, in 1/V (model, ngspice)")
    for r in results:
        if (r["kind"], r["w"], r["l"]) in drawn:
            if r["gds_sim"] is None or r["gds_model"] is None:
                print(f"  {r['kind']} {r['w']}/{r['l']} {r['corner']}: 1 uA not reached")
                continue
            print(f"  {r['kind']} {r['w']}/{r['l']} {r['corner']:8s} {r['gds_model']:.4f} {r['gds_sim']:.4f}"
                  f" ({(r['gds_model'] / r['gds_sim'] - 1) * 100:+.1f} %)")
    print("\ndrawn sizes")
    for r in results:
        if (r["kind"], r["w"], r["l"]) in drawn:
            print(f"  {r['kind']} {r['w']}/{r['l']} {r['corner']:8s} i0 {r['i0']:.4e} vt {r['vt']:.4f}"
                  f" n {r['n']:.4f} sigma {r['sigma']:.4g} lam {r['lam']:.4g} cdd {r['cdd']:.3e}"
                  f" ijd {r['ijd_sim']:.3e} worst {r['worst']:.2f} %")
    report_mismatch(mism)


def report_mismatch(mism):
    print("\nmismatch, one device")
    for kind, m in mism.items():
        print(f"  {kind}: A_VT {math.sqrt(max(m['avt2'], 0)) * 1e3:.3f} mV um, "
              f"A_beta^2 {m['abeta2'] * 1e4:.4g} %^2 um^2")
        for s in m["sizes"]:
            print(f"    {s['w']}/{s['l']} ({s['pairs']} pairs): weak inversion A_VT {s['weak_avt'] * 1e3:.3f} mV um"
                  f" at gm/I {s['weak_gm_i']:.1f}/V, strong sigma(I) {s['strong_sigma'] * 100:.3f} %"
                  f" (w and l alone {s['strong_drawn'] * 100:.3f} %) at gm/I {s['strong_gm_i']:.2f}/V")


DRAWN = {"sky130": {("nmos", 2.0, 8.0), ("nmos", 2.0, 1.0), ("pmos", 6.0, 3.0), ("pmos", 6.0, 0.75)},
         "sg13g2": {("nmos", 0.3, 15.0), ("nmos", 0.3, 0.9), ("pmos", 0.8, 2.0), ("pmos", 0.8, 0.5)}}

# MAIN

def main():
    parser = argparse.ArgumentParser(
        description="Fit the sizing model's device parameters to ngspice, then write params_KIT.toml.",
        epilog="usage: python tests/cases/sizing/fit.py --kit sky130   (PDK_ROOT must hold the kit)")
    parser.add_argument("--kit", required=True, choices=sorted(KITS))
    parser.add_argument("--keep", action="store_true", help="keep the scratch folder and print its path")
    parser.add_argument("--refit", help="fit again from the outputs of a kept scratch folder")
    parser.add_argument("--mismatch-only", action="store_true",
                        help="run and fit only the mismatch and sensitivity decks, keeping the device "
                             "entries of the committed table as they are")
    args = parser.parse_args()
    kit = KITS[args.kit]
    started = time.time()

    pdk = os.environ.get("PDK_ROOT", "")
    for f in kit.files:
        if not pdk or not os.path.isfile(os.path.join(pdk, f)):
            sys.exit(f"PDK_ROOT={pdk!r} does not hold {kit.folder} (missing {f})")
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on PATH")
    version = ngspice_version()
    date = subprocess.run(["date", "+%Y-%m-%d"], capture_output=True, text=True).stdout.strip()
    deck_name = f"fit_{args.kit}.sp"
    fit_deck, mm_deck, sens_deck = split_decks((HERE / deck_name).read_text())
    sizes = instances(fit_deck)
    mm_sizes = instances(mm_deck)
    try:
        geometry = {kind: tuple(getattr(read_geometry_sigma(args.kit, kind), k) for k in ("width", "length"))
                    for kind in ("nmos", "pmos")}
    except KitMismatchError as e:
        sys.exit(f"fit.py: {e}")
    if any(any(g) for g in geometry.values()) and sens_deck is None:
        sys.exit(f"fit.py: the kit draws width and length offsets, and {deck_name} has no sensitivity deck")

    out = HERE / f"params_{args.kit}.toml"
    kept = None
    if args.mismatch_only:
        kept = kept_devices(out)
    scratch = Path(args.refit) if args.refit else Path(tempfile.mkdtemp(prefix=f"sizing-fit-{args.kit}-"))
    if args.refit and not scratch.is_dir():
        sys.exit(f"fit.py: no scratch folder {scratch}")
    try:
        folders = {}
        for process in PROCESSES:
            vdd = kit.supply[process]
            temps = [CORNERS[c][1] for c in CORNERS if CORNERS[c][0] == process]
            folder = scratch / f"fit_{process}"
            folder.mkdir(exist_ok=bool(args.refit))
            (folder / "run.sp").write_text(fill(fit_deck, {
                "PDK_ROOT": pdk, "PROCESS": process, "VDD": f"{vdd:g}", "VHALF": f"{vdd / 2:g}",
                "VSTEP": f"{vdd / 40:g}", "TEMPS": " ".join(str(t) for t in temps),
                "VGLIST": " ".join(f"{v:g}" for v in gate_list(vdd))}))
            folders[process] = folder
        if args.mismatch_only:
            folders = {}
        mm_folders = []
        vdd = kit.supply["tt"]
        for seed in SEEDS:
            folder = scratch / f"mm_{seed:02d}"
            folder.mkdir(exist_ok=bool(args.refit))
            (folder / "run.sp").write_text(fill(mm_deck, {
                "PDK_ROOT": pdk, "SEED": str(seed), "VDD": f"{vdd:g}", "VHALF": f"{vdd / 2:g}"}))
            mm_folders.append(folder)
        sens_folder = None
        if sens_deck is not None:
            sens_folder = scratch / "sens"
            sens_folder.mkdir(exist_ok=bool(args.refit))
            devices, saves = sensitivity_lines(kit, sizes)
            (sens_folder / "run.sp").write_text(fill(sens_deck, {
                "PDK_ROOT": pdk, "VDD": f"{vdd:g}", "VHALF": f"{vdd / 2:g}", "STEP": f"{SENS_STEP:g}",
                "DEVICES": devices, "SAVES": saves}))

        if not args.refit:
            run_all(list(folders.values()) + mm_folders + ([sens_folder] if sens_folder else []))
        simulated = time.time()

        results = []
        for process, folder in folders.items():
            corners = [c for c in CORNERS if CORNERS[c][0] == process]
            results += fit_process(folder, sorted(sizes), sizes, kit.supply[process], corners)
        order = {c: k for k, c in enumerate(CORNERS)}
        results.sort(key=lambda r: (r["kind"], order[r["corner"]], r["w"], r["l"]))
        sens = sensitivity(sens_folder, sizes) if sens_folder else None
        mism = mismatch(mm_folders, mm_sizes, kit.supply["tt"], geometry, sens)
        gains, held = {}, {}
        for key, entry in (sens or {}).items():
            gains[key], held[key] = gains_at_points(entry)
    except FitError as e:
        sys.exit(f"fit.py: {e} (scratch kept at {scratch})")
    if not args.keep and not args.refit:
        shutil.rmtree(scratch)
    else:
        print(f"scratch: {scratch}")

    dropped = []
    if args.kit == "sky130":
        dropped.append("No L = 30 um entries: the SKY130 model bins end at L = 20.2 um.")
    run = f"fit run of {date}, {version}, tests/cases/sizing/fit.py on {deck_name}"
    if kept:
        run = f"{kept[0]}; mismatch and sensitivity from the run of {date}, {version}, fit.py --mismatch-only"
    write_table(out, args.kit, run, results, mism, dropped, gains, geometry, held, kept[1] if kept else None)
    try:
        load_table(out)
    except SizingError as e:
        sys.exit(f"fit.py: the written table does not load: {e}")
    if not kept:
        report(args.kit, results, mism, DRAWN[args.kit])
    else:
        report_mismatch(mism)
    print(f"\n{run}: ngspice {simulated - started:.0f} s, total {time.time() - started:.0f} s, wrote {out.name}")


if __name__ == "__main__":
    main()
