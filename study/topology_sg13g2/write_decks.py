#!/usr/bin/env python3
import os

HERE = os.path.dirname(os.path.abspath(__file__))
UNITS = {"s": False, "s2": False, "s3": False, "c": False, "bs": True, "bc": True, "bn": True}
TWIDDLES = {"a": False, "a2": False, "a3": False, "b": True, "c": True, "c2": True}
SINKS_BIAS = ("c", "c2")       # twiddles whose ibias port sinks its current out of the cell
MID_NODE = ("c", "bc", "bn", "s2", "s3")   # NMOS of these candidates is a self-cascode
STEPS = {1: ("10n", "100n"), 2: ("100n", "1u"), 3: ("900n", "1u"), 4: ("1u", "100n")}
CORNERS = [("tt", "mos_tt", 27, 1.2), ("ss_cold", "mos_ss", -40, 1.08), ("ss_hot", "mos_ss", 125, 1.08),
           ("ff_cold", "mos_ff", -40, 1.32), ("ff_hot", "mos_ff", 125, 1.32)]
SAMPLES = 40
SEED = 1
MODELS = "{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
OPTIONS = ".options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15"


def place(lines, inst, nodes, cell, buffered, bias="ib"):
    if buffered:
        if cell.split("_")[-1] in SINKS_BIAS and cell.startswith("twiddle_"):
            lines.append(f"Ib{inst} b{inst} 0 {{{bias}}}")
        else:
            lines.append(f"Ib{inst} vdd b{inst} {{{bias}}}")
        lines.append(f"X{inst} {nodes} b{inst} vdd 0 {cell}")
    else:
        lines.append(f"X{inst} {nodes} vdd 0 {cell}")


def benches():
    L = ["* CELLS, SUPPLY AND CONTROL", ".include cells.spice", ".param ib=1u tib=1u", "Vdd vdd 0 1.2",
         "* Every gain drive is 10 nA x 10^(v(ctl)/6), so v(ctl) from 0 to 12 in unit steps gives 13 currents",
         "* from 10 nA to exactly 1 uA, and 14.292102 gives 2.41 uA.",
         "Vctl ctl 0 12", "Vterm term 0 0.6", "Vsw vsw 0 0.5", "Bswp vswp 0 V=v(vdd)-v(vsw)", OPTIONS, ""]
    for k, buf in UNITS.items():
        n, p = f"unit_nmirror_{k}", f"unit_pmirror_{k}"
        L.append(f"* UNIT MIRROR {k.upper()}")
        L.append("* gain, NMOS DUT driven by the drawn PMOS mirror, into the next PMOS input")
        L.append(f"Bdn_{k} pdin_{k} 0 I=1e-8*pow(10,v(ctl)/6)")
        place(L, f"Pd_{k}", f"pdin_{k} pdout_{k}", "unit_pmirror_c", False)
        L.append(f"Vni_{k} pdout_{k} nin_{k} 0")
        place(L, f"N_{k}", f"nin_{k} nout_{k}", n, buf)
        L.append(f"Vno_{k} pl_{k} nout_{k} 0")
        place(L, f"Pl_{k}", f"pl_{k} term", "unit_pmirror_c", False)
        L.append("* gain, PMOS DUT driven by the drawn NMOS mirror, into the next NMOS input")
        L.append(f"Bdp_{k} vdd ndin_{k} I=1e-8*pow(10,v(ctl)/6)")
        place(L, f"Nd_{k}", f"ndin_{k} ndout_{k}", "unit_nmirror_c", False)
        L.append(f"Vpi_{k} pin_{k} ndout_{k} 0")
        place(L, f"P_{k}", f"pin_{k} pout_{k}", p, buf)
        L.append(f"Vpo_{k} pout_{k} nl_{k} 0")
        place(L, f"Nl_{k}", f"nl_{k} term", "unit_nmirror_c", False)
        L.append("* headroom at 2.41 uA, output swept (NMOS at vsw, PMOS at VDD - vsw)")
        L.append(f"Ihn_{k} vdd hnin_{k} 2.41u")
        place(L, f"HN_{k}", f"hnin_{k} hnout_{k}", n, buf)
        L.append(f"Vhn_{k} vsw hnout_{k} 0")
        L.append(f"Ihp_{k} hpin_{k} 0 2.41u")
        place(L, f"HP_{k}", f"hpin_{k} hpout_{k}", p, buf)
        L.append(f"Vhp_{k} hpout_{k} vswp 0")
        L.append("* step on the DUT pin, the signoff form")
        L.append(f"Isn0_{k} vdd sn0in_{k} PULSE(10n 100n 1u 10n 10n 1 2)")
        place(L, f"SN0_{k}", f"sn0in_{k} sn0out_{k}", n, buf)
        L.append(f"Vsn0_{k} sp0l_{k} sn0out_{k} 0")
        place(L, f"SP0l_{k}", f"sp0l_{k} term", "unit_pmirror_c", False)
        L.append(f"Isp0_{k} sp0in_{k} 0 PULSE(10n 100n 1u 10n 10n 1 2)")
        place(L, f"SP0_{k}", f"sp0in_{k} sp0out_{k}", p, buf)
        L.append(f"Vsp0_{k} sp0out_{k} sn0l_{k} 0")
        place(L, f"SN0l_{k}", f"sn0l_{k} term", "unit_nmirror_c", False)
        for j, (a, b) in STEPS.items():
            if j > 1 and not buf:
                continue
            L.append(f"* step {a} -> {b} into the driver")
            L.append(f"Isn{j}_{k} sn{j}d_{k} 0 PULSE({a} {b} 1u 10n 10n 1 2)")
            place(L, f"SN{j}d_{k}", f"sn{j}d_{k} sn{j}in_{k}", "unit_pmirror_c", False)
            place(L, f"SN{j}_{k}", f"sn{j}in_{k} sn{j}out_{k}", n, buf)
            L.append(f"Vsn{j}_{k} sp{j}l_{k} sn{j}out_{k} 0")
            place(L, f"SP{j}l_{k}", f"sp{j}l_{k} term", "unit_pmirror_c", False)
            L.append(f"Isp{j}_{k} vdd sp{j}d_{k} PULSE({a} {b} 1u 10n 10n 1 2)")
            place(L, f"SP{j}d_{k}", f"sp{j}d_{k} sp{j}in_{k}", "unit_nmirror_c", False)
            place(L, f"SP{j}_{k}", f"sp{j}in_{k} sp{j}out_{k}", p, buf)
            L.append(f"Vsp{j}_{k} sp{j}out_{k} sn{j}l_{k} 0")
            place(L, f"SN{j}l_{k}", f"sn{j}l_{k} term", "unit_nmirror_c", False)
        L.append("")

    L.append("* OFF CURRENT AT VGS = 0, OUTPUT ON VDD")
    L.append("Vofs vdd ofs 0")
    L.append("XOFs ofs 0 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=4")
    L.append("XOFc 0 ofc vdd 0 unit_nmirror_c")
    L.append("Vofc vdd ofc 0")
    L.append("")

    for k, buf in TWIDDLES.items():
        t = f"twiddle_{k}"
        L.append(f"* TWIDDLE {k.upper()}, driven by the drawn NMOS mirror, branches into drawn NMOS mirrors")
        L.append(f"Bdt_{k} vdd tdin_{k} I=1e-8*pow(10,v(ctl)/6)")
        L.append(f"XTd_{k} tdin_{k} tdout_{k} vdd 0 unit_nmirror_c")
        L.append(f"Vti_{k} tx_{k} tdout_{k} 0")
        place(L, f"T_{k}", f"tx_{k} to1_{k} to2_{k} to3_{k} to4_{k}", t, buf, "tib")
        for b in range(1, 5):
            L.append(f"Vto{b}_{k} to{b}_{k} tl{b}_{k} 0")
            L.append(f"XTl{b}_{k} tl{b}_{k} term vdd 0 unit_nmirror_c")
        for j, (a, bb) in STEPS.items():
            L.append(f"* step {a} -> {bb} into the driver")
            L.append(f"Ist{j}_{k} vdd st{j}d_{k} PULSE({a} {bb} 1u 10n 10n 1 2)")
            L.append(f"XSTd{j}_{k} st{j}d_{k} st{j}x_{k} vdd 0 unit_nmirror_c")
            place(L, f"ST{j}_{k}", f"st{j}x_{k} st{j}o1_{k} st{j}o2_{k} st{j}o3_{k} st{j}o4_{k}", t, buf, "tib")
            L.append(f"Vst{j}_{k} st{j}o1_{k} st{j}l1_{k} 0")
            L.append(f"XSTl{j}1_{k} st{j}l1_{k} term vdd 0 unit_nmirror_c")
            for b in range(2, 5):
                L.append(f"XSTl{j}{b}_{k} st{j}o{b}_{k} term vdd 0 unit_nmirror_c")
        L.append("")
    return L


def monte_carlo():
    M = ["* MONTE CARLO COPIES AT 100 NA",
         "* Every instance draws its own mismatch when the deck is parsed, and the seed is fixed in the",
         "* corner deck, so every run draws the same samples.",
         ".include cells.spice", ".param ib=1u tib=1u", "Vdd vdd 0 1.2", "Vterm term 0 0.6", OPTIONS, ""]
    for k, buf in TWIDDLES.items():
        M.append(f"* TWIDDLE {k.upper()}")
        for s in range(SAMPLES):
            M.append(f"Imc{s}_{k} vdd md{s}_{k} 100n")
            M.append(f"XMd{s}_{k} md{s}_{k} mdo{s}_{k} vdd 0 unit_nmirror_c")
            M.append(f"Vmi{s}_{k} mx{s}_{k} mdo{s}_{k} 0")
            place(M, f"MT{s}_{k}", f"mx{s}_{k} mo{s}_{k} mo{s}_{k}_2 mo{s}_{k}_3 mo{s}_{k}_4", f"twiddle_{k}", buf, "tib")
            M.append(f"Vmo{s}_{k} mo{s}_{k} ml{s}_{k} 0")
            M.append(f"XMl{s}_{k} ml{s}_{k} term vdd 0 unit_nmirror_c")
            for b in range(2, 5):
                M.append(f"XMl{s}_{k}_{b} mo{s}_{k}_{b} term vdd 0 unit_nmirror_c")
        M.append("")
    M.append("* UNIT MIRRORS, DUT DRIVEN BY THE DRAWN COMPLEMENTARY MIRROR")
    for k, buf in UNITS.items():
        for s in range(SAMPLES):
            M.append(f"Iun{s}_{k} und{s}_{k} 0 100n")
            M.append(f"XUNd{s}_{k} und{s}_{k} undo{s}_{k} vdd 0 unit_pmirror_c")
            M.append(f"Vuni{s}_{k} undo{s}_{k} unx{s}_{k} 0")
            place(M, f"UN{s}_{k}", f"unx{s}_{k} uno{s}_{k}", f"unit_nmirror_{k}", buf)
            M.append(f"Vuno{s}_{k} unl{s}_{k} uno{s}_{k} 0")
            M.append(f"XUNl{s}_{k} unl{s}_{k} term vdd 0 unit_pmirror_c")
            M.append(f"Iup{s}_{k} vdd upd{s}_{k} 100n")
            M.append(f"XUPd{s}_{k} upd{s}_{k} updo{s}_{k} vdd 0 unit_nmirror_c")
            M.append(f"Vupi{s}_{k} upx{s}_{k} updo{s}_{k} 0")
            place(M, f"UP{s}_{k}", f"upx{s}_{k} upo{s}_{k}", f"unit_pmirror_{k}", buf)
            M.append(f"Vupo{s}_{k} upo{s}_{k} upl{s}_{k} 0")
            M.append(f"XUPl{s}_{k} upl{s}_{k} term vdd 0 unit_nmirror_c")
        M.append("")
    return M


def vectors():
    dc, op, hr, tr = [], [], [], []
    for k, buf in UNITS.items():
        dc += [f"i(Vni_{k})", f"i(Vno_{k})", f"i(Vpi_{k})", f"i(Vpo_{k})",
               f"v(nin_{k})", f"v(nout_{k})", f"v(pin_{k})", f"v(pout_{k})"]
        if buf:
            dc += [f"v(xn_{k}.g)", f"v(xp_{k}.g)"]
        if k in MID_NODE:
            dc += [f"v(xn_{k}.xi)"]
        op += [f"v(hnin_{k})", f"v(hpin_{k})"]
        hr += [f"i(Vhn_{k})", f"i(Vhp_{k})"]
        tr += [f"i(Vsn{j}_{k}) i(Vsp{j}_{k})" for j in (0, *STEPS) if j <= 1 or buf]
    for k, buf in TWIDDLES.items():
        dc += [f"i(Vti_{k})", *(f"i(Vto{b}_{k})" for b in range(1, 5)), f"v(tx_{k})"] + ([f"v(xt_{k}.g)"] if buf else [])
        op += [f"v(tx_{k})"]
        tr += [f"i(Vst{j}_{k})" for j in STEPS]
    op += ["i(Vofs)", "i(Vofc)"]
    return dc, op, hr, tr


GENERATED = "* written by write_decks.py; edit that script, not this file"


def corner_decks():
    dc, op, hr, tr = vectors()
    mc = [f"i(Vmi{s}_{k}) i(Vmo{s}_{k})" for k in TWIDDLES for s in range(SAMPLES)]
    mc += [f"i(Vuni{s}_{k}) i(Vuno{s}_{k}) i(Vupi{s}_{k}) i(Vupo{s}_{k})" for k in UNITS for s in range(SAMPLES)]
    for name, lib, temp, vdd in CORNERS:
        setup = ["pre_osdi " + OSDI, "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                 f"option temp={temp}", f"alter vdd dc={vdd}", f"alter vterm dc={vdd / 2:g}"]
        deck = [f"* SG13G2 topology study, corner {name}, {vdd} V, {temp} C", GENERATED,
                f".lib {MODELS}/cornerMOSlv.lib {lib}", f".lib {MODELS}/cornerCAP.lib cap_typ",
                ".include benches.spice", ".control", *setup,
                "* gain, 13 currents", "dc vctl 0 12 1", f"wrdata work/{name}_dc.txt " + " ".join(dc),
                "* output sweeps at 2.41 uA", f"dc vsw 0 {vdd} 0.005", f"wrdata work/{name}_hr.txt " + " ".join(hr),
                "* operating point at 2.41 uA", "alter vctl dc=14.292102", "op",
                f"wrdata work/{name}_op.txt " + " ".join(op), "alter vctl dc=12",
                "* steps, final value 30 us after the step", "tran 10n 31.005u 0 10n",
                f"wrdata work/{name}_tr.txt " + " ".join(tr), ".endc", ".end"]
        with open(os.path.join(HERE, f"topo_{name}.sp"), "w") as f:
            f.write("\n".join(deck) + "\n")
        deck = [f"* SG13G2 topology study, Monte Carlo at 100 nA, corner {name}, {vdd} V, {temp} C", GENERATED,
                f".lib {MODELS}/cornerMOSlv.lib {lib}_mismatch", f".lib {MODELS}/cornerCAP.lib cap_typ",
                f".option seed={SEED}", ".include mc.spice", ".control", *setup,
                "op", f"wrdata work/mc_{name}.txt " + " ".join(mc), ".endc", ".end"]
        with open(os.path.join(HERE, f"mc_{name}.sp"), "w") as f:
            f.write("\n".join(deck) + "\n")


def main():
    for name, lines in (("benches.spice", benches()), ("mc.spice", monte_carlo())):
        with open(os.path.join(HERE, name), "w") as f:
            f.write("\n".join([GENERATED] + lines) + "\n")
    corner_decks()


if __name__ == "__main__":
    main()
