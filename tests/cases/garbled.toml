# Test input: a design file cut off in the middle of a table
kit = "sky130"
block = "int1"
topology = "folded_pair"

# Unit sizes in um (w is per finger). A sized role's device is its unit times its count. The switches and the
# bias units are not sized from noise and keep their drafts.

[unit.mem_n]
device = "nfet"
role = "memory"
w = 2.0
l = 2.0
fingers = 1

[unit.bias_n]
device = "nfet"
role = "bias"
w = 2.0
l = 2.0
fingers = 2

[unit.casc_n
device = 
