# Test input: a resistor width written as text
kit = "sky130"
block = "res"

[unit.res_r]
device = "rhigh"
role = "resistor"
w = "0.35u"
l = 10.0
fingers = 1
