#!/usr/bin/env python3
import ast
import sys

N, P = "sg13_lv_nmos", "sg13_lv_pmos"

# SIZES
S = {
    "n_signal": (8, 0.13, 16),      # w, l, fingers in series
    "n_cascode": (2, 0.13, 4),
    "p_signal": (1.5, 4, 4),        # w, l, fingers in parallel
    "p_cascode": (1, 0.5, 1),
    "pair": (0.5, 2),
    "load": (0.5, 2),
    "ref_unit": (0.5, 4),
    "ref_ratio": 64,
    "tail_ratio": 4,
    "ci": (32, 32),                 # cap_cmim w, l from the input to the gate g
    "cin_n": (34, 34),              # cap_cmim w, l from the input to the rail
    "cin_p": (7, 7),
    "comp_n": None,                 # cap_cmim from the gate g to the rail
    "comp_p": None,
    "cx": None,                     # cap_cmim from xi to the rail
    "cm": None,                     # cap_cmim from xi to the gate g
}


class Cell:
    def __init__(self, name, ports):
        self.name, self.ports, self.lines = name, ports, []

    def mos(self, tag, model, d, g, s, b, w, l, m=1):
        self.lines.append(f"XM{tag} {d} {g} {s} {b} {model} w={w:g}u l={l:g}u ng=1 m={m:g}")

    def series(self, tag, model, d, g, s, b, w, l, k):
        nodes = [d] + [f"{tag.lower()}{i}" for i in range(1, k)] + [s]
        for i in range(k):
            self.mos(f"{tag}{i}", model, nodes[i], g, nodes[i + 1], b, w, l)

    def parallel(self, tag, model, d, g, s, b, w, l, k):
        for i in range(k):
            self.mos(f"{tag}{i}", model, d, g, s, b, w, l)

    def cap(self, tag, a, b, w, l):
        self.lines.append(f"XC{tag} {a} {b} cap_cmim w={w:g}u l={l:g}u")

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}"] + self.lines + [f".ends {self.name}"])


def nodes(loop):
    if loop == "sense":
        return "lb", "lf"
    if loop is None:
        return "xi", "xi"
    raise SystemExit(f"write_cells.py: no loop break {loop!r}")


def nmirror(name, loop=None):
    c = Cell(name, ["in", "out", "ibias", "VDD", "VSS"] + (["lf", "lb"] if loop else []))
    xi, sense = nodes(loop)
    w, l, k = S["n_signal"]
    c.lines.append("* signal pair and replica cascodes")
    c.series("I", N, xi, "g", "VSS", "VSS", w, l, k)
    c.series("O", N, "xo", "g", "VSS", "VSS", w, l, k)
    w, l, k = S["n_cascode"]
    c.series("CI", N, "in", "in", xi, "VSS", w, l, k)
    c.series("CO", N, "out", "in", "xo", "VSS", w, l, k)
    c.lines.append("* amplifier")
    w, l = S["pair"]
    c.mos("A1", P, "a", sense, "t", "VDD", w, l)
    c.mos("A2", P, "g", "ref", "t", "VDD", w, l)
    w, l = S["load"]
    c.mos("A3", N, "a", "a", "VSS", "VSS", w, l)
    c.mos("A4", N, "g", "a", "VSS", "VSS", w, l)
    c.lines.append("* bias and reference")
    c.mos("B1", N, "ibias", "ibias", "VSS", "VSS", 1, 2)
    c.mos("B2", N, "pb", "ibias", "VSS", "VSS", 1, 2)
    c.mos("B3", P, "pb", "pb", "VDD", "VDD", 1, 2)
    c.mos("B4", P, "t", "pb", "VDD", "VDD", 1, 2, S["tail_ratio"])
    w, l = S["ref_unit"]
    c.mos("R1", P, "ra", "pb", "VDD", "VDD", 1, 2)
    c.mos("R2", N, "ra", "ra", "VSS", "VSS", w, l)
    c.mos("R3", N, "VDD", "ra", "ref", "VSS", w, l, S["ref_ratio"])
    c.mos("R4", N, "ref", "ibias", "VSS", "VSS", 1, 2)
    if S["comp_n"]:
        c.cap("G", "g", "VSS", *S["comp_n"])
    if S["cx"]:
        c.cap("X", xi, "VSS", *S["cx"])
    if S["cm"]:
        c.cap("M", xi, "g", *S["cm"])
    if S["ci"]:
        c.cap("C", "in", "g", *S["ci"])
    if S["cin_n"]:
        c.cap("N", "in", "VSS", *S["cin_n"])
    return c


def pmirror(name, loop=None):
    c = Cell(name, ["in", "out", "ibias", "VDD", "VSS"] + (["lf", "lb"] if loop else []))
    xi, sense = nodes(loop)
    w, l, k = S["p_signal"]
    c.lines.append("* signal pair and replica cascodes")
    c.parallel("I", P, xi, "g", "VDD", "VDD", w, l, k)
    c.parallel("O", P, "xo", "g", "VDD", "VDD", w, l, k)
    w, l, k = S["p_cascode"]
    c.parallel("CI", P, "in", "in", xi, "VDD", w, l, k)
    c.parallel("CO", P, "out", "in", "xo", "VDD", w, l, k)
    c.lines.append("* amplifier")
    w, l = S["pair"]
    c.mos("A1", N, "a", sense, "t", "VSS", w, l)
    c.mos("A2", N, "g", "ref", "t", "VSS", w, l)
    w, l = S["load"]
    c.mos("A3", P, "a", "a", "VDD", "VDD", w, l)
    c.mos("A4", P, "g", "a", "VDD", "VDD", w, l)
    c.lines.append("* bias and reference")
    c.mos("B1", N, "ibias", "ibias", "VSS", "VSS", 1, 2)
    c.mos("B4", N, "t", "ibias", "VSS", "VSS", 1, 2, S["tail_ratio"])
    c.mos("B2", N, "pb", "ibias", "VSS", "VSS", 1, 2)
    c.mos("B3", P, "pb", "pb", "VDD", "VDD", 1, 2)
    w, l = S["ref_unit"]
    c.mos("R1", N, "ra", "ibias", "VSS", "VSS", 1, 2)
    c.mos("R2", P, "ra", "ra", "VDD", "VDD", w, l)
    c.mos("R3", P, "VSS", "ra", "ref", "VDD", w, l, S["ref_ratio"])
    c.mos("R4", P, "ref", "pb", "VDD", "VDD", 1, 2)
    if S["comp_p"]:
        c.cap("G", "g", "VDD", *S["comp_p"])
    if S["cx"]:
        c.cap("X", xi, "VDD", *S["cx"])
    if S["cm"]:
        c.cap("M", xi, "g", *S["cm"])
    if S["ci"]:
        c.cap("C", "in", "g", *S["ci"])
    if S["cin_p"]:
        c.cap("N", "in", "VDD", *S["cin_p"])
    return c


def parse(item):
    key, _, text = item.partition("=")
    if key not in S:
        raise SystemExit(f"write_cells.py: no size {key!r}; the sizes are {', '.join(S)}")
    try:
        value = ast.literal_eval(text)
    except (ValueError, SyntaxError):
        raise SystemExit(f"write_cells.py: cannot read {item!r}")
    old = S[key]
    arity = len(old) if isinstance(old, tuple) else None
    if isinstance(old, tuple) or old is None:
        ok = value is None or (isinstance(value, tuple) and all(isinstance(v, (int, float)) and v > 0 for v in value)
                               and len(value) == (arity or 2))
    else:
        ok = isinstance(value, int) and value > 0
    if not ok:
        raise SystemExit(f"write_cells.py: {item!r} does not fit {key} = {old!r}")
    return key, value


def main(path="cells.spice", loop="sense", *sizes):
    for item in sizes:
        key, value = parse(item)
        S[key] = value
    cells = [nmirror("lc_nmirror"), pmirror("lc_pmirror")]
    loops = [nmirror("lc_nmirror_input", loop), pmirror("lc_pmirror_input", loop)]
    text = ["* written by write_cells.py; edit that script, not this file", ""]
    text += [c.text() + "\n" for c in cells]
    text += ["* LOOP VARIANTS", "* The input loop is opened between xi (lb) and the sense gate of the pair (lf).", ""]
    text += [c.text() + "\n" for c in loops]
    with open(path, "w") as f:
        f.write("\n".join(text))


if __name__ == "__main__":
    main(*sys.argv[1:])
