#!/usr/bin/env python3
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, ROOT)

from sutmirrorlib import describe, mos, netlist  # noqa: E402

GENERATED = "* written by write_decks.py; edit that script, not this file"
OPTIONS = ".options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15 itl1=1000 klu"
I_LOW = 10e-9
I_FULL = 2.41e-6
I_MC = 100e-9
V_OFF = 0.3          # drain of the off-current unit, from its rail
V_PROBE = 0.6        # fixed output drain of the architecture's probe
OFFSET = 0.01        # drain offset of the sensitivity output
AMP_GAIN = 1000      # ideal amplifier of the equal-drain cascode
SAMPLES = 40
SEED = 1

KITS = {
    "sg13g2": {
        "models": ".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {section}",
        "osdi": "pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
        "device": {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"},
        "suffix": "u",
        "corners": {"tt": ("mos_tt", 27, 1.2), "ss_cold": ("mos_ss", -40, 1.08), "ss_hot": ("mos_ss", 125, 1.08),
                    "ff_cold": ("mos_ff", -40, 1.32), "ff_hot": ("mos_ff", 125, 1.32)},
        "mismatch": {"tt": "mos_tt_mismatch", "ss_cold": "mos_ss_mismatch"},
        "singles": {"n": ((0.15, 0.3, 0.5, 1, 2, 4), (0.13, 0.5, 1, 2, 5, 10, 20)),
                    "p": ((0.15, 0.3, 0.5, 1, 2, 4), (0.13, 0.5, 1, 2, 4, 8, 15))},
        "stacks": {"n": ((0.15, 0.3, 0.5, 1, 2, 4), 0.13), "p": ((0.15, 0.5, 1), 0.13)},
        "cascode": {"n": (2, 0.13, 4), "p": (2, 0.13, 8)},
        "mc_chunk": 12000,
        "sweep_step": 0.005,
    },
    "sky130": {
        "models": ".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
        "osdi": None,
        "device": {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"},
        "suffix": "",
        # one op of this kit's decks takes minutes, so only the corners that the bound reads are run
        "corners": {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", -40, 1.60), "ff_hot": ("ff", 125, 1.95)},
        "mismatch": {"tt": "tt_mm"},
        "singles": {"n": ((0.42, 1, 4), (0.15, 0.5, 1, 2, 4, 8, 15)),
                    "p": ((0.42, 1, 4), (0.15, 0.5, 1, 2, 4, 8, 15))},
        "stacks": {"n": ((0.42,), 0.15), "p": ((0.42,), 0.15)},
        # The kit holds one model per mismatched instance (about 1 MB each), so its Monte Carlo decks
        # are cut into chunks of at most this many instances, and stacks of 16 and 32 are left out.
        "cascode": {"n": (4, 0.15, 4), "p": (4, 0.15, 8)},
        "mc_chunk": 1300,
        "sweep_step": 0.01,
        "mc_kmax": 8,
    },
}
STACK_COUNTS = (2, 4, 8, 16, 32)
LIBRARY_CELLS = {"n": "unit_nmirror", "p": "unit_pmirror"}


def num(x):
    return f"{x:g}"


def tag(w, l, k):
    t = f"w{num(w)}_l{num(l)}".replace(".", "p")
    return t + (f"_k{k}" if k > 1 else "")


# UNITS
# A unit is a list of segments from the rail up to its drain, each (w, l, fingers in parallel).

def sky130_junctions(w):
    kit = describe.load_cell("unit_nmirror", "sky130").kit
    spans, _ = mos.row_spans(kit, 0, ["a", "b", "c", "d"], [("x", 0.15, "", ""), ("x", 0.15, "", ""),
                                                            ("x", 0.15, "", "")])
    inner = (spans[1][1] - spans[1][0]) * kit.DBU
    return {"ad": inner * w / 2, "as": inner * w / 2, "pd": inner + w, "ps": inner + w}


def drawn_segments(kit_name, pol):
    text = netlist.subckt(describe.load_cell(LIBRARY_CELLS[pol], kit_name))
    segs = []
    for name in ("MIB", "MIT"):
        line = re.search(rf"^X{name} .*$", text, re.M).group(0)
        field = dict(re.findall(r"(\w+)=([\d.]+)", line))
        segs.append((float(field["w"]), float(field["l"]), int(field["m"])))
    return segs


def units(kit_name):
    kit = KITS[kit_name]
    out = []
    for pol in ("n", "p"):
        widths, lengths = kit["singles"][pol]
        for w in widths:
            for l in lengths:
                out.append({"pol": pol, "id": f"{pol}_{tag(w, l, 1)}", "kind": "single", "w": w, "l": l, "k": 1,
                            "segments": [(w, l, 1)]})
        widths, l = kit["stacks"][pol]
        for w in widths:
            for k in STACK_COUNTS:
                out.append({"pol": pol, "id": f"{pol}_{tag(w, l, k)}", "kind": "stack", "w": w, "l": l, "k": k,
                            "segments": [(w, l, 1)] * k})
        segs = drawn_segments(kit_name, pol)
        out.append({"pol": pol, "id": f"{pol}_drawn", "kind": "drawn", "w": segs[0][0], "l": None, "k": len(segs),
                    "segments": segs})
    return out


def device_line(kit_name, name, d, g, s, b, pol, w, l, m):
    kit = KITS[kit_name]
    u = kit["suffix"]
    line = f"X{name} {d} {g} {s} {b} {kit['device'][pol]} w={num(w)}{u} l={num(l)}{u}"
    if kit_name == "sg13g2":
        line += " ng=1"
    line += f" m={m}"
    if kit_name == "sky130":
        j = sky130_junctions(w)
        line += " " + " ".join(f"{key}={j[key]:.6g}" for key in ("ad", "as", "pd", "ps"))
    return line


# Every finger is its own instance with m=1, so each draws its own width, length and threshold in
# the Monte Carlo decks. Segments of the drawn cells keep m, because they only run without mismatch.
def unit_subckt(kit_name, unit):
    lines = [f".subckt u_{unit['id']} d g s b"]
    segs = unit["segments"]
    for i, (w, l, m) in enumerate(segs):
        top = "d" if i == len(segs) - 1 else f"x{i + 1}"
        bottom = "s" if i == 0 else f"x{i}"
        lines.append(device_line(kit_name, f"M{i + 1}", top, "g", bottom, "b", unit["pol"], w, l, m))
    lines.append(".ends")
    return lines


def mirror_subckt(unit):
    uid, rail = unit["id"], "VSS" if unit["pol"] == "n" else "VDD"
    return [f".subckt m1_{uid} in out VDD VSS",
            f"Xi in in {rail} {rail} u_{uid}",
            f"Xo out in {rail} {rail} u_{uid}",
            ".ends"]


def units_file(kit_name, us):
    lines = [GENERATED]
    for unit in us:
        lines.append(f"* {unit['id']}")
        lines += unit_subckt(kit_name, unit) + mirror_subckt(unit)
    return lines


def loads_file(kit_name):
    lines = [GENERATED, "* the library's unit mirrors, from sutmirrorlib.netlist"]
    for cell in LIBRARY_CELLS.values():
        lines.append(netlist.subckt(describe.load_cell(cell, kit_name)).rstrip("\n"))
    return lines


# BENCHES
# Per unit, four 1:1 mirrors at 10 nA, each with its own input: output 1 into the library's
# complementary input, 2 on its input's drain voltage, 3 on that plus OFFSET away from the rail,
# 4 on V_PROBE from the rail. The outputs do not share an input, because the gate-drain tunnelling
# of an output at a high drain voltage would add to the others' input current.
# The off-current units stand only in the OFF_CORNER benches, because at -40 C their stacks' inner
# nodes carry almost no current and the operating point does not converge. The 2.41 uA mirrors
# whose outputs are swept have a deck of their own at SWEEP_CORNER.

def benches(kit_name, us, sweep, off):
    if sweep:
        return sweep_benches(kit_name, us)
    L = [GENERATED, ".include units.spice", ".include loads.spice",
         "Vdd vdd 0 1", "Vhalf half 0 0.5", "Vsw swn 0 0", "Bswp swp 0 V=v(vdd)-v(swn)",
         f"Voff offn 0 {V_OFF}", f"Vpoff vdd offp {V_OFF}",
         f"Vprobe probe 0 {V_PROBE}", "Bpprobe pprobe 0 V=v(vdd)-" + num(V_PROBE), OPTIONS, ""]
    for unit in us:
        uid, pol = unit["id"], unit["pol"]
        L.append(f"* {uid.upper()}")
        n = pol == "n"
        load = LIBRARY_CELLS["p" if n else "n"]
        for j in range(1, 5):
            a, o = f"a{j}_{uid}", f"o{j}_{uid}"
            L.append(f"Il{j}_{uid} vdd {a} {I_LOW:g}" if n else f"Il{j}_{uid} {a} 0 {I_LOW:g}")
            L.append(f"Xl{j}_{uid} {a} {o} vdd 0 m1_{uid}")
        meter = (lambda j, node: f"V{j}_{uid} {node} o{j}_{uid} 0") if n else \
                (lambda j, node: f"V{j}_{uid} o{j}_{uid} {node} 0")
        away = (lambda a, b: f"{a} {b}") if n else (lambda a, b: f"{b} {a}")
        L += [meter(1, f"c_{uid}"), f"XC_{uid} c_{uid} half vdd 0 {load}",
              f"E2_{uid} e2_{uid} 0 a2_{uid} 0 1", meter(2, f"e2_{uid}"),
              f"E3_{uid} e3_{uid} 0 a3_{uid} 0 1", f"Vs3_{uid} {away(f'e3x_{uid}', f'e3_{uid}')} {OFFSET}",
              meter(3, f"e3x_{uid}"),
              meter(4, "probe" if n else "pprobe")]
        if off and n:
            L += [f"Vx_{uid} offn x_{uid} 0", f"Xx_{uid} x_{uid} 0 0 0 u_{uid}"]
        elif off:
            L += [f"Vx_{uid} x_{uid} offp 0", f"Xx_{uid} x_{uid} vdd vdd vdd u_{uid}"]
        L.append("")
    return L


def sweep_benches(kit_name, us):
    L = [GENERATED, ".include units.spice", "Vdd vdd 0 1", "Vsw swn 0 0", "Bswp swp 0 V=v(vdd)-v(swn)", OPTIONS, ""]
    for unit in us:
        uid = unit["id"]
        if unit["pol"] == "n":
            L += [f"If_{uid} vdd f_{uid} {I_FULL:g}", f"Xf_{uid} f_{uid} k_{uid} vdd 0 m1_{uid}",
                  f"Vk_{uid} swn k_{uid} 0"]
        else:
            L += [f"If_{uid} f_{uid} 0 {I_FULL:g}", f"Xf_{uid} f_{uid} k_{uid} vdd 0 m1_{uid}",
                  f"Vk_{uid} k_{uid} swp 0"]
    return L


# The equal-drain output: the unit's drain is held on its input's drain voltage by a wide cascode
# whose gate an ideal amplifier drives, limited smoothly to the rails as a real one would be.
# The output is swept down from the far rail and gmin is raised to 1e-12 S, because the inner
# nodes of an output stack float once the cascode cuts off, and from the near rail the operating
# point did not converge at -40 C.
def cascode_benches(kit_name, us):
    kit = KITS[kit_name]
    options = OPTIONS.replace("gmin=1e-15", "gmin=1e-12")
    L = [GENERATED, ".include units.spice", "Vdd vdd 0 1", "Vsw swn 0 0", "Bswp swp 0 V=v(vdd)-v(swn)", options, ""]
    for unit in us:
        uid, pol = unit["id"], unit["pol"]
        w, l, m = kit["cascode"][pol]
        rail = "0" if pol == "n" else "vdd"
        amp = (f"Bq_{uid} qg_{uid} 0 V=0.5*v(vdd)*(1+tanh({AMP_GAIN}*(v(q_{uid})-v(qm_{uid}))"
               f"/(0.5*v(vdd))))")
        L += [f"Iq_{uid} vdd q_{uid} {I_FULL:g}" if pol == "n" else f"Iq_{uid} q_{uid} 0 {I_FULL:g}",
              f"Xqi_{uid} q_{uid} q_{uid} {rail} {rail} u_{uid}",
              f"Xqo_{uid} qm_{uid} q_{uid} {rail} {rail} u_{uid}",
              device_line(kit_name, f"Qc_{uid}", f"qo_{uid}", f"qg_{uid}", f"qm_{uid}", rail, pol, w, l, m),
              amp,
              f"Vq_{uid} swn qo_{uid} 0" if pol == "n" else f"Vq_{uid} qo_{uid} swp 0"]
    return L


def op_vectors(us, off):
    vecs = []
    for unit in us:
        uid = unit["id"]
        vecs += [f"v(a1_{uid})", f"v(c_{uid})", *(f"i(V{j}_{uid})" for j in range(1, 5))]
        vecs += [f"i(Vx_{uid})"] if off else []
    return vecs


def dc_vectors(us):
    vecs = []
    for unit in us:
        uid = unit["id"]
        vecs += [f"v(f_{uid})", f"i(Vk_{uid})"]
    return vecs


def cascode_vectors(us):
    vecs = []
    for unit in us:
        uid = unit["id"]
        vecs += [f"i(Vq_{uid})", f"v(qm_{uid})", f"v(q_{uid})", f"v(qg_{uid})"]
    return vecs


def chunks(seq, size):
    return [seq[i:i + size] for i in range(0, len(seq), size)]


# Long wrdata lines are split, because the control language limits a line's length.
def write_data(prefix, vecs):
    return [f"wrdata work/{prefix}_{i}.txt " + " ".join(part) for i, part in enumerate(chunks(vecs, 60))]


def control_head(kit_name, temp, vdd):
    kit = KITS[kit_name]
    head = [".control"]
    if kit["osdi"]:
        head.append(kit["osdi"])
    return head + ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                   f"option temp={temp}", f"alter vdd dc={vdd}", f"alter vhalf dc={vdd / 2:g}"]


SWEEP_CORNER = "ss_cold"
OFF_CORNER = "ff_hot"


def bench_file(corner):
    return {OFF_CORNER: "benches_off.spice"}.get(corner, "benches.spice")


def corner_deck(kit_name, corner, us):
    kit = KITS[kit_name]
    section, temp, vdd = kit["corners"][corner]
    lines = [f"* {kit_name} bound, corner {corner}, {vdd} V, {temp} C", GENERATED,
             kit["models"].format(PDK_ROOT="{PDK_ROOT}", section=section), f".include {bench_file(corner)}"]
    lines += control_head(kit_name, temp, vdd)
    lines += ["op", *write_data(f"{kit_name}_{corner}_op", op_vectors(us, corner == OFF_CORNER)), ".endc", ".end"]
    return lines


def sweep_deck(kit_name, us):
    kit = KITS[kit_name]
    section, temp, vdd = kit["corners"][SWEEP_CORNER]
    lines = [f"* {kit_name} bound, outputs at 2.41 uA swept, corner {SWEEP_CORNER}, {vdd} V, {temp} C", GENERATED,
             kit["models"].format(PDK_ROOT="{PDK_ROOT}", section=section), ".include benches_sweep.spice"]
    lines += control_head(kit_name, temp, vdd)[:-1]
    lines += [f"dc vsw 0 {vdd} {kit['sweep_step']}", *write_data(f"{kit_name}_{SWEEP_CORNER}_dc", dc_vectors(us)),
              ".endc", ".end"]
    return lines


def cascode_deck(kit_name, us):
    kit = KITS[kit_name]
    section, temp, vdd = kit["corners"][SWEEP_CORNER]
    lines = [f"* {kit_name} bound, equal-drain cascode outputs at 2.41 uA swept, corner {SWEEP_CORNER}, {vdd} V, "
             f"{temp} C", GENERATED,
             kit["models"].format(PDK_ROOT="{PDK_ROOT}", section=section), ".include benches_cascode.spice"]
    lines += control_head(kit_name, temp, vdd)[:-1]
    lines += [f"dc vsw {vdd} 0 -{kit['sweep_step']}",
              *write_data(f"{kit_name}_{SWEEP_CORNER}_cascode", cascode_vectors(us)), ".endc", ".end"]
    return lines


# MONTE CARLO
# 1:1 pairs at 100 nA with the output drain on the input's drain voltage, so that only mismatch
# moves the ratio.

def mc_instances(unit):
    return 2 * SAMPLES * sum(m for *_, m in unit["segments"])


def mc_groups(kit_name, us):
    kit = KITS[kit_name]
    groups = []
    for pol in ("n", "p"):
        picked = [u for u in us if u["pol"] == pol and u["kind"] != "drawn" and u["k"] <= kit.get("mc_kmax", 99)]
        part, size = [], 0
        for unit in picked:
            if part and size + mc_instances(unit) > kit["mc_chunk"]:
                groups.append((pol, part))
                part, size = [], 0
            part.append(unit)
            size += mc_instances(unit)
        if part:
            groups.append((pol, part))
    return groups


def mc_deck(kit_name, corner, name, part):
    kit = KITS[kit_name]
    _, temp, vdd = kit["corners"][corner]
    lines = [f"* {kit_name} bound, Monte Carlo pairs at 100 nA, {corner}, {vdd} V, {temp} C", GENERATED,
             kit["models"].format(PDK_ROOT="{PDK_ROOT}", section=kit["mismatch"][corner]),
             f".option seed={SEED}", ".include units.spice", "Vdd vdd 0 1", OPTIONS]
    vecs = []
    for unit in part:
        uid = unit["id"]
        if unit["pol"] == "n":
            body = [f"Im vdd ma {I_MC:g}", f"Xm ma mo vdd 0 m1_{uid}", "Em me 0 ma 0 1", "Vm me mo 0"]
        else:
            body = [f"Im ma 0 {I_MC:g}", f"Xm ma mo vdd 0 m1_{uid}", "Em me 0 ma 0 1", "Vm mo me 0"]
        lines += [f".subckt pair_{uid} vdd", *body, ".ends"]
        for s in range(SAMPLES):
            lines.append(f"Xs{s}_{uid} vdd pair_{uid}")
            vecs.append(f"i(v.xs{s}_{uid}.vm)")
    lines += control_head(kit_name, temp, vdd)[:-1]
    lines += ["op", *write_data(name, vecs), ".endc", ".end"]
    return lines


def deck_names(kit_name):
    kit = KITS[kit_name]
    us = units(kit_name)
    corners = [f"{kit_name}_{c}.sp" for c in kit["corners"]]
    mcs = []
    for corner in kit["mismatch"]:
        for i, (pol, part) in enumerate(mc_groups(kit_name, us)):
            mcs.append((f"mc_{kit_name}_{corner}_{pol}{i}", corner, part))
    return us, corners, mcs


def write(path, lines):
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main():
    for kit_name in KITS:
        folder = os.path.join(HERE, kit_name)
        os.makedirs(folder, exist_ok=True)
        us, corners, mcs = deck_names(kit_name)
        write(os.path.join(folder, "units.spice"), units_file(kit_name, us))
        write(os.path.join(folder, "loads.spice"), loads_file(kit_name))
        write(os.path.join(folder, "benches.spice"), benches(kit_name, us, False, False))
        write(os.path.join(folder, "benches_off.spice"), benches(kit_name, us, False, True))
        write(os.path.join(folder, "benches_sweep.spice"), benches(kit_name, us, True, False))
        write(os.path.join(folder, f"{kit_name}_{SWEEP_CORNER}_sweep.sp"), sweep_deck(kit_name, us))
        write(os.path.join(folder, "benches_cascode.spice"), cascode_benches(kit_name, us))
        write(os.path.join(folder, f"{kit_name}_{SWEEP_CORNER}_cascode.sp"), cascode_deck(kit_name, us))
        for corner in KITS[kit_name]["corners"]:
            write(os.path.join(folder, f"{kit_name}_{corner}.sp"), corner_deck(kit_name, corner, us))
        for name, corner, part in mcs:
            write(os.path.join(folder, f"{name}.sp"), mc_deck(kit_name, corner, name, part))


if __name__ == "__main__":
    main()
