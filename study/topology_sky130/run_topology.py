#!/usr/bin/env python3
import datetime
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from common.mirror_study import NotSettled, Study, knee, load, ngspice_version, settle

CORNERS = [("tt", "tt", 27, 1.8), ("ss_cold", "ss", -40, 1.6), ("ss_hot", "ss", 125, 1.6),
           ("ff_cold", "ff", -40, 1.95), ("ff_hot", "ff", 125, 1.95)]
UNITS = {"a": "simple, long L", "c": "self-cascode (drawn)", "d": "self-cascode, buffered gate"}
TWIDDLES = {"a": "passive, MC-sized units", "s": "passive, small units", "m": "passive, smaller units",
            "b": "buffered, nfet_01v8 follower", "l": "buffered, lvt follower in own well",
            "p": "buffered, follower pair", "n": "buffered, native follower"}
STEPS = ["10n->100n", "100n->1u", "900n->1u", "1u->100n"]
IBIAS = {"unit d": (2e-6, 2e-6), "twiddle b": (5e-6, 40e-6), "twiddle l": (5e-6, 40e-6),
         "twiddle p": (5e-6, 50e-6), "twiddle n": (5e-6, 40e-6)}
T_MID = 1.005e-6               # PULSE edge 1.00 -> 1.01 us
T_INITIAL = 0.9e-6
FIT = (0.6, 1.0)               # saturation-line window of the NMOS output sweep, V
W_IDEAL = 0.70711
SETTLE_LIMIT = 5e-6
SIGMA_SQ_LIMIT = 5e-6 * 0.02 ** 2
STUDY = Study(folder=HERE, kit="sky130A", kit_files=("sky130A/libs.tech/combined/sky130.lib.spice",),
              decks=("topo_tt.sp", "topo_ss.sp", "topo_ff.sp", "mc_tt.sp", "mc_ss.sp", "mc_ff.sp"),
              includes=("cells.spice", "benches.spice", "benches_mc.spice"),
              device_name=r"(M\w+)", length_unit="", rail_device="M1", avt={})
# off-current probes: (vector, smallest current the unit carries)
OFF = {"unit a n": ("i(vona)", 10e-9), "unit c/d n": ("i(vonc)", 10e-9),
       "unit a p": ("i(vopa)", 10e-9), "unit c/d p": ("i(vopc)", 10e-9),
       "twiddle a/b/l/p/n": ("i(vota)", 10e-9 / 17), "twiddle s": ("i(vots)", 10e-9 / 17),
       "twiddle m": ("i(votm)", 10e-9 / 17)}


def overshoot(t, i, ini, fin):
    y = (i - ini) / (fin - ini)
    return 100 * (y[t > T_MID].max() - 1)


def step(t, i):
    try:
        st, ini, fin, band = settle(t, i, T_MID, T_INITIAL, interpolate=True)
    except NotSettled as err:
        return dict(settle=float("nan"), os=float("nan"), ini=np.nan, fin=i[-1], band=np.nan, note=str(err))
    return dict(settle=st, os=overshoot(t, i, ini, fin), ini=ini, fin=fin, band=band, note="")


def gate_area(cell):
    return sum(w * l * k for _, _, w, l, k in STUDY.devices(cell))


def main():
    STUDY.stage(STUDY.pdk_root())
    version = ngspice_version()
    STUDY.simulate(jobs=2)
    date = datetime.date.today().isoformat()
    work = STUDY.work

    unit, tw, off = [], [], []
    for name, proc, temp, vdd in CORNERS:
        dc, _ = load(os.path.join(work, f"{name}_dc.txt"))
        op, _ = load(os.path.join(work, f"{name}_op.txt"))
        hr, vs = load(os.path.join(work, f"{name}_hr.txt"))
        tr, t = load(os.path.join(work, f"{name}_tr.txt"))
        mc, _ = load(os.path.join(work, f"{name}_mc.txt"))
        knees = {}

        # unit mirrors
        for c in UNITS:
            vk, _ = knee(vs, hr[f"i(vho_{c})"], FIT, 0.8)
            knees[c] = vk
            drop_p = vdd - op[f"v(hpin_{c})"][0]
            for pol in "np":
                g = dc[f"i(v{pol}o_{c})"] / dc[f"i(v{pol}i_{c})"] - 1
                driven = step(t, tr[f"i(vs{pol}o_{c})"])
                pin = step(t, tr[f"i(vq{pol}o_{c})"])
                unit.append(dict(corner=name, cand=c, pol=pol, g1=100 * g[-1],
                                 worst=100 * g[np.argmax(np.abs(g))], driven=driven, pin=pin,
                                 drop_p=drop_p, vin_n=op[f"v(hnin_{c})"][0], knee=vk,
                                 margin=vdd - 0.1 - drop_p - vk))

        # twiddles, headroom against the drawn NMOS unit mirror (c) as the stage that pulls the input
        for c in TWIDDLES:
            iin = dc[f"i(vw{c}_i)"]
            w = np.array([dc[f"i(vw{c}{k})"] / iin / W_IDEAL - 1 for k in range(1, 5)])
            flat = w.reshape(-1)
            steps = [step(t, tr[f"i(vs{k}{c}1)"]) for k in range(1, 5)]
            pin = step(t, tr[f"i(vq{c}1)"])
            ratio = np.array([mc[f"i(vo{c}{j})"][0] / mc[f"i(vi{c}{j})"][0] for j in range(40)])
            sigma = ratio.std(ddof=1) / ratio.mean()
            drop = vdd - op[f"v(h{c}_a)"][0]
            vmid = vdd - op[f"v(xh{c}.mi)"][0]
            tw.append(dict(corner=name, cand=c, w1=100 * w[:, -1][np.argmax(np.abs(w[:, -1]))],
                           worst=100 * flat[np.argmax(np.abs(flat))],
                           w10=100 * w[:, 0][np.argmax(np.abs(w[:, 0]))], steps=steps, pin=pin,
                           sigma=sigma, mean=ratio.mean(), drop=drop, vtop=drop - vmid,
                           margin=vdd - 0.1 - drop - knees["c"]))

        for label, (vec, smallest) in OFF.items():
            off.append(dict(corner=name, cell=label, i=abs(op[vec][0]), share=100 * abs(op[vec][0]) / smallest))

    # REPORT
    L = []
    A = L.append
    A(f"# SKY130 topology study, decks topo_tt.sp topo_ss.sp topo_ff.sp mc_tt.sp mc_ss.sp mc_ff.sp")
    A(f"# {version}, one thread per deck, two decks at a time, run {date}")
    A("# models: sky130.lib.spice sections tt, ss, ff; Monte Carlo tt_mm, ss_mm, ff_mm (MC_MM_SWITCH=1,")
    A("# per-instance AGAUSS mismatch of vth0), .option seed=130, 40 samples per corner")
    A("")
    A("## UNIT MIRRORS")
    A("# err@1uA, worst: Iout/Iin - 1 in %, DUT fed by the complementary mirror of the same candidate")
    A("# (an ideal source drives that driver), output into the complementary mirror's input; worst is the")
    A("# signed value of largest magnitude over 13 log-spaced currents 10 nA..1 uA.")
    A("# settle: 1 % settling after 10 -> 100 nA, us from the step midpoint, final value 30 us after the")
    A("# step; 'driven' steps the driver's input, 'pin' steps the DUT pin (signoff form). os: overshoot,")
    A("# % of the step.")
    A(f"{'corner':8} {'cand':30} {'pol':4} {'err@1uA':>8} {'worst':>8} {'driven_us':>9} {'os%':>6} {'pin_us':>7} {'os%':>6}")
    for r in unit:
        A(f"{r['corner']:8} {r['cand'] + ' ' + UNITS[r['cand']]:30} {r['pol'] + 'mos':4} {r['g1']:8.3f} "
          f"{r['worst']:8.3f} {1e6 * r['driven']['settle']:9.3f} {r['driven']['os']:6.2f} "
          f"{1e6 * r['pin']['settle']:7.3f} {r['pin']['os']:6.2f}")
    notes = [(r, k) for r in unit for k in ("driven", "pin") if r[k]["note"]]
    for r, k in notes:
        A(f"# not settled: {r['corner']} {r['cand']} {r['pol']}mos {k}: {r[k]['note']}")
    A("")
    A("# Headroom at 2.41 uA: drop_p = VDD - V(in) of the PMOS cell (VSG of the diode, or VSG - VGS of the")
    A("# follower when buffered); V(in)_n = input node of the NMOS cell; VDSn,min = lowest NMOS output")
    A(f"# voltage with Iout within 1 % of its saturation line (fit {FIT[0]}..{FIT[1]} V);")
    A("# margin = VDD - 0.1 V - drop_p - VDSn,min. All in V.")
    A(f"{'corner':8} {'cand':30} {'drop_p':>7} {'V(in)_n':>7} {'VDSn,min':>8} {'margin':>7}")
    for r in unit:
        if r["pol"] == "n":
            A(f"{r['corner']:8} {r['cand'] + ' ' + UNITS[r['cand']]:30} {r['drop_p']:7.3f} {r['vin_n']:7.3f} "
              f"{r['knee']:8.3f} {r['margin']:7.3f}")
    A("")
    A("## TWIDDLE 12:17, PMOS, 17 INPUT UNITS AND FOUR 12-UNIT BRANCHES")
    A("# weight error w(I)/0.70711 - 1 in %, input from the drawn unit NMOS mirror (c), every branch into")
    A("# a unit NMOS mirror (c) input; w@1uA and w@10nA worst over the four branches, worst over 13")
    A("# currents and four branches. sigma: sigma/mean of branch 1's ratio at 100 nA, 40 samples.")
    A("# t x s^2: slowest 10 -> 100 nA settling (driven) x sigma^2, limit 2e-9 s.")
    A(f"{'corner':8} {'cand':36} {'w@10nA':>8} {'w@1uA':>8} {'worst':>8} {'sigma%':>7} {'mean':>8} {'t x s^2':>9}")
    for r in tw:
        ts = r["steps"][0]["settle"] * r["sigma"] ** 2
        A(f"{r['corner']:8} {r['cand'] + ' ' + TWIDDLES[r['cand']]:36} {r['w10']:8.3f} {r['w1']:8.3f} "
          f"{r['worst']:8.3f} {100 * r['sigma']:7.3f} {r['mean']:8.5f} {ts:9.2e}")
    A("")
    A("# 1 % settling of branch 1 in us (os: overshoot in % of the step), input stepped through the")
    A("# drawn unit NMOS mirror; pin: 10 -> 100 nA on the twiddle pin (signoff form).")
    A(f"{'corner':8} {'cand':36} " + " ".join(f"{s:>9} {'os%':>6}" for s in STEPS) + f" {'pin_us':>7}")
    for r in tw:
        cells = " ".join(f"{1e6 * s['settle']:9.3f} {s['os']:6.2f}" for s in r["steps"])
        A(f"{r['corner']:8} {r['cand'] + ' ' + TWIDDLES[r['cand']]:36} {cells} {1e6 * r['pin']['settle']:7.3f}")
    for r in tw:
        for s, name in zip(r["steps"] + [r["pin"]], STEPS + ["pin"]):
            if s["note"]:
                A(f"# not settled: {r['corner']} {r['cand']} {name}: {s['note']}")
    A("")
    A("# Input node at 2.41 uA: drop = VDD - V(in); top = VSD of the input top device (drop - mid node);")
    A("# margin = VDD - 0.1 V - drop - VDSn,min of the unit NMOS mirror (c). All in V.")
    A(f"{'corner':8} {'cand':36} {'drop':>7} {'top':>7} {'margin':>7}")
    for r in tw:
        A(f"{r['corner']:8} {r['cand'] + ' ' + TWIDDLES[r['cand']]:36} {r['drop']:7.3f} {r['vtop']:7.3f} {r['margin']:7.3f}")
    A("")
    A("## OFF CURRENT, ONE UNIT AT VGS = 0, DRAIN AT 0.8 V")
    A("# share = off current / smallest current of that unit (10 nA, or 10 nA / 17 for a twiddle unit), %")
    A(f"{'corner':8} {'unit':14} {'I_off_A':>10} {'share%':>8}")
    for r in off:
        A(f"{r['corner']:8} {r['cell']:14} {r['i']:10.3e} {r['share']:8.4f}")
    A("")
    A("## GATE AREA AND BIAS")
    for cell in ("unit_nmirror_a", "unit_pmirror_a", "unit_nmirror_c", "unit_pmirror_c", "unit_nmirror_d",
                 "unit_pmirror_d", "tw12_17_a", "tw12_17_s", "tw12_17_m", "tw12_17_b", "tw12_17_l", "tw12_17_p", "tw12_17_n"):
        A(f"{cell:16} active gate area {gate_area(cell):8.1f} um2")
    for what, (iref, ifol) in IBIAS.items():
        A(f"{what:16} ibias {1e6 * iref:5.1f} uA into the pin, {1e6 * ifol:5.1f} uA more drawn inside the cell")
    A("")

    # WORST CORNERS
    A("## WORST OVER THE FIVE CORNERS")
    for c in UNITS:
        for pol in "np":
            rr = [r for r in unit if r["cand"] == c and r["pol"] == pol]
            g1 = max(rr, key=lambda r: abs(r["g1"]))
            wo = max(rr, key=lambda r: abs(r["worst"]))
            dr = max(rr, key=lambda r: np.nan_to_num(r["driven"]["settle"], nan=1))
            pn = max(rr, key=lambda r: np.nan_to_num(r["pin"]["settle"], nan=1))
            A(f"unit {c} {pol}mos: err@1uA {g1['g1']:+.3f} % ({g1['corner']}), worst {wo['worst']:+.3f} % "
              f"({wo['corner']}), settle driven {1e6 * dr['driven']['settle']:.3f} us ({dr['corner']}), "
              f"pin {1e6 * pn['pin']['settle']:.3f} us ({pn['corner']})")
        hm = min((r for r in unit if r["cand"] == c and r["pol"] == "n"), key=lambda r: r["margin"])
        A(f"unit {c}: headroom margin {1000 * hm['margin']:.0f} mV ({hm['corner']})")
    for c in TWIDDLES:
        rr = [r for r in tw if r["cand"] == c]
        wo = max(rr, key=lambda r: abs(r["worst"]))
        sg = max(rr, key=lambda r: r["sigma"])
        s10 = max(rr, key=lambda r: np.nan_to_num(r["steps"][0]["settle"], nan=1))
        s1u = max(((r, s) for r in rr for s in r["steps"][1:]),
                  key=lambda rs: np.nan_to_num(rs[1]["settle"], nan=1))
        osm = max(((r, s) for r in rr for s in r["steps"]), key=lambda rs: np.nan_to_num(rs[1]["os"], nan=1e3))
        hm = min(rr, key=lambda r: r["margin"])
        A(f"twiddle {c}: worst weight {wo['worst']:+.3f} % ({wo['corner']}), sigma {100 * sg['sigma']:.3f} % "
          f"({sg['corner']}), settle 10->100n {1e6 * s10['steps'][0]['settle']:.3f} us ({s10['corner']}), "
          f"to/from 1u {1e6 * s1u[1]['settle']:.3f} us ({s1u[0]['corner']}), overshoot {osm[1]['os']:.2f} % "
          f"({osm[0]['corner']}), headroom margin {1000 * hm['margin']:.0f} mV ({hm['corner']})")

    open(os.path.join(HERE, "results.txt"), "w").write("\n".join(L) + "\n")
    print("\n".join(L))
    STUDY.clean()


if __name__ == "__main__":
    main()
