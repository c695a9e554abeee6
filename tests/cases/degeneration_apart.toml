# sinks_legs_1 with degeneration_ohm 3.9 % above its res_leg units
kit = "sky130"
block = "int1"
topology = "sinks_legs"

# Unit sizes in um (w is per finger). A sized role's device is its unit times its count. The switches and the
# bias units are not sized from noise and keep their drafts.

[unit.mem_n]
device = "nvt"
role = "memory"
w = 2.0
l = 0.9
fingers = 1
stack = 8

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
fingers = 3

[unit.bias_p]
device = "pfet"
role = "bias"
w = 2.0
l = 6.0
fingers = 2

[unit.conv_p]
device = "pfet"
role = "cascode"
w = 2.0
l = 0.5
fingers = 3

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
l = 6.0
fingers = 1

[unit.ref_pc]
device = "pfet"
role = "cascode"
w = 2.0
l = 1.6
fingers = 4

[unit.dio_cp]
device = "pfet"
role = "bias"
w = 8.0
l = 0.7
fingers = 1

[unit.dio_cc]
device = "pfet"
role = "bias"
w = 4.0
l = 2.2
fingers = 1

[unit.dio_cmn]
device = "nvt"
role = "bias"
w = 1.0
l = 0.9
fingers = 1
stack = 8

[unit.dio_cn]
device = "nfet"
role = "bias"
w = 0.5
l = 4.0
fingers = 1

[unit.cmr_n]
device = "nvt"
role = "bias"
w = 2.0
l = 0.9
fingers = 1

[unit.res_sink]
device = "rhigh"
role = "resistor"
w = 0.35
l = 9.05
fingers = 2

[unit.res_bias]
device = "rhigh"
role = "resistor"
w = 0.35
l = 9.05
fingers = 20

[unit.res_leg]
device = "rhigh"
role = "resistor"
w = 0.35
l = 10.16
fingers = 4

[unit.sw_dac]
device = "pfet"
role = "switch"
w = 2.0
l = 0.5
fingers = 3

[unit.ref_pw]
device = "pfet"
role = "bias"
w = 2.0
l = 1.0
fingers = 1

# Unit instances at each device position of the topology
[count]
reference = 1     # bias_n diodes that sink ibias
load = 2          # bias_p sources and casc_p cascodes of OTA1's and of OTA2's load, per side
conv_load = 1     # bias_p sources and casc_p cascodes of the conveyor's own bias, per side
conveyor = 2      # conv_p devices of the conveyor, per side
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
twin = 1          # ref_p fingers per side of DAC1's common-mode twin
dump = 2          # conv_p followers that hold the dump node
ref_stack_n = 5   # ref_n fingers in series in each weak bias sink
ref_stack_p = 2   # ref_p fingers in series in each weak PMOS branch
ref_diode_p = 1   # ref_p fingers of the vbp diode
cm_stack = 1      # dio_cmn diodes in each of the two levels of the common-mode reference
sink_res = 3      # res_sink units in series under each cmr_sink unit, and res_bias units under the common-mode diode
vcp_res = 2       # res_bias units in series under the PMOS cascode gate's diode
vcn_mirror = 2    # ref_pw fingers that feed the NMOS cascode gate's diodes
trim_res = 7      # res_sink units in series under each trim sink and under its replica diode
cm_res = 4        # res_leg units in series under the common-mode reference

# Storage per copier input at tt: C per unit g_ms and the physical C_s, with its MIM part
[sizing]
c_pf = 0.317781
c_s_pf = 1.13069
c_mim_pf = 1.06885
c_mim_ota2_pf = 1.03793
state = 3.496
step = 1.849
gap_ns = 10
degeneration_ohm = 23000
