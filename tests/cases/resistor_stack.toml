# Test input: a resistor unit with a stack
kit = "sky130"
block = "res"

[unit.res_r]
device = "rhigh"
role = "resistor"
w = 0.35
l = 10.0
fingers = 3
stack = 2
