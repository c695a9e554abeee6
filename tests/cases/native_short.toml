# Test input: a native unit of 0.45 um, shorter than the native model's bins
kit = "sky130"
block = "nat"

[unit.mem_nat]
device = "nvt"
role = "memory"
w = 2.0
l = 0.45
stack = 4
fingers = 1
