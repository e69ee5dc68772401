#!/usr/bin/env python3
import os, sys, datetime, itertools
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from common.mirror_study import NotSettled, Study, knee, load, ngspice_version, settle

DECKS = ("tt", "ss", "ff", "compact_tt", "compact_ss", "compact_ff")
CORNERS = [("tt", "tt", 27, 1.2), ("ss_cold", "ss", -40, 1.08), ("ss_hot", "ss", 125, 1.08),
           ("ff_cold", "ff", -40, 1.32), ("ff_hot", "ff", 125, 1.32)]
CANDS = {"a": "self-cascode, minimum L", "b": "self-cascode, first cut", "c": "self-cascode, 1 mm row",
         "d": "first drawing sizes", "e": "200 um row, not chosen", "f": "300 um row, NMOS chosen"}
CURVES = ("c", "e", "f")       # candidates with the error printed at every drive
SETS = {"": "abcd", "compact_": "ef"}   # prefix of a deck's wrdata files, its candidates
T_STEP_MID = 1.005e-6          # PULSE step 1.00 -> 1.01 us
T_INITIAL = 0.9e-6             # initial value read here, as in the signoff step benches
FIT = (0.6, 0.9)               # saturation-line window of the headroom sweep, V
POINTS = 13
KB_Q = 8.617333e-5             # V/K
STRIP = 0.38                   # row estimate: diffusion strip between two gates, um
ROW_END = 0.34                 # row estimate: end strip, um
STUDY = Study(folder=HERE, kit="ihp-sg13g2",
              kit_files=("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
                         "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"),
              decks=tuple(f"sg_{p}.sp" for p in DECKS),
              includes=("benches.spice", "benches_compact.spice", "cells.spice"),
              device_name=r"(M\w+)", length_unit="u", rail_device="MIB",
              avt={"n": 3.9e-3, "p": 2.2e-3})   # A_VT in V um, the kit's mismatch library (sg13g2_moslv_mismatch.lib)


def ratio(cell):
    """Top W/L over bottom W/L of one side, the m of the self-cascode."""
    d = {name: (w, l, k) for name, _, w, l, k in STUDY.devices(cell)}
    (wb, lb, kb), (wt, lt, kt) = d["MIB"], d["MIT"]
    return (kt * wt / lt) / (kb * wb / lb)


def row_length(cell):
    """Drawn row estimate: every gate, one dummy of the bottom L at each end, the strips between."""
    devs = STUDY.devices(cell)
    fingers = sum(k for *_, k in devs)
    bottom = next(l for name, _, w, l, k in devs if name == "MIB")
    gates = sum(l * k for _, _, w, l, k in devs) + 2 * bottom
    return gates + STRIP * (fingers + 1) + 2 * ROW_END


def main():
    STUDY.stage(STUDY.pdk_root())
    version = ngspice_version()

    # two decks at a time, one thread each
    STUDY.simulate(jobs=2)

    # reduce the vectors
    date = datetime.date.today().isoformat()
    rows = []
    for (name, proc, temp, vdd), (prefix, cands) in itertools.product(CORNERS, SETS.items()):
        iref = load(os.path.join(STUDY.work, f"{name}_op.txt"))[0]["i(vofr)"][0]
        dc, ctl = load(os.path.join(STUDY.work, f"{prefix}{name}_dc.txt"))
        op, _ = load(os.path.join(STUDY.work, f"{prefix}{name}_op.txt"))
        hr, vs = load(os.path.join(STUDY.work, f"{prefix}{name}_hr.txt"))
        tr, t = load(os.path.join(STUDY.work, f"{prefix}{name}_tr.txt"))
        if len(ctl) != POINTS or ctl[-1] != 12:
            raise SystemExit(f"{prefix}{name}: the gain sweep ran {len(ctl)} points ending at {ctl[-1]}")
        for c in cands:
            gn = dc[f"i(vno_{c})"] / dc[f"i(vni_{c})"] - 1
            gp = dc[f"i(vpo_{c})"] / dc[f"i(vpi_{c})"] - 1
            dvn = dc[f"v(nout_{c})"][-1] - dc[f"v(nin_{c})"][-1]          # Vout - Vin, NMOS, 1 uA
            vsgp = vdd - op[f"v(hpin_{c})"][0]
            vgsn = op[f"v(hnin_{c})"][0]
            g241 = op[f"i(vno_{c})"][0] / op[f"i(vni_{c})"][0] - 1
            vk, slope = knee(vs, hr[f"i(vho_{c})"], FIT, FIT[0], below_fit_only=True)
            steps = {}
            for pol in "np":
                try:
                    steps[pol] = settle(t, tr[f"i(vs{pol}o_{c})"], T_STEP_MID, T_INITIAL, interpolate=True)
                except NotSettled as err:
                    raise SystemExit(f"{prefix}{name}, candidate {c}, {pol}mos: {err}")
            for pol, g, st in (("n", gn, steps["n"]), ("p", gp, steps["p"])):
                worst = g[np.argmax(np.abs(g))]
                rows.append(dict(corner=name, vdd=vdd, cand=c, pol=pol, curve=100 * g, g1=100 * g[-1], g10=100 * g[0],
                                 worst=100 * worst, dv=dvn, vin10n=dc[f"v(nin_{c})"][0],
                                 vin10p=vdd - dc[f"v(pin_{c})"][0], settle=st[0] * 1e6,
                                 ini=st[1] * 1e9, fin=st[2] * 1e9, band=st[3] * 1e9, vsgp=vsgp, vgsn=vgsn,
                                 knee=vk, slope=100 * slope, g241=100 * g241,
                                 hr=vdd - 0.1 - vsgp - vk, ioff=op[f"i(vof_{c})"][0] * 1e9,
                                 vx1u=dc[f"v(xn_{c}.xi)"][-1], vx10n=dc[f"v(xn_{c}.xi)"][0],
                                 ut=KB_Q * (temp + 273.15), iref=iref * 1e9))

    # gain and settling table
    L = []
    decks = " ".join(STUDY.decks)
    L.append(f"# SG13G2 unit-mirror study, runs {decks} ({version}, one thread), {date}")
    L.append("# gain error = Iout/Iin - 1 of the DUT, input from the complementary unit mirror driven by an ideal")
    L.append("# source, output into the complementary unit mirror's input. worst = signed value of largest")
    L.append(f"# magnitude over {POINTS} log-spaced drives 10 nA..1 uA (last drive exactly 1 uA). dV = NMOS")
    L.append("# output minus input voltage at 1 uA. settle = 1 % settling after an ideal 10 -> 100 nA PULSE")
    L.append("# (10 ns edges) on the DUT input, from the step midpoint; final value 30 us after the step;")
    L.append("# band = 1 % of the output's own step. Unused outputs at VDD/2.")
    L.append("# Limits: gain error -1..+1 % at 1 uA (allocation 0.5 %, design review, finding R4) and over the range; settle <= 5 us.")
    L.append("")
    L.append(f"{'corner':8} {'cand':26} {'pol':4} {'err@1uA%':>9} {'worst%':>8} {'err@10nA%':>9} {'dV@1uA':>7} {'settle_us':>9} {'step_nA':>14} {'band_nA':>7}")
    for r in rows:
        L.append(f"{r['corner']:8} {r['cand']+' '+CANDS[r['cand']]:26} {r['pol']+'mos':4} {r['g1']:9.3f} {r['worst']:8.3f} "
                 f"{r['g10']:9.3f} {r['dv']:7.3f} {r['settle']:9.2f} {r['ini']:6.2f}->{r['fin']:6.2f} {r['band']:7.3f}")
    L.append("")

    # error against current
    drives = 10 * 10 ** (np.arange(POINTS) / 6)
    for c in CURVES:
        L.append(f"# Candidate ({c}): gain error in % at each of the 13 drives (nA)")
        L.append(f"{'corner':8} {'pol':4} " + " ".join(f"{d:7.1f}" for d in drives))
        for r in rows:
            if r["cand"] == c:
                L.append(f"{r['corner']:8} {r['pol']+'mos':4} " + " ".join(f"{x:7.3f}" for x in r["curve"]))
        L.append("")

    # headroom table
    L.append("# Headroom at 2.41 uA (design review, finding R5): VSG_p = PMOS unit-mirror input; VDS_n,min = lowest NMOS output")
    L.append(f"# voltage with Iout within 1 % of its saturation line (line fitted {FIT[0]}..{FIT[1]} V); margin = VDD - 0.1 V")
    L.append("# - VSG_p - VDS_n,min (the budget holds at ss_cold); err@2.41uA = NMOS DUT at 2.41 uA into the PMOS")
    L.append(f"# unit mirror's input; slope = NMOS output current sensitivity at 2.41 uA, {FIT[0]} V, %/V.")
    L.append(f"{'corner':8} {'cand':26} {'VSG_p':>6} {'VGS_n':>6} {'VDSn,min':>8} {'margin':>7} {'err@2.41uA%':>11} {'slope%/V':>8}")
    for r in rows:
        if r["pol"] == "n":
            L.append(f"{r['corner']:8} {r['cand']+' '+CANDS[r['cand']]:26} {r['vsgp']:6.3f} {r['vgsn']:6.3f} {r['knee']:8.3f} "
                     f"{r['hr']:7.3f} {r['g241']:11.3f} {r['slope']:8.3f}")
    L.append("")

    # low end
    L.append("# Low end (design review, finding R1): at the 10 nA drive, the DUT input voltage (NMOS VGS, PMOS VSG) and the gain")
    L.append("# error; Ioff = current into the NMOS unit mirror's output with its gates on VSS and its output on")
    L.append("# VDD (the output side, MOB and MOT in series); budget 1.5 % of 10 nA = 0.15 nA (the architecture, section 2.3).")
    L.append(f"{'corner':8} {'cand':26} {'VGS_n@10nA':>10} {'n err@10nA%':>11} {'VSG_p@10nA':>10} {'p err@10nA%':>11} {'Ioff_n_nA':>9}")
    for r in rows:
        if r["pol"] == "n":
            rp = next(x for x in rows if x["corner"] == r["corner"] and x["cand"] == r["cand"] and x["pol"] == "p")
            L.append(f"{r['corner']:8} {r['cand']+' '+CANDS[r['cand']]:26} {r['vin10n']:10.4f} {r['g10']:11.3f} "
                     f"{rp['vin10p']:10.4f} {rp['g10']:11.3f} {r['ioff']:9.3f}")
    L.append("# Off current of a single sg13_lv_nmos of 2/6 um (m = 1), VGS = 0, drain on VDD, nA:")
    L.append("  ".join(f"{r['corner']} {r['iref']:.3f}" for r in rows if r["pol"] == "n" and r["cand"] == "a"))
    L.append("")

    # mid node
    L.append("# NMOS DUT mid node xi (input side) at 1 uA and 10 nA, against UT ln(1 + m) of weak inversion.")
    L.append(f"{'corner':8} {'cand':26} {'m':>5} {'UT ln(1+m)':>10} {'Vx@1uA':>7} {'Vx@10nA':>7}")
    for r in rows:
        if r["pol"] == "n":
            m = ratio(f"unit_nmirror_{r['cand']}")
            L.append(f"{r['corner']:8} {r['cand']+' '+CANDS[r['cand']]:26} {m:5.0f} {r['ut']*np.log(1+m):10.4f} "
                     f"{r['vx1u']:7.4f} {r['vx10n']:7.4f}")
    L.append("")

    # gate area and mismatch
    L.append("# Cells (cells.spice): active gate area, and Pelgrom sigma of the 1:1 ratio, weak inversion, 27 C,")
    L.append("# n = 1.3, from the rail-side device of one side: sqrt(2) A_VT / sqrt(W L) / (n UT); A_VT 3.9 / 2.2 mV um.")
    L.append(f"# row = drawn row estimate: gates, two dummies of the bottom L, {STRIP} um per strip between gates,")
    L.append(f"# {ROW_END} um per end strip.")
    for c in CANDS:
        for pol in "np":
            cell = f"unit_{pol}mirror_{c}"
            a, a1, sg, nd = STUDY.area_sigma(cell, pol)
            L.append(f"{cell:16} fingers {nd:3d}  row {row_length(cell):7.1f} um  gate area {a:6.1f} um2  "
                     f"rail-side device {a1:5.1f} um2  sigma {100*sg:4.2f} %")
    L.append("")

    # pass or fail
    L.append("# Pass/fail per candidate and row, all corners, both polarities (range: worst over 10 nA..1 uA)")
    for c in CANDS:
        rr = [r for r in rows if r["cand"] == c]
        ge = max(abs(r["g1"]) for r in rr)
        wo = max(abs(r["worst"]) for r in rr)
        wc = max(abs(r["worst"]) for r in rr if not r["corner"].endswith("hot"))
        st = max(r["settle"] for r in rr)
        hm = next(r["hr"] for r in rr if r["pol"] == "n" and r["corner"] == "ss_cold")
        ok = lambda b: "met" if b else "NOT MET"
        L.append(f"{c} {CANDS[c]:24} max|err@1uA| {ge:.3f} % ({ok(ge <= 1)})  max|worst| {wo:.3f} % ({ok(wo <= 1)}), "
                 f"{wc:.3f} % without the hot corners  max settle {st:.2f} us ({ok(st <= 5)})  "
                 f"headroom margin at ss_cold {1000*hm:.0f} mV ({ok(hm >= 0)})")

    open(os.path.join(HERE, "results.txt"), "w").write("\n".join(L) + "\n")
    print("\n".join(L))
    STUDY.clean()


if __name__ == "__main__":
    main()
