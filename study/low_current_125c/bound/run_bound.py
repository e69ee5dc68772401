#!/usr/bin/env python3
import datetime
import glob
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, HERE)

from common.mirror_study import knee, ngspice_version  # noqa: E402
import write_decks as decks  # noqa: E402

RUN = os.path.join(HERE, "run")
WORK = os.path.join(RUN, "work")
RESULTS = os.path.join(HERE, "results.txt")
JOBS = 2
KIT_FILES = {"sg13g2": ("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
                        "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"),
             "sky130": ("sky130A/libs.tech/combined/sky130.lib.spice",)}
FIT = {"sg13g2": (0.6, 0.9), "sky130": (0.6, 1.0)}   # saturation line of the output sweep, V from the rail
MAX_SLOPE = 1.0          # 1/V, a steeper line over the fit window is triode, not saturation
MARGIN = 0.1             # V, kept from the low supply at every interface
BUDGET_1217 = 1.4        # %, ratio sigma of the 12:17 mirror
HOT, COLD = "ff_hot", "ss_cold"

# Diode and compliance shares (V) of each interface, named by the receiving diode's polarity, so
# "n" is a PMOS output into an NMOS diode. The compliance share is the knee of the library's drawn
# output of the driving polarity, the least of any output here that does not leak.
SPLITS = {"sg13g2": {"n": (0.79, 0.19), "p": (0.69, 0.29)},
          "sky130": {"n": (1.34, 0.16), "p": (1.26, 0.24)}}
TRADE = {"sg13g2": (0.15, 0.20, 0.26, 0.30, 0.35, 0.40, 0.50),
         "sky130": (0.20, 0.30, 0.40, 0.50, 0.60, 0.70)}

# Probe of the architecture, section 2.4: Ioff (nA), error at 10 nA ff_hot and tt into 0.6 V (%),
# diode at 2.41 uA ss_cold (V)
PROBE = {"n_w0p15_l0p13": (1.22, 64.0, 31.0, 0.652), "n_w0p15_l10": (3.75, 35.0, None, 1.191),
         "n_w0p15_l0p13_k8": (0.13, 4.3, None, 0.881), "n_w0p15_l0p13_k32": (0.033, 0.88, None, 1.158)}


class BadResults(ValueError):
    pass


# MEASURES

def output_knee(v, i, fit):
    """Knee of an output sweep from its rail, or None where the fit window is not saturated."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or len(v) < 3:
        raise ValueError("the sweep needs matching voltage and current vectors of three points or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("the sweep holds a value that is not finite")
    if np.any(np.diff(v) <= 0):
        raise ValueError("the sweep voltage does not increase")
    sel = (v >= fit[0]) & (v <= fit[1])
    if sel.sum() < 3:
        raise ValueError(f"the sweep has fewer than three points in the fit window {fit}")
    try:
        vk, slope = knee(v, i, fit, fit[0], below_fit_only=True)
    except ValueError:
        return None
    if slope > MAX_SLOPE or vk >= fit[0]:
        return None
    return float(vk)


def error_pct(i_out, i_in):
    if not i_in > 0:
        raise ValueError(f"input current {i_in} is not positive")
    return (i_out / i_in - 1) * 100


def sigma_pct(ratios):
    r = np.asarray(ratios, dtype=float)
    if len(r) < 2 or not np.all(np.isfinite(r)) or np.any(r <= 0):
        raise ValueError("the Monte Carlo ratios must be two or more positive finite values")
    return float(np.std(r, ddof=1) / np.mean(r) * 100)


# sigma of one unit is the pair's over sqrt(2); the 12:17 ratio has 12 and 17 such units
def sigma_1217(pair_sigma):
    return pair_sigma / np.sqrt(2) * np.sqrt(1 / 12 + 1 / 17)


def worst(values):
    """Signed value of largest magnitude; None entries are skipped."""
    vals = [v for v in values if v is not None]
    if not vals:
        raise ValueError("no value to pick from")
    return max(vals, key=abs)


def fits(value, share):
    return value is not None and value <= share


def split_fits(kit_name, diode_share, compliance_share):
    return diode_share + compliance_share <= budget(kit_name) + 1e-9


def best_fitting(rows, share):
    """Unit of least hot error (plain, into the complementary input) whose diode fits the share."""
    cands = [r for r in rows if fits(r["diode"], share)]
    if not cands:
        return None
    return min(cands, key=lambda r: abs(r["err_plain"]))


# RUN

def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SystemExit("PDK_ROOT is not set: set it to the folder that holds ihp-sg13g2 and sky130A")
    for files in KIT_FILES.values():
        for f in files:
            if not os.path.isfile(os.path.join(root, f)):
                raise SystemExit(f"no kit file under PDK_ROOT={root} (missing {f})")
    return root


def stage(root, wipe=True):
    if wipe:
        shutil.rmtree(RUN, ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)
    names = []
    for kit_name in decks.KITS:
        for path in sorted(glob.glob(os.path.join(HERE, kit_name, "*"))):
            with open(path) as f:
                text = f.read().replace("{PDK_ROOT}", root)
            os.makedirs(os.path.join(RUN, kit_name, "work"), exist_ok=True)
            with open(os.path.join(RUN, kit_name, os.path.basename(path)), "w") as f:
                f.write(text)
            if path.endswith(".sp"):
                names.append((kit_name, os.path.basename(path)))
    return names


# A fallback to the transient operating point has given wrong currents in these decks, so it is
# refused like an error.
BAD_LOG = re.compile(r"\berror\b|Transient op started|no convergence", re.I)


def check_log(text, deck):
    bad = [line for line in text.splitlines() if BAD_LOG.search(line)]
    if bad:
        raise SystemExit(f"ngspice {deck}: {bad[0].strip()}")


def simulate(names):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # the long corner decks first, so the two jobs end together
    names = sorted(names, key=lambda n: (n[1].startswith("mc_"), n[0] != "sky130", "sweep" not in n[1], n[1]))

    def one(name):
        kit_name, deck = name
        folder = os.path.join(RUN, kit_name)
        log = os.path.join(folder, "work", deck.replace(".sp", ".log"))
        with open(log, "w") as f:
            rc = subprocess.call(["ngspice", "-b", deck], cwd=folder, env=env, stdout=f, stderr=subprocess.STDOUT)
        with open(log) as f:
            text = f.read()
        if rc != 0:
            raise SystemExit(f"ngspice {deck} failed, see {log}")
        check_log(text, deck)
        return deck

    pool = ThreadPoolExecutor(JOBS)
    futures = [pool.submit(one, name) for name in names]
    try:
        for future in as_completed(futures):
            print(f"ran {future.result()}", flush=True)
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()


def load(kit_name, prefix):
    paths = sorted(glob.glob(os.path.join(RUN, kit_name, "work", f"{prefix}_*.txt")))
    if not paths:
        raise SystemExit(f"no output {prefix}_*.txt in run/{kit_name}/work")
    data, scale = {}, None
    for path in paths:
        with open(path) as f:
            header = f.readline().lower().split()
            values = np.atleast_2d(np.loadtxt(f))
        if values.shape[1] != len(header):
            raise SystemExit(f"{path}: {len(header)} names for {values.shape[1]} columns")
        scale = values[:, 0]
        data.update({name: values[:, j] for j, name in enumerate(header)})
    return data, scale


# FIGURES

def unit_label(u):
    if u["kind"] == "drawn":
        return "drawn " + "+".join(f"{num(w)}/{num(l)}x{m}" for w, l, m in u["segments"])
    text = f"{num(u['w'])}/{num(u['l'])}"
    return text + (f" x{u['k']}s" if u["k"] > 1 else "")


def num(x):
    return f"{x:g}"


def figures(kit_name):
    kit = decks.KITS[kit_name]
    us = decks.units(kit_name)
    rows = {u["id"]: {"kit": kit_name, "pol": u["pol"], "id": u["id"], "kind": u["kind"], "label": unit_label(u),
                      "area": sum(w * l * m for w, l, m in u["segments"]), "err_corner": {}}
            for u in us}
    for corner, (_, temp, vdd) in kit["corners"].items():
        op, _ = load(kit_name, f"{kit_name}_{corner}_op")
        for u in us:
            r, uid = rows[u["id"]], u["id"]
            i = [op[f"i(v{j}_{uid})"][0] for j in range(1, 5)]
            plain = error_pct(i[0], decks.I_LOW)
            r["err_corner"][corner] = plain
            if corner in (HOT, "tt"):
                vin = op[f"v(a1_{uid})"][0]
                r[corner] = {"plain": plain, "equal": error_pct(i[1], decks.I_LOW),
                             "offset": error_pct(i[2], decks.I_LOW), "probe": error_pct(i[3], decks.I_LOW),
                             "vin": vin if u["pol"] == "n" else vdd - vin,
                             "vload": op[f"v(c_{uid})"][0],
                             "ioff": op[f"i(vx_{uid})"][0] * 1e9 if corner == HOT else None}
    _, _, vdd = kit["corners"][COLD]
    dc, vs = load(kit_name, f"{kit_name}_{COLD}_dc")
    cascode, v_cascode = load(kit_name, f"{kit_name}_{COLD}_cascode")
    if abs(vs[0]) > 1e-9 or abs(vs[-1] - vdd) > 1e-6:
        raise SystemExit(f"{kit_name}: the output sweep runs from {vs[0]} to {vs[-1]} V, not 0 to {vdd} V")
    if abs(v_cascode[-1]) > 1e-9 or abs(v_cascode[0] - vdd) > 1e-6:
        raise SystemExit(f"{kit_name}: the cascode sweep runs from {v_cascode[0]} to {v_cascode[-1]} V, "
                         f"not {vdd} to 0 V")
    for u in us:
        r, uid = rows[u["id"]], u["id"]
        vf = dc[f"v(f_{uid})"][0]
        r["diode"] = vf if u["pol"] == "n" else vdd - vf
        r["knee"] = output_knee(vs, dc[f"i(vk_{uid})"], FIT[kit_name])
        # the cascode sweep runs down from the far rail, so its first point is the output at VDD from the rail
        r["knee_eq"] = output_knee(v_cascode[::-1], cascode[f"i(vq_{uid})"][::-1], FIT[kit_name])
        gate = cascode[f"v(qg_{uid})"][0]
        r["eq_clamped"] = bool(gate >= vdd - 0.01 or gate <= 0.01)
        r["eq_offset"] = (cascode[f"v(qm_{uid})"][0] - cascode[f"v(q_{uid})"][0]) * 1e3
        r["err_plain"] = r[HOT]["plain"]
        r["err_worst"] = worst(list(r["err_corner"].values()))
    for corner in kit["mismatch"]:
        ratios = {}
        for name, c, part in decks.deck_names(kit_name)[2]:
            if c != corner:
                continue
            mc, _ = load(kit_name, name)
            for u in part:
                cur = [mc[f"i(v.xs{s}_{u['id']}.vm)"][0] for s in range(decks.SAMPLES)]
                ratios[u["id"]] = np.array(cur) / decks.I_MC
        for uid, r in ratios.items():
            rows[uid].setdefault("sigma", {})[corner] = sigma_pct(r)
    return list(rows.values())


def fit_flags(kit_name, row):
    diode_share, _ = SPLITS[kit_name][row["pol"]]
    _, compliance_share = SPLITS[kit_name]["p" if row["pol"] == "n" else "n"]
    return fits(row["diode"], diode_share), fits(row["knee"], compliance_share)


def budget(kit_name):
    _, _, vdd = decks.KITS[kit_name]["corners"][COLD]
    return round(vdd - MARGIN, 6)


# RESULTS FILE

def show(x, fmt):
    return "-" if x is None else format(x, fmt)


def sigma_cells(row, corners):
    out = []
    for c in corners:
        s = row.get("sigma", {}).get(c)
        out += [show(s, ".3f"), show(None if s is None else sigma_1217(s), ".3f")]
    return out


UNIT_COLUMNS = ("kit pol unit diode_V knee_V knee_eq_V Ioff_nA Vload_V err_plain err_equal err_10mV err_probe "
                "err_tt err_worst sig_tt s1217_tt sig_ss s1217_ss diode_fit knee_fit")


def unit_table(all_rows):
    lines = ["# UNITS: diode_V = diode at 2.41 uA ss_cold and knee_V = plain output knee there, both from the",
             "# rail; knee_eq_V = knee of the output whose drain a cascode holds on the input's, with an ideal",
             "# amplifier clamped to the rails (c: clamped at the top of the sweep, the drains are not equal there);",
             "# Ioff_nA at VGS = 0, VDS = 0.3 V ff_hot; errors at 10 nA in %, 1:1 plain diode mirror at ff_hot:",
             "# err_plain into the library's complementary input (its voltage Vload_V), err_equal with the output",
             "# drain on the input's, err_10mV with it 10 mV further from the rail, err_probe into 0.6 V from",
             "# the rail; err_tt into the complementary input at tt, err_worst the signed largest over the",
             "# corners run (five on SG13G2; tt, ss_cold and ff_hot on SKY130). sig_* = Monte Carlo sigma/mean",
             "# of the 1:1 ratio at 100 nA, 40 pairs, tt and ss_cold, and s1217_* the 12:17 ratio sigma scaled",
             "# from it (budget 1.4 %). diode_fit and knee_fit against the split of each unit's interfaces.",
             "# A knee of - means no saturation below the fit window.",
             UNIT_COLUMNS]
    for row in all_rows:
        diode_fit, knee_fit = fit_flags(row["kit"], row)
        hot, tt = row[HOT], row["tt"]
        cells = [row["kit"], row["pol"], row["label"].replace(" ", "_"), show(row["diode"], ".4f"),
                 show(row["knee"], ".3f"), show(row["knee_eq"], ".3f") + ("c" if row["eq_clamped"] else ""),
                 show(hot["ioff"], ".4f"), show(hot["vload"], ".4f"), show(hot["plain"], "+.3f"),
                 show(hot["equal"], "+.3f"), show(hot["offset"], "+.3f"), show(hot["probe"], "+.3f"),
                 show(tt["plain"], "+.3f"), show(row["err_worst"], "+.3f"), *sigma_cells(row, ("tt", "ss_cold")),
                 "yes" if diode_fit else "no", "yes" if knee_fit else "no"]
        lines.append(" ".join(cells))
    return lines


def read_units(text):
    """Rows of the unit table of a results file, as dicts; anything garbled raises BadResults."""
    lines = text.splitlines()
    if UNIT_COLUMNS not in lines:
        raise BadResults("the results hold no unit table")
    names = UNIT_COLUMNS.split()
    rows = []
    for line in lines[lines.index(UNIT_COLUMNS) + 1:]:
        if not line.strip():
            break
        cells = line.split()
        if len(cells) != len(names):
            raise BadResults(f"unit row with {len(cells)} fields, expected {len(names)}: {line!r}")
        row = dict(zip(names, cells))
        if row["knee_eq_V"].endswith("c"):
            row["knee_eq_V"] = row["knee_eq_V"][:-1]
        for key in names[3:-2]:
            if row[key] == "-":
                row[key] = None
                continue
            try:
                row[key] = float(row[key])
            except ValueError:
                raise BadResults(f"{key} is not a number in {line!r}") from None
        for key in names[-2:]:
            if row[key] not in ("yes", "no"):
                raise BadResults(f"{key} is neither yes nor no in {line!r}")
        rows.append(row)
    if not rows:
        raise BadResults("the unit table is empty")
    return rows


def probe_table(rows):
    lines = ["# PROBE POINTS OF THE ARCHITECTURE, SECTION 2.4: sg13_lv_nmos, output drain at 0.6 V. Each figure of",
             "# this run, then the architecture's. err_cmp is the same mirror into the complementary input.",
             "unit Ioff_nA arch err_ff_hot arch err_tt arch diode_V arch err_cmp Vload_V"]
    by_id = {r["id"]: r for r in rows if r["kit"] == "sg13g2"}
    for uid, (ioff, err, err_tt, diode) in PROBE.items():
        r = by_id[uid]
        lines.append(" ".join([r["label"].replace(" ", "_"), show(r[HOT]["ioff"], ".3f"), show(ioff, "g"),
                               show(r[HOT]["probe"], "+.2f"), show(err, "+g"), show(r["tt"]["probe"], "+.2f"),
                               show(err_tt, "+g"), show(r["diode"], ".3f"), show(diode, "g"),
                               show(r[HOT]["plain"], "+.2f"), show(r[HOT]["vload"], ".3f")]))
    return lines


def least(rows, key):
    found = [r for r in rows if r[key] is not None]
    return min(found, key=lambda r: r[key]) if found else None


def check_split(rows):
    """Every compliance share must cover the measured knee of the drawn output it is taken from."""
    for kit_name, shares in SPLITS.items():
        for pol, (diode, compliance) in shares.items():
            if not split_fits(kit_name, diode, compliance):
                raise SystemExit(f"{kit_name} {pol}: shares {diode} + {compliance} V exceed {budget(kit_name)} V")
            driver = "p" if pol == "n" else "n"
            drawn = [r for r in rows if r["kit"] == kit_name and r["pol"] == driver and r["kind"] == "drawn"]
            if len(drawn) != 1 or drawn[0]["knee"] is None or drawn[0]["knee"] > compliance + 1e-9:
                raise SystemExit(f"{kit_name} {pol}: the compliance share {compliance} V does not cover the drawn "
                                 f"{driver}MOS output's knee")


def split_tables(rows):
    check_split(rows)
    lines = ["# SPLIT: the low supply less 0.1 V per interface (V), shared by the receiving diode at 2.41 uA ss_cold",
             "# and the driving output's compliance. drawn_knee = knee of the library's drawn output of the driving",
             "# polarity, which sets the compliance share. plain = least plain knee among the driving units that",
             "# leak under 1 nA at ff_hot; eq = least knee of an equal-drain cascode output among the driving units",
             "# whose own diode fits their share. Each is followed by the unit and the diode share it would leave.",
             "kit interface budget diode_share compliance_share drawn_knee plain unit left eq unit left"]
    for kit_name in SPLITS:
        kit_rows = [r for r in rows if r["kit"] == kit_name and r["kind"] != "drawn"]
        for pol in ("n", "p"):
            driver = "p" if pol == "n" else "n"
            d_share, c_share = SPLITS[kit_name][pol]
            drawn = [r for r in rows if r["kit"] == kit_name and r["pol"] == driver and r["kind"] == "drawn"][0]
            units = [r for r in kit_rows if r["pol"] == driver]
            plain = least([r for r in units if r[HOT]["ioff"] < 1.0], "knee")
            eq = least([r for r in units if fits(r["diode"], SPLITS[kit_name][driver][0])], "knee_eq")
            cells = [kit_name, f"{driver.upper()}MOS_out_into_{pol.upper()}MOS_diode", show(budget(kit_name), ".2f"),
                     show(d_share, ".2f"), show(c_share, ".2f"), show(drawn["knee"], ".3f")]
            for best, key in ((plain, "knee"), (eq, "knee_eq")):
                if best is None:
                    cells += ["-", "-", "-"]
                else:
                    cells += [show(best[key], ".3f"), best["label"].replace(" ", "_"),
                              show(budget(kit_name) - best[key], ".3f")]
            lines.append(" ".join(cells))
    lines += ["", "# TRADE: for each compliance share, the receiving unit of least hot error (plain, into the",
              "# complementary input) whose diode fits the rest of the budget, first of all units, then of those",
              "# whose 12:17 sigma meets 1.4 % at every Monte Carlo corner run; each with its error, its error with",
              "# the drains 10 mV apart, its worst 12:17 sigma and its diode.",
              "kit interface compliance diode_share unit err_plain err_10mV s1217 diode_V "
              "unit_sigma_ok err_plain err_10mV s1217 diode_V"]
    for kit_name in SPLITS:
        kit_rows = [r for r in rows if r["kit"] == kit_name and r["kind"] != "drawn"]
        for pol in ("n", "p"):
            units = [r for r in kit_rows if r["pol"] == pol]
            good = [r for r in units if sigma_ok(r)]
            for c in TRADE[kit_name]:
                share = round(budget(kit_name) - c, 6)
                cells = [kit_name, f"{pol}mos_diode", f"{c:.2f}", f"{share:.2f}"]
                for best in (best_fitting(units, share), best_fitting(good, share)):
                    if best is None:
                        cells += ["-"] * 5
                        continue
                    cells += [best["label"].replace(" ", "_"), show(best["err_plain"], "+.3f"),
                              show(best[HOT]["offset"], "+.3f"), show(worst_1217(best), ".3f"),
                              show(best["diode"], ".3f")]
                lines.append(" ".join(cells))
    return lines


def worst_1217(row):
    sigmas = list(row.get("sigma", {}).values())
    return sigma_1217(max(sigmas)) if sigmas else None


def sigma_ok(row):
    s = worst_1217(row)
    return s is not None and s <= BUDGET_1217


def main(argv):
    stamp = os.path.join(RUN, "stamp.txt")
    if "--only" in argv:
        pattern = re.compile(argv[argv.index("--only") + 1])
        simulate([n for n in stage(pdk_root(), wipe=False) if pattern.search(n[1])])
        return
    if "--report" not in argv:
        names = stage(pdk_root())
        version = ngspice_version()
        simulate(names)
        with open(stamp, "w") as fh:
            fh.write(f"{datetime.date.today().isoformat()} {version}\n")
    if not os.path.isfile(stamp):
        raise SystemExit("no finished run under run/: run without --report first")
    with open(stamp) as fh:
        date, version = fh.read().split()
    rows = []
    for kit_name in decks.KITS:
        rows += figures(kit_name)
    head = [f"# Bound per interface, low-current end at 125 C, {date}, {version}, one thread per deck, "
            f"{JOBS} decks at a time",
            "# written by run_bound.py from the decks of write_decks.py (sg13g2/, sky130/): cornerMOSlv.lib mos_*",
            "# and sky130.lib.spice tt/ss/ff, Monte Carlo mos_tt_mismatch, mos_ss_mismatch, tt_mm, .option seed=1.",
            "# Every 10 nA input is an ideal source on the pin; forced drains are ideal sources of these decks.", ""]
    text = head + probe_table(rows) + [""] + split_tables(rows) + [""] + unit_table(rows)
    read_units("\n".join(text))
    with open(RESULTS, "w") as fh:
        fh.write("\n".join(text) + "\n")
    print(f"wrote {RESULTS}")


if __name__ == "__main__":
    main(sys.argv[1:])
