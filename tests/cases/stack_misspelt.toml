# Test input: a stack under a misspelt key
kit = "sky130"
block = "nat"

[unit.mem_nat]
device = "nvt"
role = "memory"
w = 2.0
l = 0.9
stak = 4
fingers = 1
