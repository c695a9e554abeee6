# Test input: a resistor body shorter than Magic's xhrpoly width rule allows
kit = "sky130"
block = "res"

[unit.res_r]
device = "rhigh"
role = "resistor"
w = 0.35
l = 0.505
fingers = 1
