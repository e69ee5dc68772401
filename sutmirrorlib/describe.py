from dataclasses import dataclass, field
from pathlib import Path
import tomllib

from sutmirrorlib import kits
from sutmirrorlib.primitives import placement

CELL_DIR = Path(__file__).parent / "cells"
PRIMITIVES = ("mirror", "pair")


class DescriptionError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    size: str
    w: float = 0.0      # finger width, um
    l: float = 0.0      # gate length, um
    nf: int = 1         # fingers in each half of a segment
    m: int = 0          # fingers in parallel: 2 nf a segment

    def terminals(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclass
class Group:
    name: str
    chain: list         # device names from the rail up
    terminal: str = ""  # drain net of the chain's top device
    units: int = 1
    segments: int = 0


@dataclass
class Description:
    cell: str
    about: str
    kit: object
    ports: list
    rail: str
    feedthrough: list
    devices: dict = field(default_factory=dict)
    groups: dict = field(default_factory=dict)
    primitive: str = "mirror"   # "mirror" (m:n, one gate net) or "pair" (two gates, one source)
    rows: object = 1    # rows of the array, or "smallest": the count that gives the smallest cell
    source: str = ""

    @property
    def kind(self):
        return next(iter(self.devices.values())).kind

    def nets(self):
        out = []
        for dev in self.devices.values():
            for n in dev.terminals().values():
                if n not in out:
                    out.append(n)
        return out


def _need(table, key, where, typ=None):
    if not isinstance(table, dict) or key not in table:
        raise DescriptionError(f"{where}: missing key {key!r}")
    v = table[key]
    if typ is not None and not isinstance(v, typ):
        raise DescriptionError(f"{where}: {key!r} must be {typ.__name__ if isinstance(typ, type) else typ}")
    return v


def parse(text, kit_name, source="<text>"):
    try:
        kit = kits.get(kit_name)
    except kits.KitError as e:
        raise DescriptionError(f"{source}: {e}") from None
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise DescriptionError(f"{source}: garbled description: {e}") from None
    cell = _need(raw, "cell", source, str)
    where = f"{source} ({cell})"
    ports = _need(raw, "ports", where, list)
    rail = _need(raw, "rail", where, str)
    feed = raw.get("feedthrough", [])
    if rail not in ports:
        raise DescriptionError(f"{where}: rail {rail!r} is not a port")
    sizes_all = _need(raw, "size", where, dict)
    if kit.NAME not in sizes_all:
        raise DescriptionError(f"{where}: no [size.{kit.NAME}] table")
    sizes = sizes_all[kit.NAME]
    desc = Description(cell=cell, about=raw.get("about", ""), kit=kit, ports=list(ports),
                       rail=rail, feedthrough=list(feed), source=source,
                       primitive=raw.get("primitive", "mirror"))
    if desc.primitive not in PRIMITIVES:
        raise DescriptionError(f"{where}: primitive {desc.primitive!r} is not one of {list(PRIMITIVES)}")
    for i, dv in enumerate(_need(raw, "device", where, list)):
        dw = f"{where} device {i + 1}"
        name = _need(dv, "name", dw, str)
        kind = _need(dv, "kind", dw, str)
        if kind not in kit.DEVICES:
            raise DescriptionError(f"{dw}: kind {kind!r} is not one of {sorted(kit.DEVICES)}")
        dev = Device(name=name, kind=kind, d=_need(dv, "d", dw, str), g=_need(dv, "g", dw, str),
                     s=_need(dv, "s", dw, str), b=_need(dv, "b", dw, str),
                     size=_need(dv, "size", dw, str))
        if name in desc.devices:
            raise DescriptionError(f"{dw}: device {name!r} named twice")
        sz = sizes.get(dev.size)
        if not isinstance(sz, dict):
            raise DescriptionError(f"{dw}: size {dev.size!r} missing from [size.{kit.NAME}]")
        try:
            dev.w = float(sz["w"])
            dev.l = float(sz["l"])
            dev.nf = int(sz.get("nf", 1))
        except (KeyError, TypeError, ValueError):
            raise DescriptionError(f"{dw}: size {dev.size!r} needs numbers w and l") from None
        if dev.nf < 1:
            raise DescriptionError(f"{dw}: nf={dev.nf}; at least one finger a half-segment")
        if dev.w < kit.MIN_W - 1e-9 or dev.l < kit.MIN_L - 1e-9:
            raise DescriptionError(
                f"{dw}: w={dev.w} l={dev.l} um is under the kit's minimum "
                f"w={kit.MIN_W} l={kit.MIN_L} um")
        for v in (dev.w, dev.l):
            if abs(v / kit.GRID - round(v / kit.GRID)) > 1e-6:
                raise DescriptionError(f"{dw}: size {v} um is off the {kit.GRID} um grid")
        desc.devices[name] = dev
    if not desc.devices:
        raise DescriptionError(f"{where}: no devices")
    kinds = {d.kind for d in desc.devices.values()}
    if len(kinds) != 1:
        raise DescriptionError(f"{where}: one row holds one device kind, found {sorted(kinds)}")
    # NETS
    count = {}
    for dev in desc.devices.values():
        for n in dev.terminals().values():
            count[n] = count.get(n, 0) + 1
    for n, k in count.items():
        if k < 2 and n not in ports:
            raise DescriptionError(f"{where}: net {n!r} is dangling (one terminal, not a port)")
    for p in ports:
        if p not in count and p not in feed:
            raise DescriptionError(f"{where}: port {p!r} touches no device and is not a feedthrough")
    # GROUPS AND PLACEMENT
    # A group is a chain of devices in series from the rail up (two devices: a self-cascode).
    # Each segment draws the chain twice, mirrored about its last strip, so a device below the
    # top needs an odd nf for the half-segment to climb from the rail to the top device.
    for i, gr in enumerate(_need(raw, "group", where, list)):
        gw = f"{where} group {i + 1}"
        g = Group(name=_need(gr, "name", gw, str), chain=list(_need(gr, "chain", gw, list)),
                  units=gr.get("units", 1))
        if g.name in desc.groups:
            raise DescriptionError(f"{gw}: group {g.name!r} named twice")
        prev = rail
        for j, dn in enumerate(g.chain):
            if dn not in desc.devices:
                raise DescriptionError(f"{gw}: chain names unknown device {dn!r}")
            dev = desc.devices[dn]
            if dev.s != prev:
                raise DescriptionError(f"{gw}: {dn} source {dev.s!r} does not follow {prev!r}")
            if j < len(g.chain) - 1 and dev.nf % 2 == 0:
                raise DescriptionError(f"{gw}: {dn} has nf={dev.nf}; a device below the chain's top needs odd nf")
            prev = dev.d
        g.terminal = prev
        desc.groups[g.name] = g
    ws = {d.w for d in desc.devices.values()}
    if len(ws) != 1:
        raise DescriptionError(f"{where}: devices of one row share one finger width, found {sorted(ws)}")
    used = [dn for g in desc.groups.values() for dn in g.chain]
    missing = [dn for dn in desc.devices if dn not in used]
    if missing or len(used) != len(set(used)):
        raise DescriptionError(f"{where}: every device is in exactly one group chain ({missing or 'repeat'})")
    pl = raw.get("placement", {})
    if not isinstance(pl, dict):
        raise DescriptionError(f"{where}: placement must be a table")
    unknown = sorted(set(pl) - {"rows"})
    if unknown:
        raise DescriptionError(f"{where}: placement key(s) {unknown}; positions come from the generator, "
                               "a description gives only rows")
    desc.rows = pl.get("rows", 1)
    if desc.rows != "smallest" and (not isinstance(desc.rows, int) or isinstance(desc.rows, bool) or desc.rows < 1):
        raise DescriptionError(f"{where}: placement rows={desc.rows!r}; a count of 1 or more, or \"smallest\"")
    try:
        seg = placement.segments({g.name: g.units for g in desc.groups.values()})
    except placement.PlacementError as e:
        raise DescriptionError(f"{where}: {e}") from None
    for g in desc.groups.values():
        g.segments = seg[g.name]
        for dn in g.chain:
            desc.devices[dn].m = 2 * desc.devices[dn].nf * g.segments
    return desc


def load(path, kit_name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise DescriptionError(f"{path}: cannot read description: {e.strerror}") from None
    return parse(text, kit_name, source=str(path))


def cell_names():
    return sorted(p.stem for p in CELL_DIR.glob("*.toml"))


def load_cell(cell, kit_name):
    return load(CELL_DIR / f"{cell}.toml", kit_name)
