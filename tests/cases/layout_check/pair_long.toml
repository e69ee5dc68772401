cell = "pair_long"
about = "two-group NMOS mirror of long units, the layout check's test cell for the 1 % limit"
ports = ["in", "out", "VSS"]
rail = "VSS"

[[device]]
name = "MA"
kind = "nmos"
d = "in"
g = "in"
s = "VSS"
b = "VSS"
size = "unit"

[[device]]
name = "MB"
kind = "nmos"
d = "out"
g = "in"
s = "VSS"
b = "VSS"
size = "unit"

[[group]]
name = "A"
chain = ["MA"]

[[group]]
name = "B"
chain = ["MB"]

# the case table draws the rows

[size.sky130]
unit = { w = 0.5, l = 20.0 }

[size.sg13g2]
unit = { w = 0.5, l = 20.0 }
