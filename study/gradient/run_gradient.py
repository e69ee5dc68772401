#!/usr/bin/env python3
import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import gradient  # noqa: E402
from common.mirror_study import ngspice_version  # noqa: E402

ERROR_LINE = re.compile(r"Error|error:|PPerror|syntax error|could not find|not found")
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
JOBS = 2
TIMEOUT = 900                  # s, a deck still running then fails the study
SAME_CELL = 1e-3               # %, flattened cell without gradient against the library's netlist
K_OVER_Q = 8.617333e-5         # V/K


class StudyError(SystemExit):
    pass


# DECK RUNS

def check_output(name, text, returncode, expected):
    """Figures of one deck's ngspice output; any error line, a failed exit or a missing figure fails."""
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise StudyError(f"{name}: ngspice reported: {' | '.join(errors[:5])}")
    if returncode != 0:
        raise StudyError(f"{name}: ngspice exited with {returncode}")
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise StudyError(f"{name}: figure {match.group(1)} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise StudyError(f"{name}: figure {match.group(1)} is {match.group(2)}")
        found[match.group(1)] = value
    missing = [key for key in expected if key not in found]
    if missing:
        raise StudyError(f"{name}: {len(missing)} figures missing, first {', '.join(missing[:4])}")
    return found


def run_deck(folder, name, text, expected):
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH: the study cannot run")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise StudyError(f"{name}: ngspice did not finish in {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.out"), "w") as f:
        f.write(output)
    return check_output(name, output, result.returncode, expected)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    for kit, files in gradient.KIT_FILES.items():
        for f in files:
            if not os.path.isfile(os.path.join(root, f)):
                raise StudyError(f"{kit}: no {f} under PDK_ROOT={root}")
    return root


def cell_files(build, kit):
    paths = [os.path.abspath(os.path.join(build, kit, "spice", f"{cell}.spice"))
             for cell in ("unit_pmirror", gradient.CELL)]
    for path in paths:
        if not os.path.isfile(path):
            raise StudyError(f"no {path}: run python -m sutmirrorlib build --kit {kit} first")
    return paths


def run_corner(folder, build, root, kit, corner):
    variants = gradient.study_variants(corner)
    text = gradient.deck(kit, corner, variants, cell_files(build, kit), root)
    found = run_deck(folder, f"{kit}_{corner}", text, gradient.figure_names(variants))
    return variants, found


def run_probe(folder, root, kit):
    found = run_deck(folder, f"{kit}_delvto", gradient.probe_deck(kit, root), gradient.PROBE_FIGURES)
    if not 0 < found["id_source"] < found["id_plain"]:
        raise StudyError(f"{kit}: the gate source does not lower the probe's current "
                         f"({found['id_source']:.4g} A against {found['id_plain']:.4g} A)")
    return found


def delvto_taken(found):
    return abs(found["id_delvto"] / found["id_plain"] - 1) > 1e-5


# FIGURES

def shares(kit, corner, variants, found):
    """Rows (kit, corner, arrangement, gradient, error and share at each point)."""
    for point in gradient.FIGURE_POINTS:
        for arrangement in gradient.ARRANGEMENTS:
            flat = found[f"gerr_{gradient.tag_of(arrangement)}_none_{point}"]
            lib = found[f"gerr_lib_{point}"]
            if abs(flat - lib) > SAME_CELL:
                raise StudyError(f"{kit} {corner} {point}: the flattened {arrangement} cell without gradient "
                                 f"gives {flat:.6g} %, the library's netlist {lib:.6g} %")
    rows = []
    for tag, arrangement, gx, gy in variants:
        if tag == "lib":
            continue
        base = f"{gradient.tag_of(arrangement)}_none"
        if gx:
            label = f"x {gx:g}"
        elif gy:
            label = f"y {gy:g}"
        else:
            label = "none"
        row = {"kit": kit, "corner": corner, "arrangement": arrangement, "gradient": label}
        for point in gradient.FIGURE_POINTS:
            row[f"err_{point}"] = found[f"gerr_{tag}_{point}"]
            row[f"share_{point}"] = found[f"gerr_{tag}_{point}"] - found[f"gerr_{base}_{point}"]
        rows.append(row)
    return rows


def slope_mv(found, arrangement="ABBA"):
    """n U_T in mV from the input's voltage at 95 nA and 105 nA, no gradient."""
    tag = f"{gradient.tag_of(arrangement)}_none"
    low, high = gradient.SLOPE_POINTS
    dv = found[f"vin_{tag}_{high}"] - found[f"vin_{tag}_{low}"]
    ratio = found[f"iin_{tag}_{high}"] / found[f"iin_{tag}_{low}"]
    if not dv > 0 or not ratio > 1:
        raise StudyError(f"the input's voltage does not rise with its current ({dv:.4g} V over {ratio:.4g})")
    return 1e3 * dv / math.log(ratio)


# HAND CALCULATION
# The gain moves by about -dVT/(n U_T), dVT being the gradient times the centroid offset of the
# output group from the input group, n U_T the input's slope in the library's own arrangement.
HAND_POINTS = (("AABB", "x"), ("AA/BB", "y"))
HAND_STEP = 0.1                # mV/um


def hand_share(kit, slope, step, arrangement="AABB", axis="x", temp=27.0):
    """Gain share in % of the centroid offset, by hand, first order and exponential."""
    desc = gradient.load(kit, arrangement)
    (_, x_in, y_in), (_, x_out, y_out) = gradient.centroids(desc)
    if axis == "x":
        offset, pitch = x_out - x_in, gradient.segment_pitch(desc)
    elif axis == "y":
        offset, pitch = y_out - y_in, gradient.row_pitch(desc)
    else:
        raise StudyError(f"no axis {axis!r}")
    dvt = step * offset                                            # mV, output above input
    ut = 1e3 * K_OVER_Q * (temp + 273.15)
    return {"arrangement": arrangement, "axis": axis, "pitch_um": pitch, "offset_um": offset,
            "dvt_mv": dvt, "n": slope / ut, "first_order_pct": -100 * dvt / slope,
            "exponential_pct": 100 * (math.exp(-dvt / slope) - 1)}


# RESULTS

def commit():
    try:
        sha = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=HERE, capture_output=True,
                             text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "."], cwd=os.path.dirname(os.path.dirname(HERE)),
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return sha + (" with uncommitted changes" if dirty else "")


def table(rows):
    head = ["kit", "corner", "arrangement", "mV/um", "err 100n", "share 100n", "err 1u", "share 1u"]
    lines = ["  ".join(f"{h:>11}" for h in head)]
    for r in rows:
        cells = [r["kit"], r["corner"], r["arrangement"], r["gradient"]]
        cells += [f"{round(r[key], 4) + 0.0:+.4f}" for key in ("err_100n", "share_100n", "err_1u", "share_1u")]
        lines.append("  ".join(f"{c:>11}" for c in cells))
    return lines


def geometry():
    lines = ["", "# segment and row pitch from the array's placement record, centroid offset output - input"]
    for kit in gradient.CORNERS:
        for arrangement in gradient.ARRANGEMENTS:
            desc = gradient.load(kit, arrangement)
            centres = gradient.row_centres(desc)
            (_, x_in, y_in), (_, x_out, y_out) = gradient.centroids(desc)
            rows = ", ".join(f"{y:.3f}" for y in centres)
            line = (f"{kit} {arrangement}: segment pitch {gradient.segment_pitch(desc):.3f} um, "
                    f"row centres {rows} um")
            if len(centres) > 1:
                line += f", row pitch {gradient.row_pitch(desc):.3f} um"
            dx, dy = (round(v, 6) + 0.0 for v in (x_out - x_in, y_out - y_in))
            lines.append(line + f", offset x {dx:.3f} um, y {dy:.3f} um")
    return lines


def write_results(path, rows, hand, probes, version, stamp):
    lines = ["# written by study/gradient/run_gradient.py (make -C study/gradient); do not edit",
             f"# run {stamp}, worktree commit {commit()}, {version}",
             "# gain error Iout/Iin - 1 in %, share = error with the gradient - error without",
             "# gradient in mV/um of threshold along x or y, from the array centre", ""]
    lines += table(rows)
    lines += geometry()
    lines += ["", f"# hand calculation, tt, 100 nA, {HAND_STEP:g} mV/um",
              "# n U_T = dV(in)/d ln(Iin) between 95 nA and 105 nA, ABBA, no gradient"]
    for kit, points in hand.items():
        for h in points:
            label = f"{h['axis']} {HAND_STEP:g}"
            sim = next(r["share_100n"] for r in rows
                       if r["kit"] == kit and r["corner"] == "tt" and r["arrangement"] == h["arrangement"]
                       and r["gradient"] == label)
            name = "segment" if h["axis"] == "x" else "row"
            lines += [f"{kit} {h['arrangement']} along {h['axis']}: {name} pitch {h['pitch_um']:.3f} um, "
                      f"centroid offset {h['offset_um']:.3f} um, dVT {h['dvt_mv']:.4f} mV, "
                      f"n U_T {h['slope_mv']:.3f} mV (n {h['n']:.3f})",
                      f"{kit} {h['arrangement']} along {h['axis']}: share by hand {h['first_order_pct']:+.3f} % "
                      f"(first order), {h['exponential_pct']:+.3f} % (exponential), simulated {sim:+.4f} %"]
    lines += ["", f"# delvto probe, one bottom finger at tt, {gradient.PROBE_SHIFT * 1e3:g} mV"]
    for kit, found in probes.items():
        verdict = "taken" if delvto_taken(found) else "ignored"
        lines.append(f"{kit}: Id plain {found['id_plain']:.6g} A, delvto on the instance {found['id_delvto']:.6g} A "
                     f"({verdict}), gate source {found['id_source']:.6g} A")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="gradient study of the unit NMOS mirror")
    parser.add_argument("--build", default=os.path.join(gradient.ROOT, "build"))
    parser.add_argument("--out", default=os.path.join(HERE, "results.txt"))
    args = parser.parse_args()
    root = pdk_root()
    version = ngspice_version()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    folder = os.path.join(HERE, "run")
    os.makedirs(folder, exist_ok=True)

    # two decks at a time
    jobs = [(kit, corner[0]) for kit in gradient.CORNERS for corner in gradient.CORNERS[kit]]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        done = list(pool.map(lambda job: run_corner(folder, args.build, root, *job), jobs))
        probes = dict(zip(gradient.CORNERS, pool.map(lambda kit: run_probe(folder, root, kit), gradient.CORNERS)))

    rows, hand = [], {}
    for (kit, corner), (variants, found) in zip(jobs, done):
        rows += shares(kit, corner, variants, found)
        if corner == "tt":
            slope = slope_mv(found)
            hand[kit] = [{**hand_share(kit, slope, HAND_STEP, arrangement, axis), "slope_mv": slope}
                         for arrangement, axis in HAND_POINTS]
    write_results(args.out, rows, hand, probes, version, stamp)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
