# Test input: P+ poly resistor units of one and three segments, compiled on their own with bigcopier units
kit = "sky130"
block = "res"

[unit.single]
device = "rhigh"
role = "resistor"
w = 0.35
l = 10.0
fingers = 1

[unit.triple]
device = "rhigh"
role = "resistor"
w = 0.35
l = 10.0
fingers = 3
