#!/usr/bin/env python3
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# SIZES
# w, l in um; unit (w, l, parallel, series), the others (w, l, series)
NMIRROR = dict(unit=(20, 0.13, 1, 8), cascode=(0.3, 0.13),
               pair=(1, 4, 1), load=(6, 0.13, 10), bias=(1, 2, 2), cap=20)
PMIRROR = dict(unit=(4, 2, 6, 1), cascode=(1, 1),
               pair=(1, 0.13, 16), load=(4, 2, 1), bias=(1, 2, 2), cap=20)


def device(name, drain, gate, source, bulk, model, w, l, m=1):
    return f"XM{name} {drain} {gate} {source} {bulk} {model} w={w:g}u l={l:g}u ng=1 m={m}"


def stack(name, drain, gate, source, bulk, model, w, l, count):
    """One device made of count fingers in series with a common gate, each its own instance."""
    if count == 1:
        return [device(name, drain, gate, source, bulk, model, w, l)]
    nodes = [drain] + [f"{name.lower()}_{k}" for k in range(1, count)] + [source]
    return [device(f"{name}{k}", nodes[k], gate, nodes[k + 1], bulk, model, w, l) for k in range(count)]


def fingers(name, drain, gate, source, bulk, model, w, l, count, series=1):
    """count parallel devices, each a stack of series fingers."""
    L = []
    for k in range(1, count + 1):
        L += stack(f"{name}{k}", drain, gate, source, bulk, model, w, l, series)
    return L


def amplifier(p, rail, other, pair_model, load_model, plus, minus, out):
    """Two-stage amplifier: pair into a mirror load, common-source second stage, Miller capacitor.

    The output falls when minus rises. Rail is the pair's supply side (VDD for a PMOS pair).
    """
    aw, al, ak = p["pair"]
    lw, ll, lk = p["load"]
    pair_bulk = rail if pair_model == PMOS else "VSS"
    L = ["* first stage"]
    L += stack("PA", "da", minus, "tail", pair_bulk, pair_model, aw, al, ak)
    L += stack("PB", "n1", plus, "tail", pair_bulk, pair_model, aw, al, ak)
    L += stack("LA", "da", "da", other, other, load_model, lw, ll, lk)
    L += stack("LB", "n1", "da", other, other, load_model, lw, ll, lk)
    L += ["* second stage"]
    L += stack("SA", out, "n1", other, other, load_model, lw, ll, lk)
    L += stack("SB", out, "n1", other, other, load_model, lw, ll, lk)
    L += [f"XCM n1 {out} cap_cmim w={p['cap']:g}u l={p['cap']:g}u"]
    return L


def nmirror(name, gate="g", amp="g", extra=""):
    p = NMIRROR
    w, l, k, series = p["unit"]
    bw, bl, bm = p["bias"]
    L = [f".subckt {name} in out ibias VDD VSS{extra}", "* mirror"]
    L += fingers("I", "in", "in", "VSS", "VSS", NMOS, w, l, k, series)
    L += fingers("O", "xo", "in", "VSS", "VSS", NMOS, w, l, k, series)
    L += [device("C", "out", gate, "xo", "VSS", NMOS, *p["cascode"])]
    L += amplifier(p, "VDD", "VSS", PMOS, NMOS, "in", "xo", amp)
    L += ["* bias",
          device("SL", amp, "pb", "VDD", "VDD", PMOS, bw, bl, bm),
          device("T", "tail", "pb", "VDD", "VDD", PMOS, bw, bl, bm),
          device("BD", "ibias", "ibias", "VSS", "VSS", NMOS, bw, bl, bm),
          device("BN", "pb", "ibias", "VSS", "VSS", NMOS, bw, bl, bm),
          device("BP", "pb", "pb", "VDD", "VDD", PMOS, bw, bl, bm),
          f".ends {name}", ""]
    return L


def pmirror(name, gate="g", amp="g", extra=""):
    p = PMIRROR
    w, l, k, series = p["unit"]
    bw, bl, bm = p["bias"]
    L = [f".subckt {name} in out ibias VDD VSS{extra}", "* mirror"]
    L += fingers("I", "in", "in", "VDD", "VDD", PMOS, w, l, k, series)
    L += fingers("O", "xo", "in", "VDD", "VDD", PMOS, w, l, k, series)
    L += [device("C", "out", gate, "xo", "xo", PMOS, *p["cascode"])]
    L += amplifier(p, "VSS", "VDD", NMOS, PMOS, "in", "xo", amp)
    L += ["* bias",
          device("SL", amp, "ibias", "VSS", "VSS", NMOS, bw, bl, bm),
          device("T", "tail", "ibias", "VSS", "VSS", NMOS, bw, bl, bm),
          device("BD", "ibias", "ibias", "VSS", "VSS", NMOS, bw, bl, bm),
          f".ends {name}", ""]
    return L


def cells():
    L = ["* written by make_cells.py; edit the sizes there, not this file", ""]
    L += ["* NMOS MIRROR"] + nmirror("lc_nmirror")
    L += ["* PMOS MIRROR"] + pmirror("lc_pmirror")
    L += ["* LOOPS OPENED AT THE CASCODE GATE (lf) AND THE AMPLIFIER OUTPUT (lb)"]
    L += nmirror("lc_nmirror_cascode", gate="lf", amp="lb", extra=" lf lb")
    L += pmirror("lc_pmirror_cascode", gate="lf", amp="lb", extra=" lf lb")
    return L


def override(text):
    """Scratch sizes from the command line, for example n.unit=20,0.13,2,4."""
    for item in text:
        key, value = item.split("=")
        table = NMIRROR if key.startswith("n.") else PMIRROR
        numbers = tuple(float(v) if "." in v else int(v) for v in value.split(","))
        table[key[2:]] = numbers if len(numbers) > 1 else numbers[0]


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "cells.spice")
    override(sys.argv[2:])
    with open(out, "w") as f:
        f.write("\n".join(cells()))
