cell = "mirror_17_12x4"
about = "PMOS 17:12:12:12:12 mirror, the twiddle's unit ratio with four branches, a test of the m:n primitive"
ports = ["in", "o1", "o2", "o3", "o4", "VDD", "VSS"]
rail = "VDD"
feedthrough = ["VSS"]

[[device]]
name = "MI"
kind = "pmos"
d = "in"
g = "in"
s = "VDD"
b = "VDD"
size = "unit"

[[device]]
name = "M1"
kind = "pmos"
d = "o1"
g = "in"
s = "VDD"
b = "VDD"
size = "unit"

[[device]]
name = "M2"
kind = "pmos"
d = "o2"
g = "in"
s = "VDD"
b = "VDD"
size = "unit"

[[device]]
name = "M3"
kind = "pmos"
d = "o3"
g = "in"
s = "VDD"
b = "VDD"
size = "unit"

[[device]]
name = "M4"
kind = "pmos"
d = "o4"
g = "in"
s = "VDD"
b = "VDD"
size = "unit"

[[group]]
name = "I"
chain = ["MI"]
units = 17

[[group]]
name = "A"
chain = ["M1"]
units = 12

[[group]]
name = "B"
chain = ["M2"]
units = 12

[[group]]
name = "C"
chain = ["M3"]
units = 12

[[group]]
name = "D"
chain = ["M4"]
units = 12

[placement]
rows = 5

[size.sky130]
unit = { w = 1.0, l = 2.0 }

[size.sg13g2]
unit = { w = 0.5, l = 2.0 }
