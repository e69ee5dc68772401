# SG13G2 devices drawn by mos.py (core, no gate contact) against the kit's SG13_dev PCells.
# w is the finger width in um; the PCell takes the total width w x fingers.
[[case]]
kind = "nmos"
w = 2.0
l = 6.0
fingers = 1

[[case]]
kind = "nmos"
w = 2.0
l = 1.0
fingers = 5

[[case]]
kind = "nmos"
w = 0.3
l = 0.13
fingers = 1

[[case]]
kind = "nmos"
w = 5.0
l = 0.5
fingers = 2

[[case]]
kind = "nmos"
w = 1.23
l = 2.345
fingers = 3

[[case]]
kind = "pmos"
w = 4.0
l = 3.0
fingers = 1

[[case]]
kind = "pmos"
w = 4.0
l = 0.75
fingers = 5

[[case]]
kind = "pmos"
w = 0.3
l = 0.13
fingers = 2

[[case]]
kind = "pmos"
w = 6.0
l = 10.0
fingers = 4

[[case]]
kind = "pmos"
w = 0.745
l = 0.35
fingers = 1

# unit_pmirror sizes, one segment (2 nf fingers)
[[case]]
kind = "pmos"
w = 0.8
l = 2.0
fingers = 2

[[case]]
kind = "pmos"
w = 0.8
l = 0.5
fingers = 8

# unit_nmirror sizes, one segment (2 nf fingers)
[[case]]
kind = "nmos"
w = 0.3
l = 15.0
fingers = 2

[[case]]
kind = "nmos"
w = 0.3
l = 0.9
fingers = 28

# pair_nmos: one segment of the matched pair
[[case]]
kind = "nmos"
w = 2.0
l = 1.0
fingers = 2
