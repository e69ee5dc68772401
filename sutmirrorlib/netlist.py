def fmt(v):
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return s or "0"


# w is the finger width and m the finger count; LVS multiplies by m only, never by nf
def subckt(desc):
    kit = desc.kit
    lines = [f"* {desc.cell} on {kit.PDK}: {desc.about}".rstrip(": "),
             "* written by sutmirrorlib.netlist from the cell's description; do not edit",
             f".subckt {desc.cell} {' '.join(desc.ports)}"]
    u = kit.NETLIST_UNIT
    for dev in desc.devices.values():
        kd = kit.DEVICES[dev.kind]
        lines.append(f"{kd['prefix']}{dev.name} {dev.d} {dev.g} {dev.s} {dev.b} {kd['model']} "
                     f"w={fmt(dev.w)}{u} l={fmt(dev.l)}{u} m={dev.m}")
    lines.append(f".ends {desc.cell}")
    return "\n".join(lines) + "\n"
