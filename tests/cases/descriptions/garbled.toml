# Test input: a description cut off in the middle of a table (not valid TOML).
cell = "unit_nmirror"
ports = ["in", "out", "VDD", "VSS"
[[device]]
name = "MIB
