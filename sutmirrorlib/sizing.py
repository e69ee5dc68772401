import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sutmirrorlib import kitmismatch, kits

K_OVER_Q = 8.617333262e-5
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DEVICE_KEYS = ("kind", "corner", "temp", "vdd", "w", "l", "i0", "vt", "n", "dn", "sigma", "lam", "theta",
               "cgg", "cdd", "ijd")


class SizingError(ValueError):
    pass


def thermal_voltage(temp_c):
    return K_OVER_Q * (temp_c + 273.15)


# ln^2(1 + e^(x/2)), the EKV interpolation from weak to strong inversion
def ekv_f(x):
    half = np.asarray(x, dtype=float) / 2.0
    soft = np.where(half > 30.0, half, np.log1p(np.exp(np.minimum(half, 30.0))))
    return soft * soft


def slope(p, vg):
    return np.maximum(p.n + p.dn * (vg - p.vt), 1.0)


# EKV with a slope factor that moves with the gate, DIBL, channel-length modulation and a
# strong-inversion loss; p is a Finger or a Bank of them
def drain_current(p, vg, vs, vd):
    vp = (vg - p.vt + p.sigma * (vd - vs)) / slope(p, vg)
    forward = ekv_f((vp - vs) / p.ut)
    reverse = ekv_f((vp - vd) / p.ut)
    return p.i0 * (forward - reverse) * (1.0 + p.lam * (vd - vs)) / (1.0 + p.theta * np.sqrt(forward))


@dataclass(frozen=True)
class Finger:
    kind: str
    corner: str
    temp: float
    vdd: float
    w: float            # um
    l: float            # um
    i0: float           # specific current of one finger, A
    vt: float           # V, at vds = 0
    n: float
    dn: float           # slope factor change per volt of gate over vt
    sigma: float        # DIBL, V/V
    lam: float          # channel-length modulation, 1/V
    theta: float        # mobility and series-resistance loss in strong inversion
    cgg: tuple          # ((A, F), ...) gate capacitance of one finger against its drain current
    cdd: float          # drain capacitance of one finger at 10 nA, F
    ijd: tuple          # ((V, A), ...) drain junction leakage of one finger against its drain voltage

    @property
    def ut(self):
        return thermal_voltage(self.temp)

    # Voltages are referred to the bulk, magnitudes for pmos (the well at vdd).
    def current(self, vg, vs, vd):
        return drain_current(self, *(np.asarray(v, dtype=float) for v in (vg, vs, vd)))


@dataclass
class Mismatch:
    avt: float          # V um, one device: a pair differs by sqrt(2) times this
    abeta: float        # fraction um, one device
    width: float = None     # um, drawn once per finger whatever its area
    length: float = None    # um, likewise
    source: str = ""


# sigma(I)/I of one device of `fingers` fingers of w/l in parallel or in series. The kit's width
# and length draws are independent per finger, so their terms fall as 1/fingers, not with the area.
# The gains are d ln I / d ln w and d ln l of one finger at its bias.
def unit_sigma(mismatch, gm_over_i, w, l, fingers, width_gain=1.0, length_gain=1.0):
    if mismatch.width is None or mismatch.length is None:
        raise SizingError("the mismatch has no width and length terms: read them from the kit first")
    pelgrom = ((gm_over_i * mismatch.avt) ** 2 + mismatch.abeta ** 2) / (w * l * fingers)
    drawn = ((width_gain * mismatch.width / w) ** 2 + (length_gain * mismatch.length / l) ** 2) / fingers
    return np.sqrt(pelgrom + drawn)


@dataclass
class Table:
    kit: str
    run: str
    fingers: dict = field(default_factory=dict)     # (kind, corner, w, l) -> Finger
    mismatch: dict = field(default_factory=dict)    # kind -> Mismatch
    gains: dict = field(default_factory=dict)       # (kind, w, l) -> (log current, width gain, length gain)
    source: str = ""
    cap_grid: tuple = None
    leak_grid: dict = field(default_factory=dict)

    def finger(self, kind, corner, w, l):
        key = (kind, corner, round(w, 4), round(l, 4))
        if key not in self.fingers:
            raise SizingError(f"{self.source}: no fit for {kind} w={w} l={l} at {corner}")
        return self.fingers[key]

    def sizes(self, kind):
        return sorted({(k[2], k[3]) for k in self.fingers if k[0] == kind})

    # d ln I / d ln w and d ln l of one finger at its drain current, held flat beyond the table
    def geometry_gains(self, kind, w, l, current):
        m = self.mismatch[kind]
        current = np.asarray(current, dtype=float)
        if m.width is None or m.length is None:
            raise SizingError(f"{self.source}: the {kind} mismatch has no width and length terms: "
                              "read them from the kit first")
        if m.width == 0.0 and m.length == 0.0:
            return np.ones_like(current), np.ones_like(current)
        key = (kind, round(w, 4), round(l, 4))
        if key not in self.gains:
            raise SizingError(f"{self.source}: no sensitivity for {kind} w={w} l={l}, which the kit's "
                              "width and length terms need")
        log_i, width, length = self.gains[key]
        x = np.log(np.maximum(current, 1e-30))
        return np.interp(x, log_i, width), np.interp(x, log_i, length)

    def attach_geometry(self, geometry):
        for kind, (width, length, source) in geometry.items():
            if not (math.isfinite(width) and math.isfinite(length)) or width < 0 or length < 0:
                raise SizingError(f"{kind}: width and length sigma must be finite and not negative")
            m = self.mismatch[kind]
            m.width, m.length, m.source = width, length, source


def _number(entry, key, where):
    if key not in entry:
        raise SizingError(f"{where}: missing {key!r}")
    v = entry[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SizingError(f"{where}: {key!r} is not a finite number")
    return float(v)


# a curve as [x, y] pairs, rising in x from above 0
def _pairs(entry, key, where, columns, positive):
    raw = entry.get(key)
    if not isinstance(raw, list) or len(raw) < 2:
        raise SizingError(f"{where}: {key!r} needs at least two [{columns}] pairs")
    pairs = []
    for p in raw:
        if not (isinstance(p, list) and len(p) == 2
                and all(isinstance(x, (int, float)) and not isinstance(x, bool)
                        and (x > 0 if positive else x >= 0) for x in p)):
            kind = "positive numbers" if positive else "numbers >= 0"
            raise SizingError(f"{where}: {key!r} entry {p!r} is not a [{columns}] pair of {kind}")
        pairs.append((float(p[0]), float(p[1])))
    xs = [p[0] for p in pairs]
    if xs != sorted(xs) or xs[0] <= 0:
        raise SizingError(f"{where}: {key!r} must rise in its first column from above 0")
    return tuple(pairs)


# [current, gain] pairs, rising in current from above 0; a gain may take either sign
def _signed_pairs(entry, key, where):
    raw = entry.get(key)
    if not isinstance(raw, list) or len(raw) < 2:
        raise SizingError(f"{where}: {key!r} needs at least two [ampere, gain] pairs")
    pairs = []
    for p in raw:
        if not (isinstance(p, list) and len(p) == 2
                and all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in p)):
            raise SizingError(f"{where}: {key!r} entry {p!r} is not an [ampere, gain] pair of numbers")
        pairs.append((float(p[0]), float(p[1])))
    xs = [p[0] for p in pairs]
    if xs[0] <= 0 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise SizingError(f"{where}: {key!r} must rise in current from above 0")
    return pairs


def parse_table(text, source="<text>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise SizingError(f"{source}: garbled parameter table: {e}") from None
    for key in ("kit", "run"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise SizingError(f"{source}: missing {key!r}")
    table = Table(kit=data["kit"], run=data["run"], source=source)

    mism = data.get("mismatch")
    if not isinstance(mism, dict):
        raise SizingError(f"{source}: missing [mismatch]")
    for kind in ("nmos", "pmos"):
        where = f"{source}: [mismatch.{kind}]"
        entry = mism.get(kind)
        if not isinstance(entry, dict):
            raise SizingError(f"{where} missing")
        avt = _number(entry, "avt_mv_um", where) * 1e-3
        abeta = _number(entry, "abeta_pct_um", where) * 1e-2
        if avt <= 0 or abeta < 0:
            raise SizingError(f"{where}: mismatch coefficients must be positive")
        table.mismatch[kind] = Mismatch(avt, abeta)

    gains = data.get("sensitivity", [])
    if not isinstance(gains, list):
        raise SizingError(f"{source}: 'sensitivity' must be a list of tables")
    for i, entry in enumerate(gains):
        where = f"{source}: sensitivity {i + 1}"
        if not isinstance(entry, dict) or entry.get("kind") not in ("nmos", "pmos"):
            raise SizingError(f"{where}: kind must be nmos or pmos")
        unknown = set(entry) - {"kind", "w", "l", "width", "length"}
        if unknown:
            raise SizingError(f"{where}: unknown keys {sorted(unknown)}")
        w, l = _number(entry, "w", where), _number(entry, "l", where)
        curves = [_signed_pairs(entry, k, where) for k in ("width", "length")]
        if [p[0] for p in curves[0]] != [p[0] for p in curves[1]]:
            raise SizingError(f"{where}: 'width' and 'length' must use the same currents")
        key = (entry["kind"], round(w, 4), round(l, 4))
        if key in table.gains:
            raise SizingError(f"{where}: {entry['kind']} w={w} l={l} given twice")
        table.gains[key] = (np.log([p[0] for p in curves[0]]), np.array([p[1] for p in curves[0]]),
                            np.array([p[1] for p in curves[1]]))

    devices = data.get("device")
    if not isinstance(devices, list) or not devices:
        raise SizingError(f"{source}: no [[device]] entries")
    for i, entry in enumerate(devices):
        where = f"{source}: device {i + 1}"
        if not isinstance(entry, dict):
            raise SizingError(f"{where} is not a table")
        unknown = set(entry) - set(DEVICE_KEYS)
        if unknown:
            raise SizingError(f"{where}: unknown keys {sorted(unknown)}")
        kind, corner = entry.get("kind"), entry.get("corner")
        if kind not in ("nmos", "pmos"):
            raise SizingError(f"{where}: kind must be nmos or pmos")
        if corner not in CORNERS:
            raise SizingError(f"{where}: unknown corner {corner!r}")
        nums = {k: _number(entry, k, where) for k in ("temp", "vdd", "w", "l", "i0", "vt", "n", "dn",
                                                      "sigma", "lam", "theta", "cdd")}
        for k in ("w", "l", "i0", "n", "vdd"):
            if nums[k] <= 0:
                raise SizingError(f"{where}: {k!r} must be positive")
        for k in ("theta", "cdd"):
            if nums[k] < 0:
                raise SizingError(f"{where}: {k!r} is negative")
        if nums["n"] < 1.0:
            raise SizingError(f"{where}: slope factor below 1")
        pairs = _pairs(entry, "cgg", where, "ampere, farad", positive=True)
        if table.cap_grid is None:
            table.cap_grid = tuple(p[0] for p in pairs)
        elif tuple(p[0] for p in pairs) != table.cap_grid:
            raise SizingError(f"{where}: 'cgg' must use the currents of the first entry {table.cap_grid}")
        points = _pairs(entry, "ijd", where, "volt, ampere", positive=False)
        if table.leak_grid.setdefault((kind, corner), tuple(p[0] for p in points)) != tuple(p[0] for p in points):
            raise SizingError(f"{where}: 'ijd' must use the voltages of the other {kind} entries at {corner}")
        f = Finger(kind=kind, corner=corner, cgg=pairs, ijd=points, **nums)
        key = (kind, corner, round(f.w, 4), round(f.l, 4))
        if key in table.fingers:
            raise SizingError(f"{where}: {kind} w={f.w} l={f.l} at {corner} given twice")
        table.fingers[key] = f

    for kind in ("nmos", "pmos"):
        sizes = {(k[2], k[3]) for k in table.fingers if k[0] == kind}
        for corner in CORNERS:
            have = {(k[2], k[3]) for k in table.fingers if k[0] == kind and k[1] == corner}
            if have != sizes:
                raise SizingError(f"{source}: {kind} at {corner} lacks sizes {sorted(sizes - have)}")
    return table


# A table of a kit the library knows takes that kit's width and length sigma from its mismatch
# models; any other table must be given them with attach_geometry.
def load_table(path, pdk_root=None):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no parameter table at {path}")
    table = parse_table(path.read_text(), source=str(path))
    if table.kit in kits.KITS:
        table.attach_geometry(read_kit_geometry(table.kit, pdk_root))
    return table


def read_kit_geometry(kit, pdk_root=None):
    out = {}
    for kind in ("nmos", "pmos"):
        try:
            g = kitmismatch.read_geometry_sigma(kit, kind, pdk_root)
        except kitmismatch.KitMismatchError as e:
            raise SizingError(str(e)) from None
        out[kind] = (g.width, g.length, g.source)
    return out


# PARAMETER BANKS
# The fingers of many candidate sizes side by side, one row each, so that every solve below runs
# on all candidates at once. Voltages and currents are arrays of shape (candidates, points).

class Bank:
    def __init__(self, fingers):
        def column(name):
            return np.array([getattr(f, name) for f in fingers], dtype=float)[:, None]
        self.i0, self.vt, self.n, self.dn = column("i0"), column("vt"), column("n"), column("dn")
        self.sigma, self.lam, self.theta = column("sigma"), column("lam"), column("theta")
        self.cdd, self.vdd = column("cdd"), column("vdd")
        # leakage from 0 V up, on the voltages that every finger of one kind and corner shares
        self.leak_volts = np.concatenate([[0.0], [p[0] for p in fingers[0].ijd]])
        self.leak = np.array([[0.0] + [p[1] for p in f.ijd] for f in fingers])
        self.ut = thermal_voltage(column("temp"))
        self.log_cap_current = np.log10([p[0] for p in fingers[0].cgg])
        self.cgg = np.array([[p[1] for p in f.cgg] for f in fingers])

    def current(self, vg, vs, vd):
        return drain_current(self, vg, vs, vd)

    # gate capacitance of one finger at its drain current, held flat beyond the table
    def gate_cap(self, current):
        grid = self.log_cap_current
        x = np.clip(np.log10(np.maximum(current, 1e-30)), grid[0], grid[-1])
        j = np.clip(np.searchsorted(grid, x, side="right") - 1, 0, len(grid) - 2)
        rows = np.arange(self.cgg.shape[0])[:, None]
        c0, c1 = self.cgg[rows, j], self.cgg[rows, j + 1]
        return c0 + (c1 - c0) * (x - grid[j]) / (grid[j + 1] - grid[j])

    # held flat beyond the last voltage of the table
    def drain_leakage(self, vd):
        grid = self.leak_volts
        v = np.clip(vd, 0.0, grid[-1])
        j = np.clip(np.searchsorted(grid, v, side="right") - 1, 0, len(grid) - 2)
        rows = np.arange(self.leak.shape[0])[:, None]
        a, b = self.leak[rows, j], self.leak[rows, j + 1]
        return a + (b - a) * (v - grid[j]) / (grid[j + 1] - grid[j])

    # gm/I of ekv_f in saturation: (1 - e^-sqrt(ic)) / (n UT sqrt(ic))
    def gm_over_i(self, ic):
        root = np.sqrt(np.maximum(ic, 1e-12))
        return -np.expm1(-root) / (self.n * self.ut * root)


# BISECTION
# Every solve here is monotonic in its unknown, so a fixed count of halvings is both vectorised
# and bounded: 34 halvings of 2 V leave about 0.1 nV.

HALVINGS = 34


def bisect(fn, lo, hi, target):
    lo, hi, target = np.broadcast_arrays(*(np.asarray(a, dtype=float) for a in (lo, hi, target)))
    lo, hi = lo.copy(), hi.copy()
    for _ in range(HALVINGS):
        mid = 0.5 * (lo + hi)
        low = fn(mid) < target
        lo = np.where(low, mid, lo)
        hi = np.where(low, hi, mid)
    return 0.5 * (lo + hi)


# MIRROR UNITS

@dataclass(frozen=True)
class Unit:
    kind: str
    w: float
    lb: float           # bottom (current-setting) length
    mb: int = 4         # bottom fingers of one unit
    lt: float = 0.0     # top length of a self-cascode, 0 for a simple unit
    mt: int = 0         # top fingers of one unit

    @property
    def cascode(self):
        return self.mt > 0

    @property
    def gate_area(self):
        return self.w * (self.lb * self.mb + self.lt * self.mt)

    def label(self):
        text = f"{self.kind} w={self.w:g} bottom l={self.lb:g} m={self.mb}"
        if self.cascode:
            text += f", top l={self.lt:g} m={self.mt}"
        return text


def unit_from_description(desc):
    chain = next(iter(desc.groups.values())).chain
    bottom = desc.devices[chain[0]]
    if len(chain) == 1:
        return Unit(desc.kind, bottom.w, bottom.l, bottom.m)
    top = desc.devices[chain[1]]
    return Unit(desc.kind, bottom.w, bottom.l, bottom.m, top.l, top.m)


class Stack:
    """count units in parallel, gates common, sources on the rail; one row a candidate"""

    def __init__(self, table, units, corner, count):
        if len({(u.kind, u.cascode) for u in units}) != 1:
            raise SizingError("one stack holds units of one kind and one topology")
        self.bottom = Bank([table.finger(u.kind, corner, u.w, u.lb) for u in units])
        self.top = None
        self.kb = count * np.array([u.mb for u in units], dtype=float)[:, None]
        if units[0].cascode:
            self.top = Bank([table.finger(u.kind, corner, u.w, u.lt) for u in units])
            self.kt = count * np.array([u.mt for u in units], dtype=float)[:, None]
        self.vdd = self.bottom.vdd
        self.rows = len(units)

    def mid(self, vg, vd):
        vg, vd = np.broadcast_arrays(vg, vd)
        if self.top is None:
            return vd
        def balance(x):
            return self.kb * self.bottom.current(vg, 0.0, x) - self.kt * self.top.current(vg, x, vd)
        return bisect(balance, 0.0, vd, 0.0)

    def current(self, vg, vd):
        return self.kb * self.bottom.current(vg, 0.0, self.mid(vg, vd))

    def drain(self):
        return (self.top, self.kt) if self.top is not None else (self.bottom, self.kb)

    def leakage(self, vd):
        bank, k = self.drain()
        return k * bank.drain_leakage(vd)

    def diode_gate(self, current, lift=None):
        if lift is None:
            return bisect(lambda vg: self.current(vg, vg), 0.0, self.vdd, current)
        return bisect(lambda vg: self.current(vg, vg + lift(vg)), 0.0, self.vdd, current)

    def node_cap(self, vg, vd, gates_only=False):
        x = self.mid(vg, vd)
        per_finger = self.bottom.current(vg, 0.0, x)
        cap = self.kb * self.bottom.gate_cap(per_finger)
        if self.top is not None:
            cap = cap + self.kt * self.top.gate_cap(per_finger * self.kb / self.kt)
        if not gates_only:
            bank, k = self.drain()
            cap = cap + k * bank.cdd
        return cap

    def gm(self, vg, vd, step=1e-4):
        return (self.current(vg + step, vd) - self.current(vg - step, vd)) / (2 * step)


# MIRRORS

@dataclass(frozen=True)
class Follower:
    kind: str           # nmos: drain on VDD, pmos: drain on VSS
    w: float
    l: float
    m: int
    ib: float           # bias current, A
    cap: float = 0.0    # kit capacitor on the input node, F


@dataclass(frozen=True)
class Mirror:
    unit: Unit
    n_in: int = 1       # units on the input side
    n_out: int = 1      # units of one output branch
    branches: int = 1
    follower: Follower = None

    @property
    def ratio(self):
        return self.n_out / self.n_in

    @property
    def topology(self):
        if self.follower:
            return "buffered gate"
        return "self-cascode" if self.unit.cascode else "simple"

    @property
    def gate_area(self):
        area = self.unit.gate_area * (self.n_in + self.n_out * self.branches)
        if self.follower:
            area += self.follower.w * self.follower.l * self.follower.m
        return area


class Point:
    """candidate mirrors at one corner, each output into its load unit's diode"""

    def __init__(self, table, mirrors, loads, corner):
        first = mirrors[0]
        shape = (first.n_in, first.n_out, first.branches, first.follower)
        if any((m.n_in, m.n_out, m.branches, m.follower) != shape for m in mirrors):
            raise SizingError("candidates evaluated together share counts and follower")
        self.mirror = first
        self.corner = corner
        units = [m.unit for m in mirrors]
        self.inp = Stack(table, units, corner, first.n_in)
        self.out = Stack(table, units, corner, first.n_out)
        self.one = Stack(table, units, corner, 1)
        self.load = Stack(table, loads, corner, 1)
        self.load_curve = None
        if len(set(loads)) == 1:
            # one load for every candidate: its diode curve once, read back by interpolation
            one = Stack(table, loads[:1], corner, 1)
            v = np.linspace(0.0, float(one.vdd[0, 0]), 2001)[None, :]
            self.load_curve = (np.log(np.maximum(one.current(v, v)[0], 1e-30)), v[0])
        self.vdd = self.inp.vdd
        self.ut = self.inp.bottom.ut
        self.units = units
        self.table = table
        self.mismatch = table.mismatch[first.unit.kind]
        fo = first.follower
        self.follower = Bank([table.finger(fo.kind, corner, fo.w, fo.l)]) if fo else None
        self.gates = {}

    def full(self, values):
        values = np.atleast_1d(np.asarray(values, dtype=float))
        return np.broadcast_to(values[None, :], (self.inp.rows, values.size)).copy()

    # input drain above the mirror gate, as magnitudes from the mirror's own rail
    def lift(self, vg):
        fo = self.mirror.follower
        if fo is None:
            return np.zeros_like(vg)
        same = fo.kind == self.mirror.unit.kind
        vs = vg if same else self.vdd - vg
        gate = bisect(lambda v: fo.m * self.follower.current(v, vs, self.vdd), vs, vs + self.vdd, fo.ib)
        return gate - vs if same else vs - gate

    # input gate voltage at each current, the same currents for every candidate
    def gate(self, currents):
        key = tuple(np.atleast_1d(np.asarray(currents, dtype=float)))
        if key not in self.gates:
            i_in = self.full(key)
            vg = self.inp.diode_gate(i_in, self.lift)
            for _ in range(2):
                vg = self.inp.diode_gate(i_in - self.inp.leakage(vg + self.lift(vg)), self.lift)
            self.gates[key] = vg
        return self.gates[key]

    def output(self, vg, i_guess):
        i_out = i_guess
        for _ in range(4):
            if self.load_curve is not None:
                vload = np.interp(np.log(np.maximum(i_out, 1e-30)), *self.load_curve)
            else:
                vload = self.load.diode_gate(i_out)
            vout = self.vdd - vload
            i_out = self.out.current(vg, vout) + self.out.leakage(vout)
        return i_out, vout

    def dc(self, currents):
        i_in = self.full(currents)
        vg = self.gate(currents)
        i_out, vout = self.output(vg, i_in * self.mirror.ratio)
        return {"vg": vg, "vin": vg + self.lift(vg), "vout": vout, "iout": i_out,
                "err_pct": 100.0 * (i_out / (i_in * self.mirror.ratio) - 1.0)}

    # lowest output voltage that keeps the output within 1 % of its value at the load's voltage
    def knee(self, current):
        i_in = self.full(current)
        vg = self.gate(current)
        i_ref, vref = self.output(vg, i_in * self.mirror.ratio)
        return bisect(lambda v: self.out.current(vg, v), 0.0, vref, 0.99 * i_ref)[:, 0]

    def off_current(self):
        return self.one.current(0.0, self.vdd)[:, 0]

    def sigma_ratio(self, current):
        vg = self.gate(current)
        vin = vg + self.lift(vg)
        x = self.inp.mid(vg, vin)
        b, h = self.inp.bottom, 1e-4
        gm_over_i = (np.log(b.current(vg + h, 0.0, x)) - np.log(b.current(vg - h, 0.0, x))) / (2 * h)
        per_finger = b.current(vg, 0.0, x)
        unit = np.empty(len(self.units))
        for r, u in enumerate(self.units):
            width_gain, length_gain = self.table.geometry_gains(u.kind, u.w, u.lb, per_finger[r, 0])
            unit[r] = unit_sigma(self.mismatch, gm_over_i[r, 0], u.w, u.lb, u.mb, width_gain, length_gain)
        return unit * math.sqrt(1.0 / self.mirror.n_in + 1.0 / self.mirror.n_out)

    # capacitance of the node that integrates the input current
    def slow_cap(self, vg):
        if self.mirror.follower is None:
            cap = self.inp.node_cap(vg, vg)
            return cap + self.mirror.branches * self.out.node_cap(vg, self.vdd / 2, gates_only=True)
        fo = self.mirror.follower
        bank, k = self.inp.drain()
        return k * bank.cdd + fo.m * self.follower.gate_cap(np.full((1, 1), fo.ib / fo.m)) + fo.cap

    def gate_cap(self, vg):
        cap = self.inp.node_cap(vg, vg + self.lift(vg), gates_only=True)
        return cap + self.mirror.branches * self.out.node_cap(vg, self.vdd / 2, gates_only=True)

    # 1 % time of the current into the next cell after an ideal input step from i0 to i1 at t = 0.
    # The gate follows the slow node, so its time against voltage is one integral. The next cell's
    # diode then follows on a time grid, and its swing charges the output's drain capacitance,
    # which the output pin sees as well.
    def step(self, i0, i1, points=600, coarse=17, steps=6000, window=30e-6):
        if self.load_curve is None:
            raise SizingError("a step needs one load unit for every candidate")
        rows = self.inp.rows
        v0 = self.gate(i0)
        v1 = self.gate(i1)
        _, vout = self.output(v1, self.full(i1) * self.mirror.ratio)
        u = 1.0 - (1.0 - np.linspace(0.0, 1.0, points)[None, :]) ** 3
        grid = v0 + (v1 - v0) * u
        lift = self.lift(grid)
        i_node = self.inp.current(grid, grid + lift) + self.inp.leakage(grid + lift)
        i_out = self.out.current(grid, vout)
        uc = np.linspace(0.0, 1.0, coarse)[None, :]
        caps = np.broadcast_to(self.slow_cap(v0 + (v1 - v0) * uc), (rows, coarse))
        cap = np.array([np.interp(u[0], uc[0], row) for row in caps])
        integrand = cap / np.maximum(np.abs(i1 - i_node), 1e-30)
        dv = np.abs(np.diff(grid, axis=1))
        t = np.concatenate([np.zeros((rows, 1)),
                            np.cumsum(0.5 * (integrand[:, 1:] + integrand[:, :-1]) * dv, axis=1)], axis=1)
        time = np.linspace(0.0, window, steps + 1)
        drive = np.array([np.interp(time, t[r], i_out[r]) for r in range(rows)])

        # next cell's diode node, backward Euler on its own curve
        log_i, volts = self.load_curve
        def load_current(v):
            return np.exp(np.interp(v, volts, log_i))
        one = float(self.load.vdd[0, 0]) / (len(volts) - 1)
        vl = np.interp(np.log(drive[:, 0]), log_i, volts)
        vl_end = np.interp(np.log(drive[:, -1]), log_i, volts)
        c_load = (self.load.node_cap(vl_end[:, None], vl_end[:, None])
                  + self.load.node_cap(vl_end[:, None], self.vdd / 2, gates_only=True))[:, 0]
        bank, k = self.out.drain()
        c_drain = (k * bank.cdd)[:, 0]
        dt = time[1] - time[0]
        pin = np.empty_like(drive)
        pin[:, 0] = drive[:, 0]
        for n in range(steps):
            il = load_current(vl)
            gl = (load_current(vl + one) - il) / one
            dvl = dt * (drive[:, n + 1] - il) / (c_load + c_drain + dt * gl)
            vl = vl + dvl
            pin[:, n + 1] = drive[:, n + 1] - c_drain * dvl / dt

        final = i_out[:, -1:]
        band = 0.01 * np.abs(final - pin[:, :1])
        outside = np.abs(pin - final) > band
        settle = np.full(rows, np.inf)
        for r in range(rows):
            if outside[r, -1]:
                continue
            last = np.nonzero(outside[r])[0]
            settle[r] = 0.0 if last.size == 0 else time[last[-1] + 1]
        return settle

    def tau(self, current):
        vg = self.gate(current)
        vin = vg + self.lift(vg)
        return (self.slow_cap(vg) / self.inp.gm(vg, vin))[:, 0]

    # The input node integrates (gm_in / C_in) and the gate node is the follower's pole
    # (gm_f / C_gate): s^2 + w_g s + w_g w_i, so zeta = sqrt(w_g / w_i) / 2.
    def damping(self, current):
        fo = self.mirror.follower
        if fo is None:
            return np.full(self.inp.rows, np.inf)
        vg = self.gate(current)
        vin = vg + self.lift(vg)
        w_in = self.inp.gm(vg, vin) / self.slow_cap(vg)
        ic_f = fo.ib / (fo.m * float(self.follower.i0[0, 0]))
        gm_f = fo.ib * float(self.follower.gm_over_i(ic_f)[0, 0])
        w_gate = gm_f / self.gate_cap(vg)
        return (0.5 * np.sqrt(w_gate / w_in))[:, 0]


# BUDGETS

RANGE = 1e-8 * 10.0 ** (np.arange(13) / 6.0)      # 13 currents, 10 nA to 1 uA
FULL_SCALE = 2.41e-6                             # largest wire current of stage 2
W8 = 0.70711
STEP = (1e-8, 1e-7)
TAU_MAX = 0.5e-6                                 # a stage's tau at 100 nA
SETTLE_MAX = 6.9 * TAU_MAX                       # its 1 % time, one stage in weak inversion
TSIGMA2_MAX = 5e-6 * 0.02 ** 2
DAMPING_MIN = 0.83                               # overshoot under 1 %


@dataclass
class Budget:
    name: str
    unit: str
    limit: float
    sense: str          # max: figure <= limit, abs: |figure| <= limit, min: figure >= limit
    gates: bool = True
    scale: float = 1.0  # what a miss of one unit of score means for a min budget
    figure: float = math.nan
    corner: str = ""

    @property
    def met(self):
        if not math.isfinite(self.figure):
            return False
        if self.sense == "max":
            return self.figure <= self.limit
        if self.sense == "abs":
            return abs(self.figure) <= self.limit
        return self.figure >= self.limit

    # at most 1 when met
    def score(self):
        if not math.isfinite(self.figure):
            return math.inf
        if self.sense == "max":
            return self.figure / self.limit
        if self.sense == "abs":
            return abs(self.figure) / self.limit
        return 1.0 + (self.limit - self.figure) / self.scale


def worst(by_corner, sense):
    """the corner and value that a budget is judged at; ties keep the first corner"""
    if not by_corner:
        raise SizingError("no corner to judge")
    best = None
    for corner in CORNERS:
        if corner not in by_corner:
            continue
        v = by_corner[corner]
        if math.isnan(v):
            return corner, v
        if sense == "max":
            bad = v
        elif sense == "abs":
            bad = abs(v)
        else:
            bad = -v
        if best is None or bad > best[0]:
            best = (bad, corner, v)
    return best[1], best[2]


def signed_worst(errors):
    idx = np.argmax(np.abs(errors), axis=1)
    return errors[np.arange(errors.shape[0]), idx]


def budgets_for(role, buffered):
    err = 0.5 if role == "unit" else 0.8
    rows = [
        Budget("error, worst 10 nA..1 uA", "%", err, "abs"),
        Budget("error at 1 uA", "%", err, "abs"),
        Budget("1 % settling 10 to 100 nA", "us", SETTLE_MAX * 1e6, "max"),
        Budget("tau at 100 nA", "us", TAU_MAX * 1e6, "max", gates=False),
        Budget("sigma of the ratio at 100 nA", "%", 1.4, "max"),
        Budget("t_settle x sigma^2", "s", TSIGMA2_MAX, "max"),
        Budget("headroom margin at 2.41 uA", "V", 0.0, "min", scale=0.1),
    ]
    if buffered:
        rows.append(Budget("input drain over its knee at 10 nA", "mV", 0.0, "min", scale=100.0))
        rows.append(Budget("loop damping, 10 nA and 1 uA", "", DAMPING_MIN, "min", scale=DAMPING_MIN))
    else:
        rows.append(Budget("off current of a unit, share of its least current", "%", 1.5, "max"))
    return rows


def evaluate(table, mirrors, loads, role="unit", corners=CORNERS):
    """budgets of each candidate mirror (each with its load unit), judged at its worst corner"""
    if role not in ("unit", "twiddle"):
        raise SizingError(f"unknown role {role!r}")
    buffered = mirrors[0].follower is not None
    figures = {}
    for corner in corners:
        p = Point(table, mirrors, loads, corner)
        vg = p.gate(RANGE)
        for i, current in enumerate(RANGE):
            p.gates[(float(current),)] = vg[:, i:i + 1]
        dc = p.dc(RANGE)
        err = dc["err_pct"]
        if role == "twiddle":
            err = 100.0 * ((1.0 + err / 100.0) * p.mirror.ratio / W8 - 1.0)
        settle = p.step(*STEP)
        sigma = p.sigma_ratio(1e-7)

        # headroom: the PMOS diode of a 2.41 uA wire over the NMOS stage's knee
        if mirrors[0].unit.kind == "nmos":
            knee = p.knee(FULL_SCALE)
            vsg = p.load.diode_gate(p.full(FULL_SCALE))[:, 0]
        else:
            vsg = p.dc(FULL_SCALE)["vin"][:, 0]
            nmos = Point(table, [Mirror(l) for l in loads], [m.unit for m in mirrors], corner)
            knee = nmos.knee(FULL_SCALE)
        margin = p.vdd[:, 0] - 0.1 - (vsg + knee)

        row = {
            "error, worst 10 nA..1 uA": signed_worst(err),
            "error at 1 uA": err[:, -1],
            "1 % settling 10 to 100 nA": settle * 1e6,
            "tau at 100 nA": p.tau(1e-7) * 1e6,
            "sigma of the ratio at 100 nA": sigma * 100.0,
            "t_settle x sigma^2": settle * sigma ** 2,
            "headroom margin at 2.41 uA": margin,
        }
        if buffered:
            # the top device of a self-cascode, or the whole of a simple unit
            low = p.dc(RANGE[0])
            x = p.inp.mid(low["vg"], low["vin"]) if p.inp.top is not None else 0.0
            row["input drain over its knee at 10 nA"] = ((low["vin"] - x - 4 * p.ut) * 1e3)[:, 0]
            row["loop damping, 10 nA and 1 uA"] = np.minimum(p.damping(RANGE[0]), p.damping(RANGE[-1]))
        else:
            least = RANGE[0] / mirrors[0].n_in
            row["off current of a unit, share of its least current"] = 100.0 * p.off_current() / least
        figures[corner] = row

    result = []
    for i in range(len(mirrors)):
        rows = budgets_for(role, buffered)
        for b in rows:
            b.corner, b.figure = worst({c: float(figures[c][b.name][i]) for c in corners}, b.sense)
        result.append(rows)
    return result


def feasible(rows):
    return all(b.met for b in rows if b.gates)


def score(rows):
    return max(b.score() for b in rows if b.gates)


def misses(rows):
    return sum(not b.met for b in rows if b.gates)


# Budgets whose miss leaves a cell that fails a row outright (a binding row's allocation, the
# settling row, a stage that cannot pass full scale); the others cost accuracy at an end of the
# range.
HARD = ("error at 1 uA", "1 % settling 10 to 100 nA", "headroom margin at 2.41 uA")


def hard_misses(rows):
    return sum(not b.met for b in rows if b.gates and b.name in HARD)


# feasible candidates by gate area; the others by their hard misses, then all misses, then the
# worst miss
def rank_key(mirror, rows):
    if feasible(rows):
        return (0, 0, 0, mirror.gate_area)
    return (1, hard_misses(rows), misses(rows), score(rows))


# CANDIDATES

NF_TOP = (1, 2, 3, 4, 5, 6, 8, 10, 12, 14, 16, 20, 24, 30)
AREA_MAX = {"unit": 400.0, "twiddle": 1000.0}      # um2 of gate in one mirror


def candidate_units(table, kind, topology, units_per_mirror=2, area_max=AREA_MAX["unit"]):
    sizes = table.sizes(kind)
    widths = sorted({w for w, _ in sizes})
    out = []
    for w in widths:
        lengths = sorted(l for ww, l in sizes if ww == w)
        for lb in lengths:
            if topology == "simple":
                for nf in (1, 3, 5):
                    out.append(Unit(kind, w, lb, 4 * nf))
                continue
            for lt in lengths:
                if lt >= lb:
                    continue
                for nf in NF_TOP:
                    out.append(Unit(kind, w, lb, 4, lt, 4 * nf))
    return [u for u in out if units_per_mirror * u.gate_area <= area_max]


def pick(table, kind, load, role="unit", topology="self-cascode", n_in=1, n_out=1, branches=1,
         follower=None, units=None, corners=CORNERS):
    """every candidate with its budgets, best first (rank_key)"""
    units = units or candidate_units(table, kind, topology, n_in + n_out * branches, AREA_MAX[role])
    if not units:
        raise SizingError(f"no {topology} candidate of {kind} in the parameter table")
    mirrors = [Mirror(u, n_in, n_out, branches, follower) for u in units]
    rows = evaluate(table, mirrors, [load] * len(mirrors), role, corners)
    return sorted(zip(mirrors, rows), key=lambda mr: rank_key(*mr))


# WEIGHTS
# What the model says each weight of the description comes to at one current, for the comparison
# with ngspice: the unit copy, 12/17, the negative cell's -1 and the tap's 1.

def weights(table, nunit, punit, corner, currents=(1e-8, 1e-7, 1e-6)):
    out = {}
    currents = np.asarray(currents, dtype=float)
    for tag, unit, load in (("n", nunit, punit), ("p", punit, nunit)):
        p = Point(table, [Mirror(unit)], [load], corner)
        out[f"unit1_{tag}"] = (p.dc(currents)["iout"] / currents)[0]
        p = Point(table, [Mirror(unit, 17, 12)], [load], corner)
        out[f"w1217_{tag}"] = (p.dc(currents)["iout"] / currents)[0]
    p = Point(table, [Mirror(punit)], [nunit], corner)
    full, half = p.dc(currents)["iout"][0], p.dc(currents / 2)["iout"][0]
    out["neg"] = (half - full) / (currents - currents / 2)
    p = Point(table, [Mirror(nunit, 1, 1, 2)], [punit], corner)
    out["tap"] = (p.dc(currents)["iout"] / currents)[0]
    return out


def step_time(table, unit, load, corner):
    return float(Point(table, [Mirror(unit)], [load], corner).step(*STEP)[0])


# CLI

TABLE_DIR = Path(__file__).resolve().parent.parent / "tests" / "cases" / "sizing"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def si(text):
    text = text.strip().lower()
    scale = SUFFIX.get(text[-1:], None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise SizingError(f"cannot read {text!r} as a number") from None


def parse_follower(text):
    parts = text.split(",")
    if len(parts) != 6 or parts[0] not in ("nmos", "pmos"):
        raise SizingError("--follower takes kind,w,l,m,ib,cap (for example nmos,2,1,1,10u,0.5p)")
    return Follower(parts[0], si(parts[1]), si(parts[2]), int(si(parts[3])), si(parts[4]), si(parts[5]))


def format_rows(rows):
    lines = ["| budget | figure | limit | worst corner | status |", "|---|---|---|---|---|"]
    for b in rows:
        sign = {"max": "<=", "abs": "+-", "min": ">="}[b.sense]
        unit = f" {b.unit}" if b.unit else ""
        status = ("met" if b.met else "MISSED") if b.gates else "printed"
        lines.append(f"| {b.name} | {b.figure:.4g}{unit} | {sign} {b.limit:g}{unit} | {b.corner} | {status} |")
    return "\n".join(lines)


def describe_mirror(mirror):
    text = f"{mirror.topology}, {mirror.n_in}:{mirror.n_out}"
    if mirror.branches > 1:
        text += f" x {mirror.branches} branches"
    text += f"; unit {mirror.unit.label()}; gate area {mirror.gate_area:.1f} um2"
    if mirror.follower:
        fo = mirror.follower
        text += (f"; follower {fo.kind} w={fo.w:g} l={fo.l:g} m={fo.m}, ib {fo.ib * 1e6:g} uA, "
                 f"capacitor {fo.cap * 1e12:g} pF")
    return text


def main(argv=None):
    import argparse
    import sys
    from sutmirrorlib import describe

    ap = argparse.ArgumentParser(prog="python -m sutmirrorlib.sizing",
                                 description="budgets of a mirror from the fitted device table")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--cell", default="unit_nmirror", choices=("unit_nmirror", "unit_pmirror", "twiddle"))
    ap.add_argument("--table", help="parameter table (default: tests/cases/sizing/params_KIT.toml)")
    ap.add_argument("--pick", action="store_true", help="search the table's sizes for the unit")
    ap.add_argument("--topology", default="self-cascode", choices=("simple", "self-cascode"))
    ap.add_argument("--follower", help="buffered gate: kind,w,l,m,ib,cap")
    ap.add_argument("--show", type=int, default=5, help="ranked candidates printed with --pick")
    a = ap.parse_args(argv)
    try:
        table = load_table(a.table or TABLE_DIR / f"params_{a.kit}.toml")
        if table.kit != a.kit:
            raise SizingError(f"{table.source} is the table of {table.kit}, not {a.kit}")
        nunit = unit_from_description(describe.load_cell("unit_nmirror", a.kit))
        punit = unit_from_description(describe.load_cell("unit_pmirror", a.kit))
        follower = parse_follower(a.follower) if a.follower else None
        if a.cell == "unit_nmirror":
            unit, load, role, counts = nunit, punit, "unit", (1, 1, 1)
        elif a.cell == "unit_pmirror":
            unit, load, role, counts = punit, nunit, "unit", (1, 1, 1)
        else:
            unit, load, role, counts = punit, nunit, "twiddle", (17, 12, 4)
        print(f"{a.cell} on {a.kit}, {table.run}")
        print(f"load: the diode of {load.label()}")
        m = table.mismatch[unit.kind]
        print(f"{unit.kind} width and length sigma of one finger: {m.width * 1e3:g} nm, {m.length * 1e3:g} nm "
              f"({m.source})")
        if a.pick:
            ranked = pick(table, unit.kind, load, role, a.topology, *counts, follower=follower)
            fits = sum(feasible(r) for _, r in ranked)
            print(f"{len(ranked)} candidates, {fits} meet every budget")
            for m, rows in ranked[:a.show]:
                print(f"- {describe_mirror(m)}: {misses(rows)} budgets missed ({hard_misses(rows)} of them hard), "
                      f"worst at {score(rows):.3g} of its limit")
            mirror, rows = ranked[0]
            print(f"\npick: {describe_mirror(mirror)}")
            if not feasible(rows):
                print("no candidate meets every budget; the pick misses the fewest hard budgets "
                      f"({', '.join(HARD)}), then the fewest, then by the least worst miss")
        else:
            mirror = Mirror(unit, *counts, follower=follower)
            rows = evaluate(table, [mirror], [load], role)[0]
            print(f"drawn: {describe_mirror(mirror)}")
        print(format_rows(rows))
    except (SizingError, describe.DescriptionError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
