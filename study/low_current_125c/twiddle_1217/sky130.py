#!/usr/bin/env python3
import argparse
import datetime
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "..", ".."))
import twiddle  # noqa: E402
from twiddle import BRANCHES, BRANCH_UNITS, INPUT_UNITS, lc, HarnessError  # noqa: E402

from sutmirrorlib import describe, mos, netlist  # noqa: E402
from sutmirrorlib.kits import sky130 as kit  # noqa: E402

LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = [("tt", "tt", 27, 1.8), ("ss_cold", "ss", -40, 1.6), ("ss_hot", "ss", 125, 1.6),
           ("ff_cold", "ff", -40, 1.95), ("ff_hot", "ff", 125, 1.95)]
NFET, PFET, MIM = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"
IBIAS = 0.1                     # uA

# unit of the drawn SKY130 unit_pmirror, one finger each
BOTTOM = (6.0, 3.0)
TOP = (1.5, 0.5)

# amplifier, bias and reference, (w, l, m) in um
AMPLIFIER = {"pair": (0.42, 8.0, 1), "load": (8.0, 0.5, 1), "bias": (1.0, 4.0, 1), "tail": (1.0, 4.0, 4),
             "diode": (0.5, 4.0, 1), "follower": (0.5, 4.0, 64)}
COMPENSATION = (30.0, 30.0)     # in to g
INPUT_CAP = (7.0, 7.0)          # in to VDD


def junction(w, l):
    """ad, as, pd, ps of one finger inside a row, its strips shared with its neighbours."""
    device = describe.Device(name="M", kind="pmos", d="D", g="G", s="S", b="B", size="x", w=w, l=l, m=2)
    gates = [("DUMMY", l, "G", "bar"), ("M", l, "G", "bar"), ("M", l, "G", "bar"), ("DUMMY", l, "G", "bar")]
    found = netlist.junctions(kit, w, [(["S", "S", "D", "S", "S"], gates)], {"M": device})["M"]
    return " ".join(f"{key}={netlist.fmt(found[key], 6)}" for key in ("ad", "as", "pd", "ps"))


def fet(name, d, g, s, b, model, size):
    w, l, m = size if len(size) == 3 else (*size, 1)
    return f"{name} {d} {g} {s} {b} {model} w={netlist.fmt(w)} l={netlist.fmt(l)} m={m} {junction(w, l)}"


def cap(name, a, b, size):
    return f"{name} {a} {b} {MIM} w={netlist.fmt(size[0])} l={netlist.fmt(size[1])}"


def twiddle_cell(name="lc_twiddle", loop=False, compensation=COMPENSATION):
    xi_signal, xi_sense = ("lb", "lf") if loop else ("xi", "xi")
    A = AMPLIFIER
    L = [f".subckt {name} {' '.join(twiddle.TWIDDLE_PORTS)}{' lf lb' if loop else ''}", "* input units"]
    for u in range(INPUT_UNITS):
        L += [fet(f"XMI0_u{u}", xi_signal, "g", "VDD", "VDD", PFET, BOTTOM),
              fet(f"XMCI0_u{u}", "in", "in", xi_signal, "VDD", PFET, TOP)]
    for b in range(1, BRANCHES + 1):
        L.append(f"* branch {b}")
        for u in range(BRANCH_UNITS):
            L += [fet(f"XMO0_b{b}u{u}", f"xo{b}", "g", "VDD", "VDD", PFET, BOTTOM),
                  fet(f"XMCO0_b{b}u{u}", f"o{b}", "in", f"xo{b}", "VDD", PFET, TOP)]
    L += ["* amplifier",
          fet("XMA1", "a", xi_sense, "t", "VSS", NFET, A["pair"]),
          fet("XMA2", "g", "ref", "t", "VSS", NFET, A["pair"]),
          fet("XMA3", "a", "a", "VDD", "VDD", PFET, A["load"]),
          fet("XMA4", "g", "a", "VDD", "VDD", PFET, A["load"]),
          "* bias and reference",
          fet("XMB1", "ibias", "ibias", "VSS", "VSS", NFET, A["bias"]),
          fet("XMB4", "t", "ibias", "VSS", "VSS", NFET, A["tail"]),
          fet("XMB2", "pb", "ibias", "VSS", "VSS", NFET, A["bias"]),
          fet("XMB3", "pb", "pb", "VDD", "VDD", PFET, A["bias"]),
          fet("XMR1", "ra", "ibias", "VSS", "VSS", NFET, A["bias"]),
          fet("XMR2", "ra", "ra", "VDD", "VDD", PFET, A["diode"]),
          fet("XMR3", "VSS", "ra", "ref", "VDD", PFET, A["follower"]),
          fet("XMR4", "ref", "pb", "VDD", "VDD", PFET, A["bias"]),
          cap("XCC", "in", "g", compensation),
          cap("XCN", "in", "VDD", INPUT_CAP)]
    return L + [f".ends {name}"]


def library_cells():
    text = ""
    for cell in ("unit_nmirror", "unit_pmirror"):
        text += netlist.subckt(describe.load_cell(cell, "sky130")) + "\n"
    return text


# BENCHES

def bench(L, tag, source, cell="lc_twiddle", loop=""):
    """Twiddle driven by the drawn unit_nmirror from an ideal reference, every branch into its own
    unit_nmirror input parked at VDD/2, ibias from a drawn unit_pmirror copy of an ideal reference."""
    L.append(f"{source[0]}{tag} vdd d{tag} {source[1]}")
    L.append(f"X{tag}D d{tag} dout{tag} vdd 0 unit_nmirror")
    L.append(f"V{tag}I in{tag} dout{tag} 0")
    L += [f"Ib{tag} f{tag} 0 {IBIAS:g}u", f"XF{tag} f{tag} b{tag} vdd 0 unit_pmirror"]
    outs = " ".join(f"o{b}{tag}" for b in range(1, BRANCHES + 1))
    L.append(f"X{tag}T in{tag} {outs} b{tag} vdd 0{loop} {cell}")
    for b in range(1, BRANCHES + 1):
        L.append(f"V{tag}O{b} o{b}{tag} l{b}{tag} 0")
        L.append(f"X{tag}L{b} l{b}{tag} term vdd 0 unit_nmirror")


def head(title, lib, temp, vdd, mc=False, seed=lc.SEED):
    L = [f"* 12:17 twiddle of the regulated input on SKY130, {title}, {lib}, {temp} C, {vdd} V",
         "* written by study/low_current_125c/twiddle_1217/sky130.py",
         f".lib {{PDK_ROOT}}/{LIB} {lib}{'_mm' if mc else ''}"]
    if mc:
        L.append(f".option seed={seed}")
    return L + [lc.OPTIONS, ".include cells.spice"]


def control(temp):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"option temp={temp}"]


def supplies(vdd):
    return [f"Vdd vdd 0 {vdd}", f"Vterm term 0 {vdd / 2:g}"]


def dc_deck(name, lib, temp, vdd, steps=True):
    L = supplies(vdd) + ["Vctl ctl 0 12", "", "* DC"]
    bench(L, "w", ("B", "I=1e-8*pow(10,v(ctl)/6)"))
    for j, (a, b) in enumerate(lc.STEPS if steps else []):
        L.append(f"* STEP {a} TO {b}")
        bench(L, f"s{j}", ("I", f"PULSE({a} {b} 1u 10n 10n 1 2)"))
    ctl = [*control(temp), "dc vctl 0 12 1", f"wrdata {name}_dc.txt {' '.join(twiddle.probes('w'))}"]
    if steps:
        vectors = " ".join(p for j in range(len(lc.STEPS)) for p in twiddle.probes(f"s{j}"))
        ctl += [f"tran 10n {twiddle.STEP_WINDOW} 0 10n", f"wrdata {name}_tr.txt {vectors}"]
    return head("DC and steps", lib, temp, vdd) + [""] + L + [""] + ctl + [".endc", ".end"]


def mc_deck(name, lib, temp, vdd, samples=lc.SAMPLES, seed=lc.SEED):
    L = supplies(vdd) + [""]
    for s in range(samples):
        bench(L, f"m{s}", ("I", f"{lc.MC_INPUT:g}"))
    vectors = " ".join(f"i(vm{s}i) i(vm{s}o1)" for s in range(samples))
    ctl = [*control(temp), "op", f"wrdata {name}_mc.txt {vectors}", ".endc", ".end"]
    return head("Monte Carlo at 100 nA", lib, temp, vdd, mc=True, seed=seed) + [""] + L + [""] + ctl


def loop_deck(name, lib, temp, vdd):
    L = supplies(vdd) + [""]
    for j, label in enumerate(lc.LOOP_INPUTS):
        tag = f"g{j}"
        bench(L, tag, ("I", label), cell="lc_twiddle_loop", loop=f" lf{tag} lb{tag}")
        L += [f"L{tag} lb{tag} lf{tag} 1e9", f"C{tag} lf{tag} ac{tag} 1", f"V{tag}A ac{tag} 0 dc 0 ac 1"]
    ctl = [*control(temp), "ac dec 20 1 1e10"]
    for j in range(len(lc.LOOP_INPUTS)):
        ctl.append(f"wrdata {name}_loop{j}.txt v(lbg{j}) v(lfg{j})")
    return head("loop gain", lib, temp, vdd) + [""] + L + [""] + ctl + [".endc", ".end"]


# RUN

def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not os.path.isfile(os.path.join(root, LIB)):
        raise HarnessError(f"no sky130A under PDK_ROOT={root!r} (missing {LIB})")
    return root


def build(run, compensation=COMPENSATION, keep=False):
    os.makedirs(run, exist_ok=True)
    for item in [] if keep else os.listdir(run):
        os.remove(os.path.join(run, item))
    lines = twiddle_cell(compensation=compensation) + [""] + twiddle_cell("lc_twiddle_loop", True, compensation)
    with open(os.path.join(run, "cells.spice"), "w") as f:
        f.write("* written by study/low_current_125c/twiddle_1217/sky130.py\n" + library_cells()
                + "\n".join(lines) + "\n")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", help="comma-separated corners of a scouting run, written to run/sky130/partial.txt")
    parser.add_argument("--only", default="dc,steps,mcsplit,loop")
    parser.add_argument("--jobs", type=int, default=lc.JOBS, help="ngspice runs at once")
    parser.add_argument("--run", default=os.path.join(HERE, "run", "sky130"), help="scratch folder of the decks")
    parser.add_argument("--keep", action="store_true", help="add decks to RUN without clearing it")
    parser.add_argument("--collect", action="store_true",
                        help="run nothing, report what RUN holds into results_sky130.txt")
    parser.add_argument("--set", action="append", default=[],
                        help="scouting override of a size, as pair=W/L/M, load=..., tail=..., cc=W/L, cn=W/L, top=W/L")
    args = parser.parse_args()
    for item in args.set:
        key, text = item.split("=")
        numbers = tuple(float(x) for x in text.split("/"))
        if key in AMPLIFIER:
            AMPLIFIER[key] = (numbers[0], numbers[1], int(numbers[2]))
        else:
            globals()[{"cc": "COMPENSATION", "cn": "INPUT_CAP", "top": "TOP", "bottom": "BOTTOM"}[key]] = numbers
    kinds = set(args.only.split(","))
    corners = [c for c in CORNERS if args.corners is None or c[0] in args.corners.split(",")]
    root = pdk_root()
    version = lc.ngspice_version()
    run = args.run
    if args.collect:
        R = {}
        for name, *_ in corners:
            kinds, fallback = twiddle.available(run, name)
            R[name] = twiddle.measure(run, name, kinds)
            if fallback:
                R[name]["mc_mean"] = R[name]["mc_sigma"] = "no op"
        lines = report(R, version, {"dc", "steps", "mc", "loop"})
        with open(os.path.join(HERE, "results_sky130.txt"), "w") as f:
            f.write("\n".join(lines) + "\n")
        print("\n".join(lines))
        return
    build(run, COMPENSATION, args.keep)

    decks = []
    for name, lib, temp, vdd in corners:
        todo = [("dc", dc_deck(name, lib, temp, vdd, steps="steps" in kinds))] if "dc" in kinds else []
        if "mc" in kinds:
            todo.append(("mc", mc_deck(name, lib, temp, vdd)))
        if "loop" in kinds:
            todo.append(("loop", loop_deck(name, lib, temp, vdd)))
        for kind, lines in todo:
            deck = f"{kind}_{name}.sp"
            lc.write_deck(run, deck, lines, root)
            decks.append(deck)
        for sample in range(lc.SAMPLES if "mcsplit" in kinds else 0):
            deck = twiddle.split_deck(name, sample)
            lc.write_deck(run, deck, mc_deck(f"{name}_{sample}", lib, temp, vdd, 1, sample + 1), root)
            decks.append(deck)
    lc.run_decks(run, sorted(decks, key=lambda d: ("mc_", "mcs_", "dc_", "loop_").index(d[:d.index("_") + 1])), args.jobs)
    kinds = {"mc" if k == "mcsplit" else k for k in kinds}

    R = {name: twiddle.measure(run, name, kinds) for name, *_ in corners}
    lines = report(R, version, kinds)
    full = args.corners is None and kinds == {"dc", "steps", "mc", "loop"}
    out = os.path.join(HERE, "results_sky130.txt") if full else os.path.join(run, "partial.txt")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def report(R, version, kinds):
    A = AMPLIFIER
    L = [f"# 12:17 twiddle of the regulated input on SKY130, schematic with drawn junctions, "
         f"{datetime.date.today().isoformat()}, {version}, one thread per deck",
         "# written by study/low_current_125c/twiddle_1217/sky130.py; decks run/sky130/*_CORNER.sp",
         "# models sky130.lib.spice tt / ss / ff (Monte Carlo: tt_mm / ss_mm / ff_mm)",
         f"# units pfet_01v8 {BOTTOM[0]:g}/{BOTTOM[1]:g} (MI, MO) under {TOP[0]:g}/{TOP[1]:g} (MCI, MCO), one finger each, "
         "ad/as/pd/ps of an inner finger",
         f"# amplifier pair nfet {A['pair'][0]:g}/{A['pair'][1]:g}, load pfet {A['load'][0]:g}/{A['load'][1]:g}, "
         f"tail {A['tail'][2]} x ibias; MIM in-g {COMPENSATION[0]:g}x{COMPENSATION[1]:g} um, "
         f"in-VDD {INPUT_CAP[0]:g}x{INPUT_CAP[1]:g} um",
         f"# ibias {IBIAS:g} uA from a drawn unit_pmirror copy of an ideal reference; driver and loads are the",
         "# drawn unit_nmirror (sutmirrorlib.netlist), every load's output parked at VDD/2",
         ""]
    return L + twiddle.report_tables(R, kinds)


if __name__ == "__main__":
    try:
        main()
    except HarnessError as error:
        sys.exit(f"error: {error}")
