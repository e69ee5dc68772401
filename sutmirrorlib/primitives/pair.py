from sutmirrorlib.primitives import array, mirror


# Matched pair: two devices of one size with their own gates and drains and a common source (the
# description's rail), in a common-centroid array. Dummies sit on the common source, dummy rows on
# the ring's supply.
def draw(desc, rows=None):
    groups = list(desc.groups.values())
    if len(groups) != 2 or any(len(g.chain) != 1 for g in groups):
        raise array.ArrayError(f"{desc.cell}: a matched pair is two groups of one device each")
    a, b = (desc.devices[g.chain[0]] for g in groups)
    if (a.w, a.l, a.nf) != (b.w, b.l, b.nf) or groups[0].units != groups[1].units:
        raise array.ArrayError(f"{desc.cell}: the two devices of a matched pair have one size and one unit count")
    if a.g == b.g:
        raise array.ArrayError(f"{desc.cell}: the pair's gates are one net; that is a mirror")
    if desc.rail == mirror.RING_SUPPLY["ptap" if desc.kind == "nmos" else "ntap"]:
        raise array.ArrayError(f"{desc.cell}: the pair's common source is its own net, not the ring's supply")
    return mirror.cell(desc, rows)
