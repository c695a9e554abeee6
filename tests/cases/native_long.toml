# Test input: a native unit of 1 um, longer than the native model's bins
kit = "sky130"
block = "nat"

[unit.mem_nat]
device = "nvt"
role = "memory"
w = 2.0
l = 1.0
stack = 4
fingers = 1
