# Test input: a stack of 2.5 devices
kit = "sky130"
block = "nat"

[unit.mem_nat]
device = "nvt"
role = "memory"
w = 2.0
l = 0.9
stack = 2.5
fingers = 1
