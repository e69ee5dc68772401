NAME = "sg13g2"
PDK = "ihp-sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"
GRID = 0.005          # um, manufacturing grid
DBU = 0.001           # um per database unit
SUPPLY = 1.2          # V, nominal

# GDS LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "TEXT": (63, 0),
    "NWell": (31, 0),
    "HeatTrans": (51, 0),
    "prBoundary": (189, 0),
}

# ROLES
# No local interconnect on this kit: contacts land on Metal1, so the routing roles sit one
# metal higher than on SKY130 (strip lines in Metal2, buses in Metal3).
ROLES = {
    "well_n": "NWell",
    "active": "Activ",
    "tap": "Activ",
    "gate": "GatPoly",
    "gate_mark": "HeatTrans",     # thermal marker over every gate, as the kit's PCells draw it
    "cont": "Cont",
    "poly_cont_mark": None,
    "imp_n": None,                # n+ wherever pSD is absent
    "imp_p": "pSD",
    "local": "Metal1",
    "cont_local": "Via1",
    "m1": "Metal2",
    "m1_pin": "Metal2.pin",
    "m1_label": "Metal2.text",
    "via1": "Via2",
    "m2": "Metal3",
    "m2_pin": "Metal3.pin",
    "m2_label": "Metal3.text",
    "net_label": "TEXT",          # inner-net names; the kit's LVS deck makes every text on a metal's text layer a pin
    "boundary": "prBoundary",
}

# CONTACT ROWS
# The kit's SG13_dev PCells spread a strip's contacts evenly between the Cnt.c enclosures and cover
# the whole source or drain height with Metal1; the library follows them so that a drawn device
# equals the PCell's.
CONTACT_ROWS = "spread"
LOCAL_COVERS_ACTIVE = True
ROW_END_EXTRA = 0.0   # um beyond the rules at each row end

# DRAWING RULES
# Value in um (um2 for areas) and the rule's name in the SG13G2 layout rules. Rule names of the
# routing roles are those of the layer the role maps to.
RULES = {
    "diff_width": (0.15, "Act.a"),
    "diff_space": (0.21, "Act.b"),
    "nwell_encl_pdiff": (0.31, "NW.c"),
    "nwell_space_ndiff": (0.31, "NW.d"),
    "nwell_encl_ntap": (0.24, "NW.e"),
    "nwell_space_ptap": (0.24, "NW.f"),
    "nwell_width": (0.62, "NW.a"),
    "nwell_space": (0.62, "NW.b"),
    "poly_width": (0.13, "Gat.a"),
    "poly_space": (0.18, "Gat.b"),
    "poly_space_diff": (0.07, "Gat.d"),
    "diff_ext_gate": (0.23, "Act.c"),
    "poly_endcap": (0.18, "Gat.c"),
    "cont_size": (0.16, "Cnt.a"),
    "cont_space": (0.18, "Cnt.b"),
    "diff_encl_cont": (0.07, "Cnt.c"),
    "diff_encl_cont_end": (0.07, "Cnt.c"),
    "tap_encl_cont": (0.07, "Cnt.c"),
    "poly_encl_cont": (0.07, "Cnt.d"),
    "poly_encl_cont_end": (0.07, "Cnt.d"),
    "cont_space_gate": (0.11, "Cnt.f"),
    "polycont_space_diff": (0.14, "Cnt.e"),
    "imp_encl_diff": (0.18, "pSD.c"),
    "imp_encl_gate": (0.30, "pSD.i"),
    "imp_width": (0.31, "pSD.a"),
    "local_width": (0.16, "M1.a"),
    "local_space": (0.18, "M1.b"),
    "local_encl_cont_end": (0.05, "M1.c1"),
    "local_area": (0.09, "M1.d"),
    "cont_local_size": (0.19, "V1.a"),
    "cont_local_space": (0.22, "V1.b"),
    "local_encl_cont_local": (0.01, "V1.c"),
    "local_encl_cont_local_end": (0.05, "V1.c1"),
    "m1_width": (0.20, "M2.a"),
    "m1_space": (0.21, "M2.b"),
    "m1_encl_ct": (0.005, "M2.c"),
    "m1_encl_ct_end": (0.05, "M2.c1"),
    "m1_area": (0.144, "M2.d"),
    "via1_size": (0.19, "V2.a"),
    "via1_space": (0.22, "V2.b"),
    "m1_encl_via1": (0.005, "V2.c"),
    "m1_encl_via1_end": (0.05, "V2.c1"),
    "m2_width": (0.20, "M3.a"),
    "m2_space": (0.21, "M3.b"),
    "m2_encl_via1": (0.005, "M3.c"),
    "m2_encl_via1_end": (0.05, "M3.c1"),
    "m2_area": (0.144, "M3.d"),
}

# DEVICES
# Smallest width the library draws: the PCell's contact-fit width, 2 Cnt.c + Cnt.a. Below it the
# PCell moves its contacts into a widened diffusion, which the library does not draw.
MIN_W = 0.30          # um
MIN_L = 0.13

DEVICES = {
    "nmos": {"model": "sg13_lv_nmos", "prefix": "X", "imp": None, "well": None},
    "pmos": {"model": "sg13_lv_pmos", "prefix": "X", "imp": "pSD", "well": "NWell"},
}
NETLIST_UNIT = "u"    # the kit's models take w and l in metres
NETLIST_JUNCTIONS = False  # the models give each finger two end strips of its own when as is left out

# GUARD RINGS: p+ around NMOS, n+ in the well around PMOS
RINGS = {
    "ptap": {"imp": "pSD", "well": None},
    "ntap": {"imp": None, "well": "NWell"},
}

# MISMATCH MODELS
# Files under PDK_ROOT. The device subcircuits of mos_*_mismatch draw w and l once per instance
# from the named parameters, whatever the instance's m.
MISMATCH = {
    "models": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib",
    "values": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
    "nmos": {"w": "sg13g2_lv_nmos_dw_mm", "l": "sg13g2_lv_nmos_dl_mm"},
    "pmos": {"w": "sg13g2_lv_pmos_dw_mm", "l": "sg13g2_lv_pmos_dl_mm"},
}
