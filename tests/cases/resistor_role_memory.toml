# Test input: a resistor unit given the memory role
kit = "sky130"
block = "res"

[unit.res_r]
device = "rhigh"
role = "memory"
w = 0.35
l = 10.0
fingers = 1
