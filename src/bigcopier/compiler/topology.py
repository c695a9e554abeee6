# Block topologies

import dataclasses


@dataclasses.dataclass(frozen=True)
class Topology:
    """The units, instance counts and ports of one block template, and where the sizing roles sit in it.

    units and counts hold the drafts that bigcopier size --freeze writes when it has no design file to copy
    them from. A sizing role's device is its unit's fingers times its count, and each key of halves names
    an OTA3 count that must be half of the OTA2 count it maps to, at most most_half. output_hold is the
    benches' voltage on the outputs, near the summing nodes' own, as INT2's input would hold them.
    """
    name: str
    template: str
    ports: tuple
    units: dict
    counts: dict
    notes: dict
    roles: dict
    halves: dict
    most_half: int
    levers: dict = dataclasses.field(default_factory=dict)
    output_hold: str = "vdd - 1.1"


FOLDED_PAIR = Topology(
    name="folded_pair",
    template="int1_folded_pair.spice.j2",
    ports=("vdd", "vss", "inp", "inn", "outp", "outn", "dp", "dn", "phi1", "phi2", "ibias"),
    units={
        "mem_n": {"device": "nfet", "role": "memory", "w": 2.0, "l": 2.0, "fingers": 1},
        "bias_n": {"device": "nfet", "role": "bias", "w": 2.0, "l": 2.0, "fingers": 2},
        "casc_n": {"device": "nfet", "role": "cascode", "w": 2.0, "l": 0.5, "fingers": 1},
        "casc_p": {"device": "pfet", "role": "cascode", "w": 2.0, "l": 0.8, "fingers": 1},
        "bias_p": {"device": "pfet", "role": "bias", "w": 2.0, "l": 5.0, "fingers": 4},
        "conv_p": {"device": "pfet", "role": "cascode", "w": 2.0, "l": 1.0, "fingers": 6},
        "sw_n": {"device": "nfet", "role": "switch", "w": 1.0, "l": 0.5, "fingers": 1},
        "sw_p": {"device": "pfet", "role": "switch", "w": 2.0, "l": 0.5, "fingers": 1},
        "ref_n": {"device": "nfet", "role": "bias", "w": 2.0, "l": 2.0, "fingers": 1},
        "ref_p": {"device": "pfet", "role": "bias", "w": 2.0, "l": 5.0, "fingers": 1},
        "ref_pc": {"device": "pfet", "role": "cascode", "w": 2.0, "l": 1.6, "fingers": 1},
        "dio_cp": {"device": "pfet", "role": "bias", "w": 0.5, "l": 18.0, "fingers": 1},
        "dio_cc": {"device": "pfet", "role": "bias", "w": 2.0, "l": 2.2, "fingers": 1},
        "dio_cm": {"device": "pfet", "role": "bias", "w": 0.42, "l": 8.0, "fingers": 1},
        "dio_cmn": {"device": "nfet", "role": "bias", "w": 0.7, "l": 20.0, "fingers": 1},
        "dio_cn": {"device": "nfet", "role": "bias", "w": 0.5, "l": 4.0, "fingers": 1},
        "cmr_n": {"device": "nfet", "role": "bias", "w": 0.5, "l": 1.0, "fingers": 1},
    },
    counts={
        "reference": 1, "load": 2, "conv_load": 1, "conveyor": 1, "sink_trim": 1, "cmr_sink": 1, "tail": 4,
        "pair": 2, "ota_cascode": 1, "ota3_tail": 2, "ota3_pair": 1, "ota3_cascode": 1, "ota3_load": 1,
        "switch": 1, "dac_source": 1, "twin": 2, "dump": 1, "ref_stack_n": 5, "ref_stack_p": 2,
        "ref_diode_p": 2, "cm_stack": 3,
    },
    notes={
        "reference": "bias_n diodes that sink ibias",
        "load": "bias_p sources and casc_p cascodes of OTA1's and of OTA2's load, per side",
        "conv_load": "bias_p sources and casc_p cascodes of the conveyor's own bias, per side",
        "conveyor": "conv_p devices of the conveyor, per side",
        "sink_trim": "ref_n fingers that sink a fixed part of the storage bus current, per side",
        "cmr_sink": "bias_n sinks that the common-mode loop drives, per side",
        "tail": "bias_n devices in the tail of OTA1 and of OTA2",
        "pair": "mem_n devices per side of the OTA1 and OTA2 pairs (2k)",
        "ota_cascode": "casc_n cascodes per side of OTA1 and OTA2",
        "ota3_tail": "bias_n devices in the tail of OTA3, half of tail",
        "ota3_pair": "mem_n devices per side of OTA3, half of pair (k)",
        "ota3_cascode": "casc_n cascodes per side of OTA3",
        "ota3_load": "bias_p sources and casc_p cascodes per output",
        "switch": "transmission gates in each storage switch",
        "dac_source": "bias_p sources and casc_p cascodes of DAC1",
        "twin": "ref_p fingers per side of DAC1's common-mode twin",
        "dump": "conv_p followers that hold the dump node",
        "ref_stack_n": "ref_n fingers in series in each weak bias sink",
        "ref_stack_p": "ref_p fingers in series in each weak PMOS branch",
        "ref_diode_p": "ref_p fingers of the vbp diode",
        "cm_stack": "dio_cmn devices in series under the common-mode reference",
    },
    roles={
        "memory": ("mem_n", "pair"),
        "tail": ("bias_n", "tail"),
        "ncascode": ("casc_n", "ota_cascode"),
        "pcascode": ("casc_p", "load"),
        "psource": ("bias_p", "load"),
        "conveyor": ("conv_p", "conveyor"),
    },
    halves={"ota3_pair": "pair", "ota3_tail": "tail"},
    most_half=12,
)


def _native_units():
    units = {name: dict(draft) for name, draft in FOLDED_PAIR.units.items()}
    units["mem_n"] = {"device": "nvt", "role": "memory", "w": 2.0, "l": 0.9, "fingers": 1, "stack": 4}
    units["cmr_n"] = {"device": "nvt", "role": "bias", "w": 2.0, "l": 0.9, "fingers": 1}
    units["dio_cmn"] = {"device": "nvt", "role": "bias", "w": 0.7, "l": 0.9, "fingers": 1, "stack": 4}
    del units["dio_cm"]
    return units


NATIVE_PAIR = dataclasses.replace(
    FOLDED_PAIR,
    name="native_pair",
    template="int1_native_pair.spice.j2",
    units=_native_units(),
    counts=dict(FOLDED_PAIR.counts, cm_stack=1),
    notes=dict(FOLDED_PAIR.notes, cm_stack="dio_cmn diodes in each of the two levels of the common-mode reference"),
    levers={"memory": "native"},
)


def _resistor_units():
    units = _native_units()
    units["res_leg"] = {"device": "rhigh", "role": "resistor", "w": 0.35, "l": 8.5, "fingers": 4}
    return units


# the native pair with a poly resistor in each source leg, gm R = 1 at tt; each memory unit has one res_leg
NATIVE_LEGS = dataclasses.replace(
    NATIVE_PAIR,
    name="native_legs",
    units=_resistor_units(),
    template="int1_native_legs.spice.j2",
    levers={"memory": "native", "loop_gain": 1.0},
)

# the native pair with split tails and a poly resistor between the sources, the same G as NATIVE_LEGS
NATIVE_SPLIT = dataclasses.replace(
    NATIVE_PAIR,
    name="native_split",
    units=_resistor_units(),
    template="int1_native_split.spice.j2",
    levers={"memory": "native", "tails": "split", "loop_gain": 1.0},
)


def _sink_units():
    units = _native_units()
    units["res_sink"] = {"device": "rhigh", "role": "resistor", "w": 0.35, "l": 9.05, "fingers": 2}
    units["res_bias"] = {"device": "rhigh", "role": "resistor", "w": 0.35, "l": 9.05, "fingers": 20}
    units["sw_dac"] = {"device": "pfet", "role": "switch", "w": 2.0, "l": 0.5, "fingers": 3}
    units["ref_pw"] = {"device": "pfet", "role": "bias", "w": 2.0, "l": 1.0, "fingers": 1}
    return units


# the native pair with its storage bus sinks degenerated by res_sink units, and the diodes that bias them by
# the same resistance per unit of current
NATIVE_SINKS = dataclasses.replace(
    NATIVE_PAIR,
    name="native_sinks",
    units=_sink_units(),
    template="int1_native_sinks.spice.j2",
    counts=dict(NATIVE_PAIR.counts, sink_res=2, trim_res=5, vcp_res=2, vcn_mirror=2, conveyor=2, dump=2),
    notes=dict(NATIVE_PAIR.notes, sink_res="res_sink units in series under each cmr_sink unit, and res_bias units "
                                           "under the common-mode diode",
               trim_res="res_sink units in series under each trim sink and under its replica diode",
               vcp_res="res_bias units in series under the PMOS cascode gate's diode",
               vcn_mirror="ref_pw fingers that feed the NMOS cascode gate's diodes"),
)


def _degenerated_sink_units():
    units = _sink_units()
    units["res_leg"] = {"device": "rhigh", "role": "resistor", "w": 0.35, "l": 10.16, "fingers": 4}
    return units


# native_sinks with a res_leg under each memory unit, and res_leg units under the common-mode reference that
# lift the storage bus by the legs' drop at balance
SINKS_LEGS = dataclasses.replace(
    NATIVE_SINKS,
    name="sinks_legs",
    units=_degenerated_sink_units(),
    template="int1_sinks_legs.spice.j2",
    counts=dict(NATIVE_SINKS.counts, cm_res=4),
    notes=dict(NATIVE_SINKS.notes, cm_res="res_leg units in series under the common-mode reference"),
    levers={"memory": "native", "loop_gain": 1.0},
)

# native_sinks with split tails and one res_leg between each pair's sources
SINKS_SPLIT = dataclasses.replace(
    SINKS_LEGS,
    name="sinks_split",
    template="int1_sinks_split.spice.j2",
    levers={"memory": "native", "tails": "split", "loop_gain": 1.0},
)

def _pmos_units():
    """native_sinks' units with every polarity turned: each unit name swaps _n and _p with its device."""
    pfet, nfet = "pfet", "nfet"
    return {
        "mem_p": {"device": pfet, "role": "memory", "w": 2.0, "l": 6.0, "fingers": 6},
        "bias_p": {"device": pfet, "role": "bias", "w": 2.0, "l": 1.0, "fingers": 2},
        "casc_p": {"device": pfet, "role": "cascode", "w": 2.0, "l": 0.5, "fingers": 1},
        "casc_n": {"device": nfet, "role": "cascode", "w": 2.0, "l": 0.8, "fingers": 3},
        "bias_n": {"device": nfet, "role": "bias", "w": 2.0, "l": 1.0, "fingers": 2},
        "conv_n": {"device": nfet, "role": "cascode", "w": 2.0, "l": 0.5, "fingers": 3},
        "sw_n": {"device": nfet, "role": "switch", "w": 1.0, "l": 0.5, "fingers": 1},
        "sw_p": {"device": pfet, "role": "switch", "w": 2.0, "l": 0.5, "fingers": 1},
        "ref_p": {"device": pfet, "role": "bias", "w": 2.0, "l": 1.0, "fingers": 1},
        "ref_n": {"device": nfet, "role": "bias", "w": 2.0, "l": 1.0, "fingers": 1},
        "dio_cn": {"device": nfet, "role": "bias", "w": 8.0, "l": 0.7, "fingers": 1},
        "dio_cc": {"device": nfet, "role": "bias", "w": 4.0, "l": 2.2, "fingers": 1},
        "dio_cmp": {"device": pfet, "role": "bias", "w": 2.0, "l": 6.0, "fingers": 2},
        "dio_cp": {"device": pfet, "role": "bias", "w": 2.0, "l": 4.0, "fingers": 1},
        "cmr_p": {"device": pfet, "role": "bias", "w": 2.0, "l": 1.0, "fingers": 1},
        "res_sink": {"device": "rhigh", "role": "resistor", "w": 0.35, "l": 9.05, "fingers": 2},
        "res_bias": {"device": "rhigh", "role": "resistor", "w": 0.35, "l": 9.05, "fingers": 20},
        "sw_dac": {"device": nfet, "role": "switch", "w": 2.0, "l": 0.5, "fingers": 3},
        "ref_nw": {"device": nfet, "role": "bias", "w": 2.0, "l": 1.0, "fingers": 1},
    }


_PMOS_NOTES = {
    "reference": "bias_n diodes that take ibias",
    "load": "bias_n sources and casc_n cascodes of OTA1's and of OTA2's load, per side",
    "conv_load": "bias_n sources and casc_n cascodes of the conveyor's own bias, per side",
    "conveyor": "conv_n devices of the conveyor, per side",
    "sink_trim": "ref_p fingers that source a fixed part of the storage bus current, per side",
    "cmr_sink": "bias_p sources that the common-mode loop drives, per side",
    "tail": "bias_p devices in the tail of OTA1 and of OTA2",
    "pair": "mem_p devices per side of the OTA1 and OTA2 pairs (2k)",
    "ota_cascode": "casc_p cascodes per side of OTA1 and OTA2",
    "ota3_tail": "bias_p devices in the tail of OTA3, half of tail",
    "ota3_pair": "mem_p devices per side of OTA3, half of pair (k)",
    "ota3_cascode": "casc_p cascodes per side of OTA3",
    "ota3_load": "bias_n sources and casc_n cascodes per output",
    "switch": "transmission gates in each storage switch",
    "dac_source": "bias_n sinks and casc_n cascodes of DAC1",
    "twin": "ref_n fingers per side of DAC1's common-mode twin",
    "dump": "conv_n followers that hold the dump node",
    "ref_stack_n": "ref_p fingers in series in each weak PMOS bias source",
    "ref_stack_p": "ref_n fingers in series in each weak NMOS branch",
    "ref_diode_p": "ref_p fingers of the vbp diode",
    "src_res": "res_sink units in series under each bias_n unit, twice that under each ref_n finger on vbn",
    "sink_res": "res_sink units in series above each cmr_sink unit, and res_bias units above the common-mode diode",
    "trim_res": "res_sink units in series above each trim source and above its replica diode",
    "vcn_res": "res_sink units between the NMOS cascode gate and its diode",
    "vcp_res": "res_bias units between the PMOS cascode gate and its diode",
    "vcc_res": "res_bias units between the conveyor gate and its diode",
    "cm_res": "res_sink units between vdd and the common-mode reference's diode",
    "vcp_mirror": "ref_nw fingers that feed the PMOS cascode gate's diode",
}

# native_sinks with every polarity turned: PMOS pairs on a storage bus near vdd with degenerated PMOS bus
# sources, NMOS sources on res_sink units at the summing nodes near vss, an NMOS conveyor and DAC1 as an
# NMOS sink. The summing nodes sit near 1 V at every supply, so the benches hold the outputs there.
PMOS_SINKS = Topology(
    name="pmos_sinks",
    template="int1_pmos_sinks.spice.j2",
    ports=FOLDED_PAIR.ports,
    units=_pmos_units(),
    counts={
        "reference": 1, "load": 2, "conv_load": 1, "conveyor": 2, "sink_trim": 1, "cmr_sink": 1, "tail": 4,
        "pair": 2, "ota_cascode": 1, "ota3_tail": 2, "ota3_pair": 1, "ota3_cascode": 1, "ota3_load": 1,
        "switch": 1, "dac_source": 1, "twin": 1, "dump": 2, "ref_stack_n": 5, "ref_stack_p": 2,
        "ref_diode_p": 1, "src_res": 3, "sink_res": 6, "trim_res": 7, "vcn_res": 15, "vcp_res": 7, "vcc_res": 13,
        "cm_res": 3, "vcp_mirror": 1,
    },
    notes=_PMOS_NOTES,
    roles={
        "memory": ("mem_p", "pair"),
        "tail": ("bias_p", "tail"),
        "ncascode": ("casc_p", "ota_cascode"),
        "pcascode": ("casc_n", "load"),
        "psource": ("bias_n", "load"),
        "conveyor": ("conv_n", "conveyor"),
    },
    halves=FOLDED_PAIR.halves,
    most_half=FOLDED_PAIR.most_half,
    levers={"pairs": "pmos"},
    output_hold="1.0",
)

# native_sinks with casc_n cascodes over each tail, the tails and their cascodes biased from a replica at a
# quarter of a unit's current, and the storage bus lifted by res_sink units under the common-mode reference to
# make the cascodes' room
CASCODED_TAILS = dataclasses.replace(
    NATIVE_SINKS,
    name="cascoded_tails",
    template="int1_cascoded_tails.spice.j2",
    counts=dict(NATIVE_SINKS.counts, tail_cascode=8, ota3_tail_cascode=4, vtc_res=9, replica_stack=2, replica_cascode=2,
                cm_res=6),
    notes=dict(NATIVE_SINKS.notes, tail_cascode="casc_n cascodes over the tail of OTA1 and of OTA2",
               ota3_tail_cascode="casc_n cascodes over the tail of OTA3",
               vtc_res="res_sink units in series between the tail cascode gate and the tails' gate",
               replica_stack="ref_n units in series in the tails' replica, at a quarter of a tail unit's current",
               replica_cascode="casc_n units over the tails' replica",
               cm_res="res_sink units in series under the common-mode reference"),
)

TOPOLOGIES = {topology.name: topology
              for topology in (FOLDED_PAIR, NATIVE_PAIR, NATIVE_LEGS, NATIVE_SPLIT, NATIVE_SINKS, SINKS_LEGS,
                               SINKS_SPLIT, PMOS_SINKS, CASCODED_TAILS)}
DEFAULT = FOLDED_PAIR.name
