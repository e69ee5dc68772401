#!/usr/bin/env python3
import os, sys, datetime
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from common.mirror_study import NotSettled, Study, knee, load, ngspice_version, settle

CORNERS = [("tt", "tt", 27, 1.8), ("ss_cold", "ss", -40, 1.6), ("ss_hot", "ss", 125, 1.6),
           ("ff_cold", "ff", -40, 1.95), ("ff_hot", "ff", 125, 1.95)]
CANDS = {"a": "simple, long L", "b": "self-cascode", "c": "self-cascode, resized"}
T_STEP_MID = 1.005e-6          # PWL step 1.00 -> 1.01 us
T_INITIAL = T_STEP_MID - 10e-9
FIT = (0.6, 1.0)               # saturation-line window of the headroom sweep, V
SLOPE_AT = 0.8                 # V
STUDY = Study(folder=HERE, kit="sky130A", kit_files=("sky130A/libs.tech/combined/sky130.lib.spice",),
              decks=("um_tt.sp", "um_ss.sp", "um_ff.sp"), includes=("benches.spice", "cells.spice"),
              device_name=r"(M\d)\w?", length_unit="", rail_device="M1",
              avt={"n": 3.6e-3, "p": 6.2e-3})   # A_VT in V um, from the review runs (tt_mm)


def top_drive(name, ctl):
    drive = 1e-8 * 10 ** (np.asarray(ctl, dtype=float) / 6)
    if len(drive) != 13:
        raise SystemExit(f"{name}: the gain sweep has {len(drive)} points, not 13")
    if not abs(drive[-1] / 1e-6 - 1) <= 1e-9:
        raise SystemExit(f"{name}: the gain sweep ends at {drive[-1] * 1e6:.10g} uA, not 1 uA")
    return drive[-1]


def main():
    STUDY.stage(STUDY.pdk_root())
    version = ngspice_version()

    # two decks at a time
    STUDY.simulate(jobs=2)

    # reduce the vectors
    date = datetime.date.today().isoformat()
    rows = []
    tops = set()
    for name, proc, temp, vdd in CORNERS:
        dc, ctl = load(os.path.join(STUDY.work, f"{name}_dc.txt"))
        tops.add(f"{top_drive(name, ctl) * 1e6:.9f}")
        op, _ = load(os.path.join(STUDY.work, f"{name}_op.txt"))
        hr, vs = load(os.path.join(STUDY.work, f"{name}_hr.txt"))
        tr, t = load(os.path.join(STUDY.work, f"{name}_tr.txt"))
        for c in CANDS:
            gn = dc[f"i(vno_{c})"] / dc[f"i(vni_{c})"] - 1
            gp = dc[f"i(vpo_{c})"] / dc[f"i(vpi_{c})"] - 1
            iin = {"n": dc[f"i(vni_{c})"][-1], "p": dc[f"i(vpi_{c})"][-1]}
            dvn = dc[f"v(nout_{c})"][-1] - dc[f"v(nin_{c})"][-1]          # Vout - Vin, NMOS, 1 uA
            dvp = dc[f"v(pin_{c})"][-1] - dc[f"v(pout_{c})"][-1]          # VSDout - VSDin, PMOS, 1 uA
            vsgp = vdd - op[f"v(hpin_{c})"][0]
            vgsn = op[f"v(hnin_{c})"][0]
            g241 = op[f"i(vno_{c})"][0] / op[f"i(vni_{c})"][0] - 1
            vk, slope = knee(vs, hr[f"i(vho_{c})"], FIT, SLOPE_AT)
            steps = {}
            for pol in "np":
                try:
                    steps[pol] = settle(t, tr[f"i(vs{pol}o_{c})"], T_STEP_MID, T_INITIAL)
                except NotSettled as err:
                    raise SystemExit(f"{name}, candidate {c}, {pol}mos: {err}")
            for pol, g, dv, st in (("n", gn, dvn, steps["n"]), ("p", gp, dvp, steps["p"])):
                worst = g[np.argmax(np.abs(g))]
                rows.append(dict(corner=name, cand=c, pol=pol, iin=abs(iin[pol]) * 1e6, g1=100 * g[-1], worst=100 * worst,
                                 dv=dv, settle=st[0] * 1e6, ini=st[1] * 1e9, fin=st[2] * 1e9,
                                 band=st[3] * 1e9, vsgp=vsgp, vgsn=vgsn, knee=vk, slope=100 * slope,
                                 g241=100 * g241, hr=vdd - 0.1 - vsgp - vk))

    # gain and settling table
    L = []
    L.append(f"# SKY130 unit-mirror study, runs um_tt.sp um_ss.sp um_ff.sp ({version}, one thread), {date}")
    L.append("# gain error = Iout/Iin - 1 of the DUT, input from the complementary unit mirror driven by an ideal")
    L.append("# source, output into the complementary unit mirror's input. worst = signed value of largest")
    L.append("# magnitude over 13 log-spaced drives 10 nA..1 uA (ideal drive 10 nA x 10^(k/6), k = 0..12).")
    L.append(f"# Top ideal drive {' / '.join(sorted(tops))} uA at every corner. Iin = DUT input current at the top")
    L.append("# drive, uA, from the driving unit mirror. dV = output minus input |VDS| at 1 uA.")
    L.append("# settle = 1 % settling after an ideal 10 -> 100 nA step (10 ns rise) on the DUT input, from the")
    L.append("# step midpoint; final value at 30 us after the step; band = 1 % of the output's own step.")
    L.append("# Limits: gain error -1..+1 % at 1 uA (allocation 0.5 %, review R4); settle <= 5 us.")
    L.append("")
    L.append(f"{'corner':8} {'cand':24} {'pol':4} {'Iin_uA':>7} {'err@1uA%':>9} {'worst%':>8} {'dV@1uA':>7} {'settle_us':>9} {'step_nA':>14} {'band_nA':>7}")
    for r in rows:
        L.append(f"{r['corner']:8} {r['cand']+' '+CANDS[r['cand']]:24} {r['pol']+'mos':4} {r['iin']:7.4f} {r['g1']:9.3f} {r['worst']:8.3f} "
                 f"{r['dv']:7.3f} {r['settle']:9.2f} {r['ini']:6.2f}->{r['fin']:6.2f} {r['band']:7.3f}")
    L.append("")

    # headroom table
    L.append("# Headroom at 2.41 uA (review R5): VSG_p = PMOS unit-mirror input; VDS_n,min = lowest NMOS output")
    L.append(f"# voltage with Iout within 1 % of its saturation line (line fitted {FIT[0]}..{FIT[1]} V); margin = VDD - 0.1 V")
    L.append("# - VSG_p - VDS_n,min; err@2.41uA = NMOS DUT at 2.41 uA into the PMOS unit mirror's input;")
    L.append(f"# slope = NMOS output current sensitivity at 2.41 uA, {SLOPE_AT} V, %/V.")
    L.append(f"{'corner':8} {'cand':24} {'VSG_p':>6} {'VGS_n':>6} {'VDSn,min':>8} {'margin':>7} {'err@2.41uA%':>11} {'slope%/V':>8}")
    for r in rows:
        if r["pol"] == "n":
            L.append(f"{r['corner']:8} {r['cand']+' '+CANDS[r['cand']]:24} {r['vsgp']:6.3f} {r['vgsn']:6.3f} {r['knee']:8.3f} "
                     f"{r['hr']:7.3f} {r['g241']:11.3f} {r['slope']:8.3f}")
    L.append("")

    # gate area and mismatch
    L.append("# Cells (cells.spice): active gate area, and Pelgrom sigma of the 1:1 ratio, weak inversion, 27 C,")
    L.append("# n = 1.3, from the rail-side device of one side: sqrt(2) A_VT / sqrt(W L) / (n UT); A_VT 3.6 / 6.2 mV um.")
    for c in CANDS:
        for pol in "np":
            cell = f"unit_{pol}mirror_{c}"
            a, a1, sg, nd = STUDY.area_sigma(cell, pol)
            L.append(f"{cell:16} unit devices {nd:2d}  gate area {a:6.1f} um2  rail-side device {a1:5.1f} um2  sigma {100*sg:4.2f} %")
    L.append("")

    # pass or fail
    L.append("# Pass/fail per candidate (all corners, both polarities): |err@1uA| <= 1 %, settle <= 5 us, margin >= 0")
    for c in CANDS:
        rr = [r for r in rows if r["cand"] == c]
        ge = max(abs(r["g1"]) for r in rr); wo = max(abs(r["worst"]) for r in rr)
        st = max(r["settle"] for r in rr); hm = min(r["hr"] for r in rr if r["pol"] == "n")
        ok = ge <= 1 and st <= 5 and hm >= 0
        L.append(f"{c} {CANDS[c]:22} max|err@1uA| {ge:.3f} %  max|worst| {wo:.3f} %  max settle {st:.2f} us  "
                 f"min headroom margin {1000*hm:.0f} mV  -> {'PASS' if ok else 'FAIL'}")

    open(os.path.join(HERE, "results.txt"), "w").write("\n".join(L) + "\n")
    print("\n".join(L))
    STUDY.clean()


if __name__ == "__main__":
    main()
