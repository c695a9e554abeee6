# The frozen design of topology folded_pair before the native pair (release 2, first step), kept as the
# model tests' enhancement-pair case
# INT1 and DAC1 on SKY130, thick-oxide devices at 3.3 V, sized by python3 -m bigcopier size --freeze. The units
# and counts were then set for the netlist of topology folded_pair. The tail has 8 fingers (4 bias_n units of 2)
# in place of the 9 the search chose, so that OTA3's tail is half of OTA2's, and each PMOS source has 8 fingers
# (2 bias_p units of 4) in place of 10, so that one bias_p unit carries I. The bias units were set by ngspice
# operating points at tt, ss_hot and ff_cold.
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

[unit.casc_n]
device = "nfet"
role = "cascode"
w = 2.0
l = 0.5
fingers = 1

[unit.casc_p]
device = "pfet"
role = "cascode"
w = 2.0
l = 0.8
fingers = 1

[unit.bias_p]
device = "pfet"
role = "bias"
w = 2.0
l = 5.0
fingers = 4

[unit.conv_p]
device = "pfet"
role = "cascode"
w = 2.0
l = 1.0
fingers = 6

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

[unit.ref_n]
device = "nfet"
role = "bias"
w = 2.0
l = 2.0
fingers = 1

[unit.ref_p]
device = "pfet"
role = "bias"
w = 2.0
l = 5.0
fingers = 1

[unit.ref_pc]
device = "pfet"
role = "cascode"
w = 2.0
l = 1.6
fingers = 1

[unit.dio_cp]
device = "pfet"
role = "bias"
w = 0.5
l = 18.0
fingers = 1

[unit.dio_cc]
device = "pfet"
role = "bias"
w = 2.0
l = 2.2
fingers = 1

[unit.dio_cm]
device = "pfet"
role = "bias"
w = 0.42
l = 8.0
fingers = 1

[unit.dio_cmn]
device = "nfet"
role = "bias"
w = 0.7
l = 20.0
fingers = 1

[unit.dio_cn]
device = "nfet"
role = "bias"
w = 0.5
l = 4.0
fingers = 1

[unit.cmr_n]
device = "nfet"
role = "bias"
w = 0.5
l = 1.0
fingers = 1

[count]
reference = 1     # bias_n diodes that sink ibias
load = 2          # bias_p sources and casc_p cascodes of OTA1's and of OTA2's load, per side
conv_load = 1     # bias_p sources and casc_p cascodes of the conveyor's own bias, per side
conveyor = 1      # conv_p devices of the conveyor, per side
sink_trim = 1     # ref_n fingers that sink a fixed part of the storage bus current, per side
cmr_sink = 1      # bias_n sinks that the common-mode loop drives, per side
tail = 4          # bias_n devices in the tail of OTA1 and of OTA2
pair = 2          # mem_n devices per side of the OTA1 and OTA2 pairs (2k)
ota_cascode = 1   # casc_n cascodes per side of OTA1 and OTA2
ota3_tail = 2     # bias_n devices in the tail of OTA3, half of tail
ota3_pair = 1     # mem_n devices per side of OTA3, half of pair (k)
ota3_cascode = 1  # casc_n cascodes per side of OTA3
ota3_load = 1     # bias_p sources and casc_p cascodes per output
switch = 1        # transmission gates in each storage switch
dac_source = 1    # bias_p sources and casc_p cascodes of DAC1
twin = 2          # ref_p fingers per side of DAC1's common-mode twin
dump = 1          # conv_p followers that hold the dump node
ref_stack_n = 5   # ref_n fingers in series in each weak bias sink
ref_stack_p = 2   # ref_p fingers in series in each weak PMOS branch
ref_diode_p = 2   # ref_p fingers of the vbp diode
cm_stack = 3      # dio_cmn devices in series under the common-mode reference

# Storage per copier input at tt: C per unit g_ms and the physical C_s, with its MIM part
[sizing]
c_pf = 0.509321
c_s_pf = 1.8313
c_mim_pf = 1.81215
c_mim_ota2_pf = 1.80258
state = 3.496
step = 1.849
gap_ns = 10
degeneration_ohm = 0
