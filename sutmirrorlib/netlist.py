from sutmirrorlib import mos
from sutmirrorlib.blocks import mirror

AREA_UNIT = {"": "", "u": "p"}    # area suffix for each length suffix


def fmt(v, places=4):
    s = f"{v:.{places}f}".rstrip("0").rstrip(".")
    return s or "0"


# JUNCTIONS
# A strip between two gates is split evenly between them and an end strip belongs to its one gate,
# as the row shares them and as Magic's extraction splits them. The half of a rail strip beside a
# dummy and the row's end strips go to the dummies, which carry no junction values: a dummy on the
# bulk is left out of the netlist and leaks nothing, and one tied to another net is written bare. Perimeters include the gate edge (permod = 1 in the SKY130
# models). Values are per finger in um and um2, and the line's m multiplies them.
def junctions(kit, w, rows, devices):
    width = mos.um(w)
    sums = {name: {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0} for name in devices}
    fingers = dict.fromkeys(devices, 0)
    for strips, gates in rows:
        _row_junctions(kit, width, strips, gates, devices, sums, fingers)
    dbu = kit.DBU
    out = {}
    for name, dev in devices.items():
        if fingers[name] != dev.m:
            raise ValueError(f"{name}: the array draws {fingers[name]} fingers, the description {dev.m}")
        out[name] = {key: value * (dbu * dbu if key[0] == "a" else dbu) / dev.m
                     for key, value in sums[name].items()}
    return out


def _row_junctions(kit, width, strips, gates, devices, sums, fingers):
    spans, _ = mos.row_spans(kit, 0, strips, gates)
    for i, gate in enumerate(gates):
        dev = devices.get(gate[0])
        if dev is None:
            continue
        fingers[dev.name] += 1
        for j in (i, i + 1):
            if strips[j] == dev.d:
                side = "d"
            elif strips[j] == dev.s:
                side = "s"
            else:
                raise ValueError(f"{dev.name}: strip {j} on {strips[j]!r} is neither its drain nor its source")
            length = spans[j][1] - spans[j][0]
            sharers = (j > 0) + (j < len(gates))
            sums[dev.name]["a" + side] += length * width / sharers
            sums[dev.name]["p" + side] += 2 * (length + width) / sharers


# w is the finger width and m the finger count; LVS multiplies by m only, never by nf
def subckt(desc):
    kit = desc.kit
    lines = [f"* {desc.cell} on {kit.PDK}: {desc.about}".rstrip(": "),
             "* written by sutmirrorlib.netlist from the cell's description; do not edit",
             f".subckt {desc.cell} {' '.join(desc.ports)}"]
    u = kit.NETLIST_UNIT
    found = {}
    _, _, arr = mirror.build(desc)
    w = next(iter(desc.devices.values())).w
    if kit.NETLIST_JUNCTIONS:
        found = junctions(kit, w, [(p.strips, p.gates) for p in arr.plans], desc.devices)
    for dev in desc.devices.values():
        kd = kit.DEVICES[dev.kind]
        line = (f"{kd['prefix']}{dev.name} {dev.d} {dev.g} {dev.s} {dev.b} {kd['model']} "
                f"w={fmt(dev.w)}{u} l={fmt(dev.l)}{u} m={dev.m}")
        if dev.name in found:
            j = found[dev.name]
            a, p = AREA_UNIT[u], u
            line += (f" ad={fmt(j['ad'], 6)}{a} as={fmt(j['as'], 6)}{a}"
                     f" pd={fmt(j['pd'], 6)}{p} ps={fmt(j['ps'], 6)}{p}")
        lines.append(line)

    # DUMMIES
    # A dummy whose gate and diffusion sit on the bulk is no device to either LVS. One tied to
    # another net (a pair's common source) is kept by the kit's KLayout deck, so it is written.
    bulk = next(iter(desc.devices.values())).b
    tied = {}
    for f in arr.fingers:
        if f.dummy and f.gate != bulk:
            tied.setdefault((f.gate, f.l), 0)
            tied[(f.gate, f.l)] += 1
    kd = kit.DEVICES[desc.kind]
    for k, ((net, length), count) in enumerate(sorted(tied.items())):
        lines.append(f"{kd['prefix']}DUMMY{k} {net} {net} {net} {bulk} {kd['model']} "
                     f"w={fmt(w)}{u} l={fmt(length)}{u} m={count}")
    lines.append(f".ends {desc.cell}")
    return "\n".join(lines) + "\n"
