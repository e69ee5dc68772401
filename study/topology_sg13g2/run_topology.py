#!/usr/bin/env python3
import os, sys, datetime
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from common.mirror_study import NotSettled, Study, knee, load, ngspice_version, settle

CORNERS = [("tt", 27, 1.2), ("ss_cold", -40, 1.08), ("ss_hot", 125, 1.08), ("ff_cold", -40, 1.32), ("ff_hot", 125, 1.32)]
UNITS = {"s": "simple", "s2": "simple PMOS 1/4", "s3": "simple PMOS 2/4", "c": "self-cascode, drawn",
         "bs": "buffered simple", "bc": "buffered self-cascode", "bn": "buffered self-cascode, 1/1 follower"}
BUFFERED = ("bs", "bc", "bn")
TWIDDLES = {"a": "passive, 0.5/8 units", "a2": "passive, 0.3/13 units", "a3": "passive, 0.3/20 units",
            "b": "buffered, NMOS follower", "c": "buffered, PMOS follower", "c2": "buffered, PMOS follower, 1 pF"}
STEPS = {0: "10n->100n on the pin", 1: "10n->100n", 2: "100n->1u", 3: "900n->1u", 4: "1u->100n"}
IBIAS = 1.0              # uA into every ibias port (ib, tib in benches.spice), the follower runs at the same current
T_STEP_MID = 1.005e-6
T_INITIAL = 0.9e-6
FIT = (0.6, 0.9)
POINTS = 13
WEIGHT = 0.70711
SAMPLES = 40
CMIM_AREA = 1.5e-3        # pF/um2, cap_typ
CMIM_SIDE = 40e-6         # pF/um
STUDY = Study(folder=HERE, kit="ihp-sg13g2",
              kit_files=("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
                         "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib",
                         "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"),
              decks=tuple(f"{kind}_{c[0]}.sp" for kind in ("topo", "mc") for c in CORNERS),
              includes=("cells.spice", "benches.spice", "mc.spice"),
              device_name=r"(M\w+)", length_unit="u", rail_device="MI", avt={"n": 3.9e-3, "p": 2.2e-3})


def worst(x):
    return x[np.argmax(np.abs(x))]


def step(t, i):
    """1 % settling, overshoot in % of the step, and how often the output leaves the band after entering it."""
    ts, ini, fin, band = settle(t, i, T_STEP_MID, T_INITIAL, interpolate=True)
    after = t > T_STEP_MID
    sign = np.sign(fin - ini)
    over = max(0.0, np.max(sign * (i[after] - fin))) / abs(fin - ini) * 100
    inside = np.abs(i[after] - fin) <= band
    first = np.argmax(inside)
    exits = int(np.sum(inside[first:-1] & ~inside[first + 1:]))
    return ts * 1e6, over, exits


def subckt(cell):
    with open(os.path.join(HERE, "cells.spice")) as f:
        text = f.read()
    return text.split(f".subckt {cell} ")[1].split(".ends")[0]


def cap(cell):
    for line in subckt(cell).splitlines():
        if line.startswith("XC"):
            w = float(line.split("w=")[1].split("u")[0])
            l = float(line.split("l=")[1].split("u")[0])
            return w * l, CMIM_AREA * w * l + CMIM_SIDE * 2 * (w + l)
    return 0.0, 0.0


def main():
    STUDY.stage(STUDY.pdk_root())
    version = ngspice_version()
    STUDY.simulate(jobs=2)
    date = datetime.date.today().isoformat()
    W = STUDY.work
    U, T, H = [], [], []

    for name, temp, vdd in CORNERS:
        dc, ctl = load(os.path.join(W, f"{name}_dc.txt"))
        op, _ = load(os.path.join(W, f"{name}_op.txt"))
        hr, vs = load(os.path.join(W, f"{name}_hr.txt"))
        tr, t = load(os.path.join(W, f"{name}_tr.txt"))
        mc, _ = load(os.path.join(W, f"mc_{name}.txt"))
        if len(ctl) != POINTS or ctl[-1] != 12:
            raise SystemExit(f"{name}: the gain sweep ran {len(ctl)} points ending at {ctl[-1]}")

        # UNIT MIRRORS
        knees = {}
        for k in UNITS:
            for pol, ii, io, node in (("n", "vni", "vno", "nin"), ("p", "vpi", "vpo", "pin")):
                g = 100 * (dc[f"i({io}_{k})"] / dc[f"i({ii}_{k})"] - 1)
                gate = dc.get(f"v(x{pol}_{k}.g)", dc[f"v({node}_{k})"])
                steps = {}
                for j in STEPS:
                    key = f"i(vs{pol}{j}_{k})"
                    if key in tr:
                        try:
                            steps[j] = step(t, tr[key])
                        except NotSettled as err:
                            raise SystemExit(f"{name}, unit {k}, {pol}mos, step {STEPS[j]}: {err}")
                ratio = np.array([mc[f"i(vu{pol}o{s}_{k})"][0] / mc[f"i(vu{pol}i{s}_{k})"][0] for s in range(SAMPLES)])
                knees[k, pol] = knee(vs, hr[f"i(vh{pol}_{k})"], FIT, FIT[0], below_fit_only=True)[0]
                U.append(dict(corner=name, vdd=vdd, cand=k, pol=pol, g1=g[-1], worst=worst(g), worst31=worst(g[3:]), g10=g[0],
                              vin10=dc[f"v({node}_{k})"][0], vg10=gate[0], vin1=dc[f"v({node}_{k})"][-1],
                              steps=steps, sigma=100 * np.std(ratio, ddof=1) / np.mean(ratio),
                              vin241=op[f"v(h{pol}in_{k})"][0]))
        for k in UNITS:
            vn = op[f"v(hnin_{k})"][0]
            vp = op[f"v(hpin_{k})"][0]
            H.append(dict(corner=name, cand=k, vin_n=vn, vds_n=knees[k, "n"], vin_p=vp, vsd_p=knees[k, "p"],
                          m_np=vp - knees[k, "n"] - 0.1, m_pn=vdd - vn - knees[k, "p"] - 0.1,
                          ioff=1e9 * op["i(vofs)" if k in ("s", "bs") else "i(vofc)"][0]))

        # TWIDDLES
        for k in TWIDDLES:
            w = np.array([100 * (dc[f"i(vto{b}_{k})"] / dc[f"i(vti_{k})"] / WEIGHT - 1) for b in range(1, 5)])
            x = dc[f"v(tx_{k})"]
            gate = dc.get(f"v(xt_{k}.g)", x)
            steps = {}
            for j in range(1, 5):
                try:
                    steps[j] = step(t, tr[f"i(vst{j}_{k})"])
                except NotSettled as err:
                    raise SystemExit(f"{name}, twiddle {k}, step {STEPS[j]}: {err}")
            ratio = np.array([mc[f"i(vmo{s}_{k})"][0] / mc[f"i(vmi{s}_{k})"][0] for s in range(SAMPLES)])
            T.append(dict(corner=name, vdd=vdd, cand=k, w1=worst(w[:, -1]), worst=worst(w.ravel()), w10=worst(w[:, 0]),
                          x10=x[0], g10=gate[0], x1=x[-1], x241=op[f"v(tx_{k})"][0], steps=steps,
                          mean=np.mean(ratio), sigma=100 * np.std(ratio, ddof=1) / np.mean(ratio),
                          m1=x[-1] - knees["c", "n"] - 0.1, m241=op[f"v(tx_{k})"][0] - knees["c", "n"] - 0.1))

    L = [f"# SG13G2 topology study of the unit mirror and the 12:17 twiddle mirror, {date}, {version}, one thread per deck",
         f"# decks {' '.join(STUDY.decks)}; models cornerMOSlv.lib mos_tt / mos_ss / mos_ff (Monte Carlo: the",
         "# matching *_mismatch sections, .option seed=1), cornerCAP.lib cap_typ.",
         "# Drivers and loads are the drawn cells (unit C): a PMOS input is driven by the drawn NMOS mirror and an",
         "# NMOS input by the drawn PMOS mirror, each fed by an ideal source. Unused outputs at VDD/2.",
         ""]

    L.append("# UNIT MIRRORS: gain error Iout/Iin - 1 in %, worst = signed value of largest magnitude over 13 currents")
    L.append("# 10 nA..1 uA. Vin and Vg are the input and gate nodes at 10 nA. settle = 1 % settling in us after a")
    L.append("# 10 -> 100 nA step into the driver, and with the ideal PULSE on the DUT pin (the signoff form).")
    L.append("# worst31 = worst from 31.6 nA, the first drive above the 24 nA that stage 2 carries at least.")
    L.append(f"{'corner':8} {'cand':38} {'pol':4} {'err@1uA':>8} {'worst':>8} {'worst31':>8} {'err@10nA':>9} {'Vin@10n':>7} {'Vg@10n':>7} "
             f"{'Vin@1u':>7} {'settle':>7} {'pin':>6}")
    for r in U:
        L.append(f"{r['corner']:8} {r['cand']+' '+UNITS[r['cand']]:38} {r['pol']+'mos':4} {r['g1']:8.3f} {r['worst']:8.3f} {r['worst31']:8.3f} "
                 f"{r['g10']:9.3f} {r['vin10']:7.4f} {r['vg10']:7.4f} {r['vin1']:7.4f} {r['steps'][1][0]:7.2f} {r['steps'][0][0]:6.2f}")
    L.append("")

    L.append("# BUFFERED UNIT MIRRORS, steps into the driver: settling in us / overshoot in % of the step / times the")
    L.append("# output leaves the 1 % band after entering it.")
    L.append(f"{'corner':8} {'cand':38} {'pol':4} " + " ".join(f"{STEPS[j]:>20}" for j in range(1, 5)))
    for r in U:
        if r["cand"] in BUFFERED:
            L.append(f"{r['corner']:8} {r['cand']+' '+UNITS[r['cand']]:38} {r['pol']+'mos':4} " + " ".join(
                f"{r['steps'][j][0]:8.2f} {r['steps'][j][1]:7.2f} {r['steps'][j][2]:3d}" for j in range(1, 5)))
    L.append("")

    L.append("# HEADROOM AT 2.41 UA: Vin = input node (ideal source on the pin), VDSn,min and VSDp,min = lowest output")
    L.append(f"# voltage across the output with Iout within 1 % of its saturation line (fitted {FIT[0]}..{FIT[1]} V).")
    L.append("# m_np = Vin_p - VDSn,min - 0.1 (PMOS input driven by the NMOS stage); m_pn = VDD - Vin_n - VSDp,min - 0.1")
    L.append("# (NMOS input driven by the PMOS stage). The budget is set at ss_cold. Ioff = NMOS unit at VGS = 0, output")
    L.append("# on VDD, nA (budget 0.15 nA at ff_hot).")
    L.append(f"{'corner':8} {'cand':38} {'Vin_n':>6} {'VDSn,min':>8} {'Vin_p':>6} {'VSDp,min':>8} {'m_np':>7} {'m_pn':>7} {'Ioff_nA':>8}")
    for r in H:
        L.append(f"{r['corner']:8} {r['cand']+' '+UNITS[r['cand']]:38} {r['vin_n']:6.3f} {r['vds_n']:8.3f} {r['vin_p']:6.3f} "
                 f"{r['vsd_p']:8.3f} {r['m_np']:7.3f} {r['m_pn']:7.3f} {r['ioff']:8.3f}")
    L.append("")

    L.append("# TWIDDLE 12:17: weight error w(I)/0.70711 - 1 in %, worst over 13 currents and four branches; err@1uA and err@10nA are")
    L.append("# the worst branch there. X = input node, G = gate node, at 10 nA and 1 uA; m = X - VDSn,min(unit C) - 0.1")
    L.append("# at 1 uA and at 2.41 uA.")
    L.append(f"{'corner':8} {'cand':28} {'err@1uA':>8} {'worst':>8} {'err@10nA':>9} {'X@10n':>6} {'G@10n':>6} {'X@1u':>6} "
             f"{'m@1u':>6} {'m@2.41u':>7}")
    for r in T:
        L.append(f"{r['corner']:8} {r['cand']+' '+TWIDDLES[r['cand']]:28} {r['w1']:8.3f} {r['worst']:8.3f} {r['w10']:9.3f} "
                 f"{r['x10']:6.3f} {r['g10']:6.3f} {r['x1']:6.3f} {r['m1']:6.3f} {r['m241']:7.3f}")
    L.append("")
    L.append("# TWIDDLE STEPS into the driver (branch 1): settling in us / overshoot in % / band exits")
    L.append(f"{'corner':8} {'cand':28} " + " ".join(f"{STEPS[j]:>20}" for j in range(1, 5)))
    for r in T:
        L.append(f"{r['corner']:8} {r['cand']+' '+TWIDDLES[r['cand']]:28} " + " ".join(
            f"{r['steps'][j][0]:8.2f} {r['steps'][j][1]:7.2f} {r['steps'][j][2]:3d}" for j in range(1, 5)))
    L.append("")

    L.append(f"# MONTE CARLO at 100 nA, {SAMPLES} samples: sigma/mean of Iout/Iin in % (limit 2 % for the twiddle), and")
    L.append("# t_settle(10 -> 100 nA) x sigma^2 in s against 5 us x (2 %)^2 = 2e-9 s.")
    L.append(f"{'corner':8} {'node':44} {'mean':>8} {'sigma%':>7} {'t x s^2':>9}")
    for r in T:
        L.append(f"{r['corner']:8} {'twiddle '+r['cand']+' '+TWIDDLES[r['cand']]:44} {r['mean']:8.5f} {r['sigma']:7.3f} "
                 f"{r['steps'][1][0] * 1e-6 * (r['sigma'] / 100) ** 2:9.2e}")
    for r in U:
        L.append(f"{r['corner']:8} {'unit '+r['cand']+' '+UNITS[r['cand']]+' '+r['pol']+'mos':44} {'':8} {r['sigma']:7.3f} "
                 f"{r['steps'][1][0] * 1e-6 * (r['sigma'] / 100) ** 2:9.2e}")
    L.append("")

    L.append("# CELLS: active gate area (every MOS of the cell), MIM capacitor (cap_cmim, cap_typ), bias current")
    for cell in [f"unit_{p}mirror_{k}" for k in UNITS for p in "np"] + [f"twiddle_{k}" for k in TWIDDLES]:
        area = sum(w * l * m for _, _, w, l, m in STUDY.devices(cell))
        carea, c = cap(cell)
        bias = IBIAS if "ibias" in subckt(cell).splitlines()[0].split() else 0.0
        L.append(f"{cell:18} gate area {area:7.1f} um2  MIM {carea:5.0f} um2 {c:5.3f} pF  ibias {bias:.1f} uA, "
                 f"supply current {2 * bias:.1f} uA")
    L.append("")

    open(os.path.join(HERE, "results.txt"), "w").write("\n".join(L) + "\n")
    print("\n".join(L))
    STUDY.clean()


if __name__ == "__main__":
    main()
