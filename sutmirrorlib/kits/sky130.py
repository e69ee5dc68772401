NAME = "sky130"
PDK = "sky130A"
SIGNOFF_KIT = "sky130"
GRID = 0.005          # um, manufacturing grid
DBU = 0.001           # um per database unit
SUPPLY = 1.8          # V, nominal

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "prbndry": (235, 4),
}

# ROLES: the drawing code's kit-neutral names
ROLES = {
    "well_n": "nwell",
    "active": "diff",
    "tap": "tap",
    "gate": "poly",
    "gate_mark": None,
    "cont": "licon",
    "poly_cont_mark": "npc",      # SKY130 only: poly contacts sit in npc
    "imp_n": "nsdm",
    "imp_p": "psdm",
    "local": "li1",               # SKY130 only: local interconnect between licon and mcon
    "cont_local": "mcon",
    "m1": "met1",
    "m1_pin": "met1.pin",
    "m1_label": "met1.label",
    "via1": "via",
    "m2": "met2",
    "m2_pin": "met2.pin",
    "m2_label": "met2.label",
    "net_label": "met1.label",    # inner-net names, on first metal
    "boundary": "prbndry",
}

# CONTACT ROWS
CONTACT_ROWS = "centred"      # contacts at the minimum pitch, centred on the strip
LOCAL_COVERS_ACTIVE = False
ROW_END_EXTRA = 0.005         # um of diffusion beyond the rules at each row end

# DRAWING RULES
# Value in um and the rule's name in the SKY130 periphery rules. The code reads only the values.
RULES = {
    "diff_width": (0.15, "difftap.1"),
    "diff_space": (0.27, "difftap.3"),
    "nwell_encl_pdiff": (0.18, "difftap.8"),
    "nwell_space_ndiff": (0.34, "difftap.9"),
    "nwell_encl_ntap": (0.18, "difftap.10"),
    "nwell_space_ptap": (0.13, "difftap.11"),
    "nwell_width": (0.84, "nwell.1"),
    "nwell_space": (1.27, "nwell.2a"),
    "poly_width": (0.15, "poly.1a"),
    "poly_space": (0.21, "poly.2"),
    "poly_space_diff": (0.075, "poly.4"),
    "diff_ext_gate": (0.25, "poly.7"),
    "poly_endcap": (0.13, "poly.8"),
    "cont_size": (0.17, "licon.1"),
    "cont_space": (0.17, "licon.2"),
    "diff_encl_cont": (0.04, "licon.5a"),
    "diff_encl_cont_end": (0.06, "licon.5c"),
    "tap_encl_cont": (0.12, "licon.7"),
    "poly_encl_cont": (0.05, "licon.8"),
    "poly_encl_cont_end": (0.08, "licon.8a"),
    "cont_space_gate": (0.055, "licon.11"),
    "polycont_space_diff": (0.19, "licon.14"),
    "polycont_space_psdm": (0.11, "licon.9"),
    "npc_encl_polycont": (0.10, "licon.15"),
    "npc_width": (0.27, "npc.1"),
    "npc_space_gate": (0.09, "npc.4"),
    "imp_encl_diff": (0.125, "nsd.5a/psd.5a"),
    "imp_width": (0.38, "nsd.1/psd.1"),
    "local_width": (0.17, "li.1"),
    "local_space": (0.17, "li.3"),
    "local_encl_cont_end": (0.08, "li.5"),
    "local_area": (0.0561, "li.6"),
    "cont_local_size": (0.17, "ct.1"),
    "cont_local_space": (0.19, "ct.2"),
    "m1_width": (0.14, "m1.1"),
    "m1_space": (0.14, "m1.2"),
    "m1_encl_ct": (0.03, "m1.4"),
    "m1_encl_ct_end": (0.06, "m1.5"),
    "m1_area": (0.083, "m1.6"),
    "via1_size": (0.15, "via.1a"),
    "via1_space": (0.17, "via.2"),
    "m1_encl_via1": (0.055, "via.4a"),
    "m1_encl_via1_end": (0.085, "via.5a"),
    "m2_width": (0.14, "m2.1"),
    "m2_space": (0.14, "m2.2"),
    "m2_encl_via1": (0.055, "m2.4"),
    "m2_encl_via1_end": (0.085, "m2.5"),
    "m2_area": (0.0676, "m2.6"),
}

# DEVICES
MIN_W = 0.42          # um, smallest size a description may ask for
MIN_L = 0.15

DEVICES = {
    "nmos": {"model": "sky130_fd_pr__nfet_01v8", "prefix": "X", "imp": "nsdm", "well": None},
    "pmos": {"model": "sky130_fd_pr__pfet_01v8", "prefix": "X", "imp": "psdm", "well": "nwell"},
}
NETLIST_UNIT = ""      # the kit's models take w and l in um
NETLIST_JUNCTIONS = True   # drawn ad, as, pd and ps, without which the models give no junctions

# GUARD RINGS: p+ around NMOS, n+ in the well around PMOS
RINGS = {
    "ptap": {"imp": "psdm", "well": None},
    "ntap": {"imp": "nsdm", "well": "nwell"},
}

# MISMATCH MODELS
# File under PDK_ROOT. The fet subcircuits of tt_mm draw only a threshold term, so no width or
# length parameters are named.
MISMATCH = {
    "models": "sky130A/libs.tech/combined/continuous/models_fet.spice",
    "values": None,
    "nmos": {},
    "pmos": {},
}
