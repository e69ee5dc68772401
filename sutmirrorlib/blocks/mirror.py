from sutmirrorlib.primitives import mirror, pair

PRIMITIVES = {"mirror": mirror.draw, "pair": pair.draw}


def build(desc):
    return PRIMITIVES[desc.primitive](desc)
