# IHP SG13G2 high-voltage devices

# Device tables
MODEL_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"
MODEL_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}

# PSP 103 is compiled for ngspice's OSDI interface, which must load before the deck is read
SPICEINIT = ["osdi '{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'"]

INSTANCE = "{name} {drain} {gate} {source} {bulk} {subckt} w={w:.4g}u l={l:.4g}u"

# PSP reports intrinsic capacitances, the source and drain overlaps, and the gate to bulk overlap as a
# parameter
OPERATING_POINT = {
    "gm": {"gm": 1},
    "gds": {"gds": 1},
    "gmb": {"gmb": 1},
    "vth": {"vth": 1},
    "vdsat": {"vdss": 1},
    "cgg": {"cgg": 1, "cgsol": 1, "cgdol": 1, "lp_cgbov": 1},
    "cgs": {"cgs": 1, "cgsol": 1},
    "cgd": {"cgd": 1, "cgdol": 1},
}

TABLE_LENGTHS = [0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0]

# Smallest lengths from the kit's PCell limits (nmosHV_minL and pmosHV_minL)
TABLE_DEVICES = {
    "sg13_hv_nmos": {
        "subckt": "sg13_hv_nmos",
        "inner": "n.{instance}.nsg13_hv_nmos",
        "polarity": "n",
        "width": 2.0,
        "lengths": [0.45, *TABLE_LENGTHS],
    },
    "sg13_hv_pmos": {
        "subckt": "sg13_hv_pmos",
        "inner": "n.{instance}.nsg13_hv_pmos",
        "polarity": "p",
        "width": 2.0,
        "lengths": [0.4, 0.45, *TABLE_LENGTHS],
    },
}

# PSP noise generators of one instance in ngspice's noise summary, and the flicker generators (listed twice
# under one name) that the tables leave out of sid
NOISE_PREFIX = "onoise_{inner}_"
FLICKER = ("flicker",)
