# Test input: a native unit of 9 devices in series, one more than a stack may hold
kit = "sky130"
block = "nat"

[unit.mem_nat]
device = "nvt"
role = "memory"
w = 2.0
l = 0.9
stack = 9
fingers = 1
