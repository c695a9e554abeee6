# SKY130 thick-oxide kit

# GDS layer and datatype, from libs.tech/magic/sky130A.tech (cifoutput style gdsii)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "polyres": (66, 13),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "lvtn": (125, 44),
    "lvid": (81, 60),
}

# Rule values in nm, named as in the kit's KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc) and the
# drc section of libs.tech/magic/sky130A.tech
RULES = {
    "diff/tap.14": 290,     # MV diffusion width
    "diff/tap.15a": 300,    # MV diffusion spacing
    "diff/tap.15b": 370,    # MV N diffusion to MV P tap
    "difftap.3": 270,       # diffusion to tap
    "poly.1a": 150,         # poly width
    "poly.2": 210,          # poly spacing
    "poly.7": 250,          # diffusion beyond a gate
    "poly.8": 130,          # poly beyond diffusion
    "poly.13": 500,         # MV gate length
    "licon.1": 170,         # contact size
    "licon.2": 170,         # contact spacing
    "licon.5a": 40,         # diffusion around a contact
    "licon.5c": 60,         # diffusion around a contact, two opposite sides
    "licon.7": 120,         # tap around a contact, two opposite sides
    "licon.8": 50,          # poly around a contact
    "licon.8a": 80,         # poly around a contact, two opposite sides
    "licon.10": 100,        # npc around a poly contact
    "licon.11": 55,         # diffusion contact to gate
    "licon.14": 190,        # poly contact to diffusion
    "li.1": 170,            # local interconnect width
    "li.3": 170,            # local interconnect spacing
    "li.5": 80,             # local interconnect around a contact
    "ct.1": 170,            # mcon size
    "ct.2": 190,            # mcon spacing
    "m1.1": 140,            # metal 1 width
    "m1.2": 140,            # metal 1 spacing
    "m1.5": 60,             # metal 1 around mcon, two adjacent sides
    "nwell.1": 840,         # n-well width
    "diff/tap.19": 330,     # n-well around an MV N tap or MV P diffusion
    "nsd.5a": 125,          # implant around diffusion
    "nsdm.2": 380,          # implant width
    "npc.1": 270,           # npc width
    "hvi.1": 600,           # thick-oxide marker width
    "hvi.enclosure": 185,   # thick-oxide marker around MV diffusion (Magic's HVI output grows 185)
    "hvntm.1": 700,         # HVNTM width
    "hvntm.3": 185,         # HVNTM around MV N diffusion
    "lvtn.1a": 380,         # LVTN width
    "lvtn.3a": 180,         # LVTN to a gate outside it
    "lvtn.4b": 180,         # LVTN around a gate
    "lvid.enclosure": 100,  # native marker around a gate (Magic's LVID output grows 100)
    "licon.1b": 190,        # poly resistor contact width
    "licon.1c": 2000,       # poly resistor contact length
    "licon.slots": 520,     # poly resistor contacts side by side (Magic's CONT output spaces them 520)
    "poly.9": 480,          # poly resistor to diffusion or tap
    "rpm.1a": 1270,         # RPM width
    "rpm.3": 200,           # RPM around the resistor poly
    "npc.enclosure": 95,    # NPC around the resistor poly (Magic's NPC output grows 95)
    "psdm.enclosure": 110,  # PSDM around the resistor poly (Magic's PSDM output grows 110)
    "p+poly.1a": 350,       # P+ poly resistor body width, which Magic also applies to its length
}

# Magic reads diffusion under poly with NSDM, HVI and LVTN as a native gate, nnfet with LVID over it and
# mvnnfet (nfet_05v0_nvt) without. A regular MV NMOS gate within 350 nm of it cancels the native reading, so
# a native unit keeps its ring between itself and other units. The native lengths are those of the model
# bins of sky130_fd_pr__nfet_03v3_nvt (0.5 to 0.908 um), taken as 0.5 to 0.9 um.
DEVICES = {
    "nfet": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "well": "p"},
    "pfet": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "well": "n"},
    "nvt": {"model": "sky130_fd_pr__nfet_03v3_nvt", "well": "p", "markers": ("lvtn", "lvid"),
            "lengths": (0.5, 0.9)},
    # Magic extracts a P+ poly resistor of a listed width as that width's subcircuit, which takes l alone, and
    # any other width as sky130_fd_pr__res_high_po with w, which its tech file does not allow. Magic's body
    # is the poly.res marker less li.5 at each end, and must be p+poly.1a long.
    "rhigh": {"model": "sky130_fd_pr__res_high_po", "kind": "resistor", "well": "p",
              "widths": {0.35: "sky130_fd_pr__res_high_po_0p35", 0.69: "sky130_fd_pr__res_high_po_0p69",
                         1.41: "sky130_fd_pr__res_high_po_1p41", 2.85: "sky130_fd_pr__res_high_po_2p85",
                         5.73: "sky130_fd_pr__res_high_po_5p73"},
              "least_length": (RULES["p+poly.1a"] + 2 * RULES["li.5"]) / 1000},
}

# Nominal resistance of one res_high_po segment of a listed width, ohm per um of drawn length and ohm for its
# two heads, read from ngspice .op of 8.5 and 20 um segments at tt and 27 C
RESISTOR_SEGMENT = {0.35: (994.96, 963.0)}

# Smallest drawn sizes in um: the models' smallest bin width and rule poly.13
MIN_W = 0.42
MIN_L = 0.5
GRID = 5

# Device tables
MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
MODEL_SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff"}
SPICEINIT = []

# The kit sets scale=1e-6, so instance sizes are written in um
INSTANCE = "{name} {drain} {gate} {source} {bulk} {subckt} w={w:.4g} l={l:.4g}"

# BSIM4 reports intrinsic capacitances with cgs and cgd negative, and the overlaps separately
OPERATING_POINT = {
    "gm": {"gm": 1},
    "gds": {"gds": 1},
    "gmb": {"gmbs": 1},
    "vth": {"vth": 1},
    "vdsat": {"vdsat": 1},
    "cgg": {"cgg": 1, "cgso": 1, "cgdo": 1, "cgbo": 1},
    "cgs": {"cgs": -1, "cgso": 1},
    "cgd": {"cgd": -1, "cgdo": 1},
}

# Every length bin edge of the models (0.5, 0.6, 0.8, 1, 2, 4 and 8 um) is a grid point
TABLE_LENGTHS = [0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0]

# Native devices. The models' length bins end at 0.908 um, so longer native units are stacks of 0.9 um
# fingers on one gate, tabled by their total length. The gate axis starts below zero because the off device
# of a native pair sits near or below 0 V, and the bulk points are those of a memory pair.
NATIVE_LENGTHS = [0.5, 0.6, 0.7, 0.8, 0.9]
NATIVE_STACK = [1, 2, 3, 4, 6, 8]
NATIVE_FINGER_LENGTH = 0.9
NATIVE_GATE_START = -0.5
NATIVE_BULK_POINTS = (0.0, 0.25, 0.5, 0.75)

TABLE_DEVICES = {
    "nfet_g5v0d10v5": {
        "subckt": "sky130_fd_pr__nfet_g5v0d10v5",
        "inner": "m.{instance}.msky130_fd_pr__nfet_g5v0d10v5",
        "polarity": "n",
        "width": 2.0,
        "lengths": TABLE_LENGTHS,
    },
    "pfet_g5v0d10v5": {
        "subckt": "sky130_fd_pr__pfet_g5v0d10v5",
        "inner": "m.{instance}.msky130_fd_pr__pfet_g5v0d10v5",
        "polarity": "p",
        "width": 2.0,
        "lengths": TABLE_LENGTHS,
    },
    "nfet_03v3_nvt": {
        "subckt": "sky130_fd_pr__nfet_03v3_nvt",
        "inner": "m.{instance}.msky130_fd_pr__nfet_03v3_nvt",
        "polarity": "n",
        "width": 2.0,
        "lengths": NATIVE_LENGTHS,
        "model_lengths": (NATIVE_LENGTHS[0], NATIVE_LENGTHS[-1]),
        "gate_start": NATIVE_GATE_START,
        "bulk_points": NATIVE_BULK_POINTS,
        "figures": False,
    },
    "nfet_03v3_nvt_stack": {
        "subckt": "sky130_fd_pr__nfet_03v3_nvt",
        "inner": "m.{instance}.msky130_fd_pr__nfet_03v3_nvt",
        "polarity": "n",
        "width": 2.0,
        "stack": NATIVE_STACK,
        "finger_length": NATIVE_FINGER_LENGTH,
        "lengths": [round(count * NATIVE_FINGER_LENGTH, 6) for count in NATIVE_STACK],
        "gate_start": NATIVE_GATE_START,
        "bulk_points": NATIVE_BULK_POINTS,
        "figures": False,
    },
}

# BSIM4 noise generators of one instance in ngspice's noise summary, and the flicker generator that the
# tables leave out of sid
NOISE_PREFIX = "onoise.{inner}."
FLICKER = ("1overf",)

# Gate charge of a stack. BSIM4's [qg] in a DC sweep holds the intrinsic gate charge alone (its slope along
# the gate is cgg without cgso and cgdo), so the stack sweep adds the overlaps from their capacitances.
GATE_CHARGE = "qg"
OVERLAPS = {"source": "cgso", "drain": "cgdo", "bulk": "cgbo"}

# MIM storage capacitor at nominal, C = area_capacitance (w + growth)(l + growth) in F with w and l in um.
# The values are sw_cap_mim_ca and sw_cap_mim_dw of libs.tech/combined/continuous/parameters_cap_nom.spice, and
# least_side is rule capm.1.
MIM = {
    "model": "sky130_fd_pr__cap_mim_m3_1",
    "area_capacitance": 2e-15,
    "growth": 0.15,
    "least_side": 1.0,
}
