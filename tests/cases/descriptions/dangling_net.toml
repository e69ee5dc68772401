# Test input: unit_nmirror with the output bottom device's drain renamed, so net xq dangles.
cell = "unit_nmirror"
about = "unit NMOS mirror 1:1, self-cascode"
ports = ["in", "out", "VDD", "VSS"]
rail = "VSS"
feedthrough = ["VDD"]

[[device]]
name = "MIB"
kind = "nmos"
d = "xi"
g = "in"
s = "VSS"
b = "VSS"
size = "bottom"

[[device]]
name = "MIT"
kind = "nmos"
d = "in"
g = "in"
s = "xi"
b = "VSS"
size = "top"

[[device]]
name = "MOB"
kind = "nmos"
d = "xq"
g = "in"
s = "VSS"
b = "VSS"
size = "bottom"

[[device]]
name = "MOT"
kind = "nmos"
d = "out"
g = "in"
s = "xo"
b = "VSS"
size = "top"

[[group]]
name = "A"
chain = ["MIB", "MIT"]

[[group]]
name = "B"
chain = ["MOB", "MOT"]


[size.sky130]
bottom = { w = 2.0, l = 4.0 }
top = { w = 2.0, l = 0.5 }
