cell = "trio"
about = "three-group NMOS mirror, the layout check's test cell"
ports = ["in", "out", "aux", "VSS"]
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

[[device]]
name = "MC"
kind = "nmos"
d = "aux"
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

[[group]]
name = "C"
chain = ["MC"]

# the case table draws the rows

[size.sky130]
unit = { w = 0.5, l = 0.5 }

[size.sg13g2]
unit = { w = 0.5, l = 0.5 }
