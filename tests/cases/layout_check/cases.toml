# Rows are listed bottom up. In a row, d is a dummy gate, x a dummy gate of length spacer (um, a kit),
# v a dummy gate in a row of them all tied to the net tie, and a letter one segment of that group.
# ring is ptap, ntap or none. Options: gap cuts the ring's tap open on its right side, implant
# draws the ring's implant as the other kind's, contacts = false leaves the ring's contacts out,
# supply names the ring's net, unlabelled names a net drawn without its text, and second_text
# gives a net a second text, which shorts it to that net.

[abba]
description = "pair.toml"
rows = ["dABBAd"]
ring = "ptap"

[aabb]
description = "pair.toml"
rows = ["dAABBd"]
ring = "ptap"

[past_half]
description = "pair.toml"
rows = ["dAABBBABAd"]
ring = "ptap"

[inside_half]
description = "pair.toml"
rows = ["dAABABBBAAd"]
ring = "ptap"

# One spacer after the first segment moves the three segments right of it, so the offset of A
# from B is half the spacer's length plus one strip: just past and just inside 1 % of a pitch.
[past_limit]
description = "pair_long.toml"
rows = ["dAxBBAd"]
ring = "ptap"
spacer = { sky130 = 0.615, sg13g2 = 0.52 }

[inside_limit]
description = "pair_long.toml"
rows = ["dAxBBAd"]
ring = "ptap"
spacer = { sky130 = 0.45, sg13g2 = 0.355 }

[worst_last]
description = "trio.toml"
rows = ["dABBACCd"]
ring = "ptap"

[worst_first]
description = "trio.toml"
rows = ["dACCABBd"]
ring = "ptap"

[stacked]
description = "pair.toml"
rows = ["dddd", "dAAd", "dBBd", "dddd"]
ring = "ptap"

[crossed]
description = "pair.toml"
rows = ["dddd", "dABd", "dBAd", "dddd"]
ring = "ptap"

# dummy rows tied wholly to the ring's supply pass, tied to another net they are no dummies
[dummy_rows_on_supply]
description = "pair.toml"
rows = ["vvvv", "dABd", "dBAd", "vvvv"]
ring = "ptap"
tie = "VSS"

[dummy_rows_on_other_net]
description = "pair.toml"
rows = ["vvvv", "dABd", "dBAd", "vvvv"]
ring = "ptap"
tie = "VDD"

[dummy_between]
description = "pair.toml"
rows = ["dABd", "dddd", "dBAd"]
ring = "ptap"

[no_end_dummy]
description = "pair.toml"
rows = ["dABBA"]
ring = "ptap"

[ring_gap]
description = "pair.toml"
rows = ["dABBAd"]
ring = "ptap"
gap = true

[ring_implant]
description = "pair.toml"
rows = ["dABBAd"]
ring = "ptap"
implant = true

[n_ring]
description = "pair.toml"
rows = ["dABBAd"]
ring = "ntap"

[no_ring]
description = "pair.toml"
rows = ["dABBAd"]
ring = "none"

[ring_net]
description = "pair.toml"
rows = ["dABBAd"]
ring = "ptap"
supply = "VDD"

[ring_uncontacted]
description = "pair.toml"
rows = ["dABBAd"]
ring = "ptap"
contacts = false

[pmos_abba]
description = "ppair.toml"
rows = ["dABBAd"]
ring = "ntap"

[unlabelled]
description = "pair.toml"
rows = ["dABBAd"]
ring = "ptap"
unlabelled = "out"

[short]
description = "pair.toml"
rows = ["dABBAd"]
ring = "ptap"
second_text = { out = "in" }
