# Test input: a kit with device tables and no unit cells yet
kit = "ihp-sg13g2"
block = "int1"

# Unit sizes in um (w is per finger). These are drafts until the sizing tool freezes its own.

[unit.mem_n]
device = "nfet"
role = "memory"
w = 1.0
l = 4.0
fingers = 2

[unit.casc_n]
device = "nfet"
role = "cascode"
w = 2.0
l = 1.0
fingers = 2

[unit.casc_p]
device = "pfet"
role = "cascode"
w = 4.0
l = 1.0
fingers = 2

[unit.sw_n]
device = "nfet"
role = "switch"
w = 1.0
l = 0.5
fingers = 1

[unit.sw_p]
device = "pfet"
role = "switch"
w = 2.0
l = 0.5
fingers = 1

[unit.bias_n]
device = "nfet"
role = "bias"
w = 1.0
l = 8.0
fingers = 1

[unit.bias_p]
device = "pfet"
role = "bias"
w = 1.0
l = 8.0
fingers = 2
