# Test input: native memory units, single and stacked, compiled on their own with bigcopier units
kit = "sky130"
block = "nat"

[unit.mem_nat]
device = "nvt"
role = "memory"
w = 2.0
l = 0.9
stack = 4
fingers = 1

[unit.single]
device = "nvt"
role = "memory"
w = 2.0
l = 0.9
fingers = 1

[unit.pair]
device = "nvt"
role = "memory"
w = 2.0
l = 0.9
stack = 2
fingers = 1

[unit.short]
device = "nvt"
role = "memory"
w = 1.0
l = 0.5
stack = 3
fingers = 1

[unit.twin]
device = "nvt"
role = "memory"
w = 2.0
l = 0.9
stack = 2
fingers = 2
