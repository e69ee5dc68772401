from sutmirrorlib.primitives import mirror


def build(desc):
    return mirror.draw(desc)
