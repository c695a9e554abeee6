# Test input: one NMOS and one PMOS unit at the kit's smallest width and length
kit = "sky130"
block = "small"

[unit.n]
device = "nfet"
role = "switch"
w = 0.42
l = 0.5
fingers = 1

[unit.p]
device = "pfet"
role = "switch"
w = 0.42
l = 0.5
fingers = 3
