#!/usr/bin/env python3
import os
import shutil
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "harness"))
import lc  # noqa: E402

# The harness's one-deck-per-corner run did not converge on these cells in the time available (its
# first DC point fell through gmin and source stepping, and the ss_hot Monte Carlo deck stalled in
# gmin stepping), so this script writes the same benches from lc.py's Deck class into smaller decks,
# one per kind of figure, and reads them with lc.py's own measures.

RUN = os.path.join(HERE, "run", "record")
FILLED = []
TARGETS = []


def deck_dc(name, lib, temp, vdd, ibias):
    deck = lc.Deck(ibias)
    deck.lines = [f"Vdd vdd 0 {vdd}", f"Vterm term 0 {vdd / 2:g}", "Vctl ctl 0 12", "Vsw vsw 0 0",
                  "Bswp vswp 0 V=v(vdd)-v(vsw)", ""]
    deck.bench("n", "n", ("B", "I=1e-8*pow(10,v(ctl)/6)"))
    deck.bench("p", "p", ("B", "I=1e-8*pow(10,v(ctl)/6)"))
    deck.bench("hn", "n", ("I", "2.41u"), out="vsw")
    deck.bench("hp", "p", ("I", "2.41u"), out="vswp")
    dc = "i(vni) i(vno) i(vpi) i(vpo) v(inn) v(outn) v(inp) v(outp)"
    # The sweep runs down from 1 uA, because the first point at 10 nA fell through gmin and source
    # stepping into ngspice's transient operating point, which had not settled.
    ctl = [*lc.control(temp), "dc vctl 12 0 -1", f"wrdata {name}_dc.txt {dc}",
           f"alter vctl dc={lc.CTL_241}", "op", f"wrdata {name}_op.txt {dc}",
           f"dc vsw 0 {vdd} {lc.KNEE_STEP}", f"wrdata {name}_hr.txt i(vhno) i(vhpo)", ".endc", ".end"]
    return lc.head("DC and headroom", lib, temp, vdd) + [""] + deck.lines + [""] + ctl


def deck_points(name, lib, temp, vdd, ibias):
    """The 13 currents and 2.41 uA as separate operating points, each solved from the start."""
    deck = lc.Deck(ibias)
    deck.lines = [f"Vdd vdd 0 {vdd}", f"Vterm term 0 {vdd / 2:g}", "Vctl ctl 0 0", ""]
    deck.bench("n", "n", ("B", "I=1e-8*pow(10,v(ctl)/6)"))
    deck.bench("p", "p", ("B", "I=1e-8*pow(10,v(ctl)/6)"))
    dc = "v(ctl) i(vni) i(vno) i(vpi) i(vpo) v(inn) v(outn) v(inp) v(outp)"
    ctl = [*lc.control(temp)]
    for k in range(lc.POINTS):
        ctl += [f"alter vctl dc={k}", "op", f"wrdata {name}_pt{k}.txt {dc}"]
    ctl += [f"alter vctl dc={lc.CTL_241}", "op", f"wrdata {name}_op.txt {dc}", ".endc", ".end"]
    return lc.head("DC points", lib, temp, vdd) + [""] + deck.lines + [""] + ctl


def deck_steps(name, lib, temp, vdd, ibias, pol):
    deck = lc.Deck(ibias)
    deck.lines = [f"Vdd vdd 0 {vdd}", f"Vterm term 0 {vdd / 2:g}", ""]
    for j, (a, b) in enumerate(lc.STEPS):
        deck.bench(f"s{j}{pol}", pol, ("I", f"PULSE({a} {b} 1u 10n 10n 1 2)"))
    steps = " ".join(f"i(vs{j}{pol}o)" for j in range(len(lc.STEPS)))
    ctl = [*lc.control(temp), "tran 10n 31.005u 0 10n", f"wrdata {name}_tr{pol}.txt {steps}", ".endc", ".end"]
    return lc.head(f"steps, {pol}", lib, temp, vdd) + [""] + deck.lines + [""] + ctl


def deck_loop(name, lib, temp, vdd, ibias, loops, k, j):
    deck = lc.Deck(ibias)
    deck.lines = [f"Vdd vdd 0 {vdd}", f"Vterm term 0 {vdd / 2:g}", ""]
    loop = loops[k]
    label = lc.LOOP_INPUTS[j][0]
    tag = f"g{k}x{j}"
    deck.bench(tag, loop["polarity"], ("I", label), dut=loop["cell"])
    # lc.py's loop deck puts lf and lb after in and out, while the variant's ports end with them
    # (in out ibias VDD VSS lf lb), so the DUT line is written here in the port order.
    dut = [k for k, line in enumerate(deck.lines) if line.startswith(f"X{tag}U ")]
    assert len(dut) == 1
    deck.lines[dut[0]] = deck.lines[dut[0]].replace(f" vdd 0 {loop['cell']}", f" vdd 0 lf{tag} lb{tag} {loop['cell']}")
    deck.lines += [f"L{tag} lb{tag} lf{tag} 1e9", f"C{tag} lf{tag} ac{tag} 1", f"V{tag}A ac{tag} 0 dc 0 ac 1"]
    ctl = [*lc.control(temp), "op", f"print v(lb{tag}) v(in{tag})", "ac dec 20 1 1e10", f"wrdata {name}_loop{k}_{j}.txt v(lb{tag}) v(lf{tag})", ".endc", ".end"]
    return lc.head("loop gain", lib, temp, vdd) + [""] + deck.lines + [""] + ctl


def write(decks, root):
    for deck, lines in decks:
        with open(os.path.join(RUN, deck), "w") as f:
            f.write("\n".join(lines).replace("{PDK_ROOT}", root) + "\n")


def main(kinds):
    attempt, text, cells = lc.read_attempt(HERE)
    ibias = float(attempt["ibias_ua"])
    loops = attempt.get("loop", [])
    root = lc.pdk_root()
    os.makedirs(RUN, exist_ok=True)
    shutil.copy(os.path.join(HERE, "cells.spice"), RUN)
    with open(os.path.join(RUN, "feed.spice"), "w") as f:
        f.write("* unit_pmirror_c of study/topology_sg13g2/cells.spice, renamed by lc.py\n" + lc.feed_cell() + "\n")
    decks = []
    only = [k.split("=")[1].split(",") for k in kinds if k.startswith("corners=")]
    for name, lib, temp, vdd in lc.CORNERS:
        if only and name not in only[0]:
            continue
        if "dc" in kinds:
            decks.append((f"dc_{name}.sp", deck_dc(name, lib, temp, vdd, ibias)))
        if "points" in kinds:
            decks.append((f"points_{name}.sp", deck_points(name, lib, temp, vdd, ibias)))
        if "loop" in kinds:
            decks += [(f"loop{k}{j}_{name}.sp", deck_loop(name, lib, temp, vdd, ibias, loops, k, j))
                      for k in range(len(loops)) for j in range(len(lc.LOOP_INPUTS))]
        if "start" in kinds:
            decks.append((f"start_{name}.sp", lc.start_deck(name, lib, temp, vdd, ibias)))
        if "steps" in kinds:
            decks += [(f"steps{pol}_{name}.sp", deck_steps(name, lib, temp, vdd, ibias, pol)) for pol in "np"
                      if f"steps{pol}" in kinds or not any(k.startswith("steps") and k != "steps" for k in kinds)]
        if "mc" in kinds:
            decks.append((f"mc_{name}.sp", lc.mc_deck(name, lib, temp, vdd, ibias)))
    write(decks, root)
    lc.run_decks(RUN, [d for d, _ in decks])


# MEASURES

def read(name, suffix, deck):
    path = os.path.join(RUN, f"{name}_{suffix}.txt")
    if not os.path.isfile(path):
        return None
    return lc.vectors(path, deck)


KEYS = "i(vni) i(vno) i(vpi) i(vpo) v(inn) v(outn) v(inp) v(outp)".split()


def errors(row):
    return np.array([row["i(vno)"] / row["i(vni)"] - 1, row["i(vpo)"] / row["i(vpi)"] - 1])


def sweep(name):
    """Gain vectors at the 13 currents from two solves, the DC sweep and a separate operating point.

    ngspice lands some solves on its transient operating point, which has not settled (the N and P
    errors then come out large and opposite). Where the two solves differ by more than 0.05 % the one
    closer to the mean of its neighbours is taken, and the point is listed in the file's head.
    """
    points = [read(name, f"pt{k}", f"points_{name}.sp") for k in range(lc.POINTS)]
    swept = read(name, "dc", f"dc_{name}.sp")
    if not swept and not any(points):
        return None
    solves = []
    for k in range(lc.POINTS):
        found = []
        if swept and k in list(swept[1]):
            j = list(swept[1]).index(k)
            found.append({key: swept[0][key][j] for key in KEYS})
        if points[k]:
            found.append({key: points[k][0][key][0] for key in KEYS})
        if not found:
            raise lc.HarnessError(f"{name}: no solve at ctl = {k}")
        solves.append(found)
    rows = [found[0] if len(found) == 1 else None for found in solves]
    for k, found in enumerate(solves):
        if len(found) == 2 and np.max(np.abs(errors(found[0]) - errors(found[1]))) <= 5e-4:
            rows[k] = found[0]
    for k, found in enumerate(solves):
        if rows[k] is None:
            near = [errors(rows[i]) for i in (k - 1, k + 1) if 0 <= i < lc.POINTS and rows[i] is not None]
            if not near:
                raise lc.HarnessError(f"{name}: the two solves differ at ctl = {k} and no neighbour decides")
            mean = np.mean(near, axis=0)
            rows[k] = min(found, key=lambda row: np.max(np.abs(errors(row) - mean)))
            FILLED.append(f"{name} at {10 * 10 ** (k / 6):.1f} nA")
    dc = {key: np.array([row[key] for row in rows]) for key in KEYS}
    return dc, np.arange(lc.POINTS, dtype=float)


def measure(name, vdd, loops):
    r = {}
    found = sweep(name)
    op = read(name, "op", f"dc_{name}.sp")
    if found and op:
        dc, ctl = found
        op = op[0]
        if len(ctl) != lc.POINTS or ctl[0] != 0 or ctl[-1] != 12:
            raise lc.HarnessError(f"{name}: the gain sweep ran {len(ctl)} points from {ctl[0]} to {ctl[-1]}")
        currents = 1e-8 * 10 ** (ctl / 6)
        hr = read(name, "hr", f"dc_{name}.sp")
        for pol in "np":
            err = 100 * (dc[f"i(v{pol}o)"] / dc[f"i(v{pol}i)"] - 1)
            w, k = lc.worst(err)
            r[pol, "g1"], r[pol, "worst"], r[pol, "worst_at"] = err[-1], w, currents[k] * 1e9
            r[pol, "vin10"] = dc[f"v(in{pol})"][0]
            r[pol, "vin241"] = op[f"v(in{pol})"][0]
            if hr:
                vload = op[f"v(out{pol})"][0] if pol == "n" else vdd - op[f"v(out{pol})"][0]
                r[pol, "knee"] = lc.knee_at_load(hr[1], hr[0][f"i(vh{pol}o)"], vload)
        if hr:
            r["m_np"] = r["p", "vin241"] - r["n", "knee"] - lc.MARGIN
            r["m_pn"] = vdd - r["n", "vin241"] - r["p", "knee"] - lc.MARGIN
    for pol in "np":
        tr = read(name, f"tr{pol}", f"steps{pol}_{name}.sp")
        if tr:
            tr, t = tr
            for j in range(len(lc.STEPS)):
                try:
                    r[pol, "step", j] = lc.step(t, tr[f"i(vs{j}{pol}o)"])
                except lc.NotSettled:
                    r[pol, "step", j] = "not settled"
    start = read(name, "start", f"start_{name}.sp")
    if start:
        sop, _ = read(name, "startop", f"start_{name}.sp")
        st, ts = start
        for label, current in lc.START_INPUTS:
            for pol in "np":
                key = f"i(vu{label.replace('.', '')}{pol}o)"
                target = sop[key][0]
                # The start deck's own operating point can land on ngspice's unsettled transient
                # operating point, so the target is checked against the DC record at that input.
                if found:
                    k = 0 if current < 1e-7 else lc.POINTS - 1
                    settled = dc[f"i(v{pol}o)"][k]
                    if abs(target / settled - 1) > 0.01:
                        TARGETS.append(f"{name} {pol.upper()} {label}A ({target:.4g} A against {settled:.4g} A)")
                        target = settled
                try:
                    r[pol, "start", label] = lc.arrival(ts, st[key], target) * 1e6
                except lc.NotSettled:
                    r[pol, "start", label] = "no start"
    for k in range(len(loops)):
        for j in range(len(lc.LOOP_INPUTS)):
            path = os.path.join(RUN, f"{name}_loop{k}_{j}.txt")
            if os.path.isfile(path):
                r["loop", k, j] = lc.margin(*lc.read_ac(path))
    mc = read(name, "mc", f"mc_{name}.sp")
    if mc:
        mc, _ = mc
        for pol in "np":
            ratio = np.array([mc[f"i(vm{s}{pol}o)"][0] / mc[f"i(vm{s}{pol}i)"][0] for s in range(lc.SAMPLES)])
            r[pol, "mc_mean"] = np.mean(ratio)
            r[pol, "mc_sigma"] = 100 * np.std(ratio, ddof=1) / np.mean(ratio)
    return r


# REPORT

def cell(r, key, fmt):
    value = r.get(key, "not run")
    if isinstance(value, str):
        return value
    if isinstance(value, tuple) and len(value) == 3 and isinstance(value[2], int):
        return lc.fmt_step(value)
    if isinstance(value, tuple):
        return lc.fmt_loop(value)
    return format(value, fmt)


def report():
    attempt, text, cells = lc.read_attempt(HERE)
    loops = attempt.get("loop", [])
    names = [c[0] for c in lc.CORNERS]
    R = {name: measure(name, vdd, loops) for name, lib, temp, vdd in lc.CORNERS}
    pols = (("n", "N"), ("p", "P"))
    L = [f"# Low-current end at 125 C: {attempt['name']}, 2026-12-20, {lc.ngspice_version()}, one thread per deck",
         "# written by study/low_current_125c/drain_equalised/record.py with the benches and measures of",
         "# harness/lc.py, split into one deck per kind of figure (decks run/record/*_CORNER.sp); not lc.py's own run",
         f"# models cornerMOSlv.lib mos_tt / mos_ss / mos_ff (Monte Carlo: the *_mismatch sections, .option seed={lc.SEED}), cornerCAP.lib cap_typ",
         f"# ibias {attempt['ibias_ua']:g} uA into every cell, each from its own copy of unit_pmirror_c fed by an ideal reference",
         "# N = lc_nmirror driven by lc_pmirror, P = lc_pmirror driven by lc_nmirror; each output into the input of",
         "# the complementary cell, whose output is at VDD/2; currents read at the DUT pins. 'not run' = deck not run.",
         "# Monte Carlo from lc.py's own mc decks (its run of 2026-12-20, stopped); the ss_hot deck stalled in gmin stepping.",
         *([f"# DC: each current solved twice (DC sweep down from 1 uA, and its own operating point); where the two differ the one nearer its neighbours is taken: {', '.join(FILLED)}"] if FILLED else []),
         *([f"# START-UP: operating point replaced by the DC record's output where they differ by more than 1 %: {', '.join(TARGETS)}"] if TARGETS else []),
         "", lc.row("corner", names, ""), ""]

    def rows(entries):
        for label, key, fmt in entries:
            for pol, P in pols:
                L.append(lc.row(f"{label} {P}", [cell(R[c], (pol, key), fmt) for c in names], ""))

    L.append("# DC: error Iout/Iin - 1 in %; range = signed worst over 13 currents 10 nA..1 uA, at the current in nA")
    rows([("error at 1 uA, %", "g1", "+.3f"), ("range error, %", "worst", "+.3f"), ("range error at, nA", "worst_at", ".1f")])
    L.append("")
    L.append("# HEADROOM: input pin voltage to VSS with the real driver; knee at 2.41 uA from the DUT's own rail,")
    L.append("# lowest output voltage with Iout within 1 % of Iout at the load's voltage; margins judged at ss_cold")
    rows([("input at 10 nA, V", "vin10", ".4f"), ("input at 2.41 uA, V", "vin241", ".4f"), ("knee at 2.41 uA, V", "knee", ".4f")])
    L.append(lc.row("m_np = Vin_p - knee_n - 0.1, V", [cell(R[c], "m_np", "+.3f") for c in names], ""))
    L.append(lc.row("m_pn = VDD - Vin_n - knee_p - 0.1, V", [cell(R[c], "m_pn", "+.3f") for c in names], ""))
    L.append("")
    L.append("# SETTLING: 1 % settling in us from the step's midpoint / overshoot in % of the step / band exits,")
    L.append("# step into the driver's input reference, final value 30 us after the step")
    for j, (a, b) in enumerate(lc.STEPS):
        for pol, P in pols:
            L.append(lc.row(f"{a}A -> {b}A {P}", [cell(R[c], (pol, "step", j), "") for c in names], ""))
    L.append("")
    L.append(f"# START-UP: supply 0 -> VDD in {lc.T_RAMP * 1e6:g} us from every node at 0, time in us from the ramp's end")
    L.append(f"# until the output stays within 1 % of its operating point; 'no start' if not within {lc.T_START_WINDOW * 1e6:g} us")
    for label, _ in lc.START_INPUTS:
        for pol, P in pols:
            L.append(lc.row(f"input {label}A {P}", [cell(R[c], (pol, "start", label), ".2f") for c in names], ""))
    L.append("")
    L.append("# LOOP GAIN T = -v(lb)/v(lf): unity-gain frequency in MHz / phase margin in deg; with no crossing")
    L.append("# the loop gain at 1 Hz")
    for k, loop in enumerate(loops):
        for j, (label, _) in enumerate(lc.LOOP_INPUTS):
            L.append(lc.row(f"{loop['name']} {loop['polarity'].upper()} {label}A",
                            [cell(R[c], ("loop", k, j), "") for c in names], ""))
    L.append("")
    L.append(f"# MONTE CARLO: {lc.SAMPLES} copies of each bench at 100 nA, mean and sigma/mean of Iout/Iin")
    for pol, P in pols:
        L.append(lc.row(f"mean {P}", [cell(R[c], (pol, "mc_mean"), ".5f") for c in names], ""))
    for pol, P in pols:
        L.append(lc.row(f"sigma/mean, % {P}", [cell(R[c], (pol, "mc_sigma"), ".3f") for c in names], ""))
    L.append("")
    L.append("# COST: gate area = sum of w l m over MOS instances, MOS count = sum of m, MIM area, bias into ibias")
    for name in ("lc_nmirror", "lc_pmirror"):
        gate, count, cap = lc.cost(cells, name)
        L.append(f"{name:12} gate area {gate:8.2f} um2  MOS {count:5.0f}  MIM {cap:8.1f} um2  ibias {attempt['ibias_ua']:g} uA")
    with open(os.path.join(HERE, "results.txt"), "w") as f:
        f.write("\n".join(L) + "\n")
    print("\n".join(L))


if __name__ == "__main__":
    if sys.argv[1:] == ["report"]:
        report()
    else:
        main(sys.argv[1:])
