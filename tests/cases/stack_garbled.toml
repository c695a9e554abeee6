# Test input: a stack line that is not TOML
kit = "sky130"
block = "nat"

[unit.mem_nat]
device = "nvt"
role = "memory"
w = 2.0
l = 0.9
stack = 4 4
fingers = 1
