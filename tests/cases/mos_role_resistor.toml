# Test input: a thick-oxide NMOS unit given the resistor role
kit = "sky130"
block = "res"

[unit.res_r]
device = "nfet"
role = "resistor"
w = 1.0
l = 1.0
fingers = 1
