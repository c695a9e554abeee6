# Test input: a resistor width that has no fixed-width subcircuit
kit = "sky130"
block = "res"

[unit.res_r]
device = "rhigh"
role = "resistor"
w = 0.5
l = 10.0
fingers = 1
