# Test input: a design file cut off in the middle of a table
kit = "sky130"
block = "int1"

# Unit sizes in um (w is per finger). These are drafts until the sizing tool freezes its own.

[unit.mem_n]
device = "nfet"
role = "memory"
w = 1.0
l = 4.0
fingers = 2

[unit.casc_n
device = 
