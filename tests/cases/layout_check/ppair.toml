cell = "ppair"
about = "two-group PMOS mirror, the layout check's test cell"
ports = ["in", "out", "VDD"]
rail = "VDD"

[[device]]
name = "MA"
kind = "pmos"
d = "in"
g = "in"
s = "VDD"
b = "VDD"
size = "unit"

[[device]]
name = "MB"
kind = "pmos"
d = "out"
g = "in"
s = "VDD"
b = "VDD"
size = "unit"

[[group]]
name = "A"
chain = ["MA"]

[[group]]
name = "B"
chain = ["MB"]

# the case table draws the rows

[size.sky130]
unit = { w = 0.5, l = 0.5 }

[size.sg13g2]
unit = { w = 0.5, l = 0.5 }
