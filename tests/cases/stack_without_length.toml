# Test input: a stacked unit without its length
kit = "sky130"
block = "nat"

[unit.mem_nat]
device = "nvt"
role = "memory"
w = 2.0
stack = 4
fingers = 1
