# INT1 and DAC1: device roles, branches, stacks and the figures at one corner

import dataclasses
import math

from bigcopier.corners import CORNERS, CornerError
from bigcopier.kits import KitError
from bigcopier.sizing import chapter, noise, settle
from bigcopier.sizing.devices import DeviceModel
from bigcopier.tables import TableError

I = chapter.UNIT_CURRENT
N = chapter.N
M = 0.85
WINDOW_GAP = 10e-9
SNR_LIMIT_DB = 70.0
SNR_MARGIN_DB = 1.5
SETTLING_LIMIT_PCT = 0.1
SUPPLY_LIMIT_UA = 90.0
SUPPLY_MARGIN = 0.03
NOMINAL_VDD = 3.3
VDS_STEP = 0.1

# Each saturated device keeps this much drain-source voltage above its overdrive
SATURATION_MARGIN = 0.05

# Settling is held at the loop's largest INT1 state plus this margin toward N I
STATE_MARGIN = 0.3

# Passive corners of cap_mim_m3_1 and res_high_po (area capacitance and sheet resistance of the kit's
# parameters_cap_low/_high and parameters_res_low/_high against nominal), with the poly body's temperature
# coefficients about 30 C
PASSIVES = {"typical": 1.0, "low": 1.78 / 2.0, "high": 2.23 / 2.0}
RESISTORS = {"typical": 1.0, "low": 277.0 / 325.0, "high": 370.0 / 325.0}
RESISTOR_TC = (0.514e-3, 0.122e-5)

@dataclasses.dataclass(frozen=True)
class Role:
    device: str
    current: float
    overdrive: str
    least_length: float
    vds: float
    vsb: float
    unit: str


# Currents per device in units of I. The copier pairs carry N I / 2 per side at balance, the tails N I, and
# the PMOS sources and cascodes of the OTA outputs and of the conveyor half the tail each.
ROLES = {
    "memory": Role("nfet", N / 2, "dv_s", 1.0e-6, 1.0, 0.25, "mem_n"),
    "tail": Role("nfet", N, "dv_1", 2.0e-6, 0.5, 0.0, "bias_n"),
    "ncascode": Role("nfet", N / 2, "dv_3", 0.5e-6, 1.0, 1.0, "casc_n"),
    "pcascode": Role("pfet", N / 2, "dv_2", 0.5e-6, 1.0, 0.5, "casc_p"),
    "psource": Role("pfet", N / 2, "dv_b", 2.0e-6, 1.0, 0.0, "bias_p"),
    "conveyor": Role("pfet", N / 2, "dv_c", 1.0e-6, 1.0, 0.5, "conv_p"),
}

TABLE_DEVICES = {"sky130": {"nfet": "nfet_g5v0d10v5", "pfet": "pfet_g5v0d10v5", "native": "nfet_03v3_nvt_stack"}}

# Supply branches in units of I: the chapter's 15 I core (section 9.4), the reference branch and five bias
# branches at I / 8
BRANCHES = {
    "OTA1": N, "OTA2": N, "CCII- and CMR": N, "OTA3": N / 2, "DAC1": 1.0, "reference (ibias)": 1.0,
    "NMOS cascode bias": 0.125, "PMOS cascode bias": 0.125, "PMOS source bias": 0.125, "conveyor bias": 0.125,
    "CMR reference": 0.125,
}

# At N I the off device of the pair carries this much of I
OFF_CURRENT = 0.05


@dataclasses.dataclass(frozen=True)
class Size:
    length: float
    fingers: int


@dataclasses.dataclass(frozen=True)
class Variant:
    """The levers of a topology that the model carries.

    memory "native" reads the pairs from the stacked native unit's table, whose length is the stack's total.
    tails "split" gives each pair two tails of N I / 2 with the resistor between the sources, at twice the leg
    resistance so that G is the same. z_current is the Z branch's bias per side in I (0: the conveyor drives
    the storage bus itself); z_source "extra" adds the Z branch to the supply, "conveyor" takes it out of the
    conveyor's own N I / 2 per side. pairs "pmos" turns every role to the other polarity: PMOS pairs on a
    storage bus near vdd, NMOS sources at the summing nodes near vss, and an NMOS conveyor."""
    memory: str = "nfet"
    tails: str = "single"
    z_current: float = 0.0
    z_source: str = "extra"
    pairs: str = "nmos"


def topology_variant(topology):
    """The model's levers of a block topology; loop_gain is the search's and not a lever of the model."""
    return Variant(**{key: value for key, value in topology.levers.items() if key != "loop_gain"})


# Every native memory unit is a stack of fingers of this length, the longest the native model covers
NATIVE_FINGER = 0.9e-6


@dataclasses.dataclass(frozen=True)
class Bus:
    """Devices of the noise sum that the search does not size, from the design file or the native pair's drafts.

    sink is the bias_n unit of each common-mode bus sink and trim the ref_n unit of each trim sink, with their
    counts per side and the nominal resistance under each; reference_n and reference_p are the ref_n and ref_p
    units (each at I / 2 a finger), reference the bias_n unit of the diode that sinks ibias. loads,
    conveyor_loads, dac and twin are the topology's counts. vbp_fingers and vbn_fingers count the gates on the
    two bias lines in units of the PMOS source's and the tail's finger, vbp_capacitance is a capacitor added on
    vbp. source_ohm is the nominal resistance under each source unit at a summing node, OTA1's, OTA2's and the
    conveyor's own, each of which carries N I / 2 over loads. bias_branches holds (name, current in I) of supply
    branches that the topology adds or changes."""
    sink: Size = Size(2.0e-6, 2)
    sinks: int = 1
    trim: Size = Size(2.0e-6, 1)
    trims: int = 1
    sink_ohm: float = 0.0
    trim_ohm: float = 0.0
    reference_n: Size = Size(2.0e-6, 1)
    reference_p: Size = Size(6.0e-6, 1)
    reference: Size = Size(2.0e-6, 2)
    references: int = 1
    diode_p: int = 1
    loads: int = 2
    conveyor_loads: int = 1
    dac: int = 1
    twin: int = 1
    vbp_fingers: int = 34
    vbn_fingers: int = 45
    vbp_capacitance: float = 0.0
    source_ohm: float = 0.0
    bias_branches: tuple = ()


@dataclasses.dataclass(frozen=True)
class Design:
    """Sizes of every role, the MIM storage per copier input, and the figures the sizes were chosen for.
    degeneration is the resistance in each source leg, or its equivalent for split tails."""
    sizes: dict
    c_mim: float
    c_mim_ota2: float
    state: float
    step: float
    gap: float = WINDOW_GAP
    degeneration: float = 0.0
    variant: Variant = Variant()
    bus: Bus = Bus()


def resistance(nominal, info):
    """A poly resistor of nominal ohms at the passives and temperature of a corner."""
    rise = info.temp - 30.0
    return nominal * RESISTORS[info.passives] * (1 + RESISTOR_TC[0] * rise + RESISTOR_TC[1] * rise**2)


def pair_slope(gm_low, gm_high):
    """Differential transconductance of a pair with an ideal tail whose devices have gm_low and gm_high."""
    return 2 * gm_low * gm_high / (gm_low + gm_high)


def model_corner(name, variant, kit="sky130", tables="build/tables"):
    """Device models of a corner for a design's variant: PMOS pairs swap every role's polarity."""
    if variant.pairs not in ("nmos", "pmos"):
        raise ValueError(f"unknown pair polarity {variant.pairs!r}")
    return Corner(name, kit, tables, swap=variant.pairs == "pmos", memory=variant.memory)


def corner_of(name):
    if name not in CORNERS:
        raise CornerError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})")
    return CORNERS[name]


class Corner:
    """Device models of every role at one corner or crossing, shared by every design evaluated there."""

    def __init__(self, name, kit="sky130", tables="build/tables", swap=False, memory="nfet"):
        self.corner = corner_of(name)
        self.name = name
        self.kit, self.tables, self._other = kit, tables, {}
        self.swap, self.memory = swap, memory
        if kit not in TABLE_DEVICES:
            raise KitError(f"kit {kit!r} has no sizing model yet (known: {', '.join(TABLE_DEVICES)})")
        devices = TABLE_DEVICES[kit]
        if memory not in ("nfet", "native") or memory not in devices:
            raise KitError(f"kit {kit!r} has no {memory!r} memory device")
        if swap and memory == "native":
            raise KitError("the native memory device is an NMOS and cannot take PMOS pairs")

        # swap turns every role to the other polarity, which puts PMOS pairs in the copiers
        polarity = {"nfet": "pfet", "pfet": "nfet"} if swap else {"nfet": "nfet", "pfet": "pfet"}
        names = {role: devices[polarity[spec.device]] for role, spec in ROLES.items()}
        if memory == "native":
            names["memory"] = devices["native"]
        # a PMOS pair sits in its own well tied to its tail, so its bulk follows the source
        self.vsb = {role: 0.0 if swap and role == "memory" else spec.vsb for role, spec in ROLES.items()}
        self.models = {role: DeviceModel(kit, names[role], self.corner.table, spec.vds, self.vsb[role], tables)
                       for role, spec in ROLES.items()}

    def point(self, role, size, current_units):
        return self.models[role].point(size.length, size.fingers, current_units * I)

    def point_at(self, role, size, current_units, vds):
        """A role's device at another grid drain voltage."""
        key = (role, round(vds, 6))
        if key not in self._other:
            model = self.models[role]
            self._other[key] = DeviceModel(self.kit, model.device, self.corner.table, vds, self.vsb[role],
                                           self.tables)
        return self._other[key].point(size.length, size.fingers, current_units * I)

    def mirrored(self, role, diode, output, vds, units=1.0):
        """Current of a role's output device on the gate of a diode of the same device that carries units I."""
        key = ("mirror", role, diode, output, round(vds, 6), units)
        if key not in self._other:
            self._other[key] = float(settle.mirrored_current(self.models[role].table, diode, units * I, output, vds))
        return self._other[key]


def evaluate(design, corner):
    """Every figure of a design at one corner: overdrives, noise, settling of each half phase, stacks, supply."""
    info = corner.corner
    sizes = design.sizes
    variant = design.variant
    if getattr(corner, "memory", "nfet") != variant.memory:
        raise ValueError(f"a design with {variant.memory} memory pairs evaluated on {corner.memory} tables")
    if getattr(corner, "swap", False) != (variant.pairs == "pmos"):
        raise ValueError(f"a design with {variant.pairs} pairs evaluated on tables of the other polarity")
    if variant.tails not in ("single", "split") or variant.z_source not in ("extra", "conveyor") \
            or not 0 <= variant.z_current < N / 2:
        raise ValueError(f"unknown lever in {variant}")
    ops = {role: corner.point(role, sizes[role], ROLES[role].current) for role in ROLES}
    dv = {ROLES[role].overdrive: float(ops[role]["vov"]) for role in ROLES}
    degeneration = resistance(design.degeneration, info)

    # a source resistor R per side turns each device's gm into gm / (1 + (gm + gmb) R), because the bulks sit
    # at vss while the sources move
    def degenerated(point):
        return float(point["gm"]) / (1 + (float(point["gm"]) + float(point["gmb"])) * degeneration)

    gm_device, gmb_device = float(ops["memory"]["gm"]), float(ops["memory"]["gmb"])
    gm_pair = degenerated(ops["memory"])
    loop_gain = (gm_device + gmb_device) * degeneration
    dv_eff = dv["dv_s"] * (1 + loop_gain)
    g_ms = I / dv_eff

    # storage per copier input; OTA2's gates also drive OTA3, which has half of OTA2's fingers
    ota3 = Size(sizes["memory"].length, max(1, sizes["memory"].fingers // 2))
    c_gate = float(ops["memory"]["cgg"])
    c_gate_ota3 = float(corner.point("memory", ota3, ROLES["memory"].current / 2)["cgg"])
    passives = PASSIVES[info.passives]
    storage = {"OTA1": design.c_mim * passives + c_gate,
               "OTA2": design.c_mim_ota2 * passives + c_gate + c_gate_ota3}

    # read gamma = sid / (4 k T gm) of every role at its own operating point
    gamma = {role: float(ops[role]["gamma"]) for role in ROLES}
    undefined = [role for role, value in gamma.items() if not math.isfinite(value)]
    if undefined:
        raise TableError(f"no gamma for {', '.join(undefined)} at {info.name}: gm is below the tables' floor")
    c_unit = min(storage.values()) * g_ms / gm_pair
    kt = kt_of(info)

    # each phase's tracking copier samples every density at the summing nodes and on the storage bus
    phases = noise_parts(design, corner, ops, degeneration)
    variances = {name: noise.sampled(parts, gm_pair, storage[name], kt) for name, parts in phases.items()}
    snr = noise.snr_db([sum(values.values()) for values in variances.values()], M)

    # each copier settles in its own half phase along the pair's large-signal current over the step into the
    # end state; the slope at the end state is kept for the reports. The body effect of a degenerated pair
    # is carried by lengthening R by gmb / gm of the balanced device. The pair shares the tail's mirrored
    # current, not N I.
    tail = tail_current(design, corner)
    low, high = (tail / I - design.state) / 2, (tail / I + design.state) / 2
    gm_low = degenerated(corner.point("memory", sizes["memory"], low))
    gm_high = degenerated(corner.point("memory", sizes["memory"], high))
    slope = pair_slope(gm_low, gm_high)
    window = chapter.HALF_PHASE - design.gap
    shape = settle.profile(corner.models["memory"], sizes["memory"], tail, (design.state - design.step) * I,
                           design.state * I, degeneration * (1 + gmb_device / gm_device))
    settling = {name: 100 * settle.step_error(shape, value, window) for name, value in storage.items()}
    settling_storage = settle.largest_storage(shape, SETTLING_LIMIT_PCT / 100, window)

    # stacks with the stored signal at the design's largest state and the gates' common mode held: the on
    # device carries (N + state) I / 2, the off device the rest, and the tail node rises by the balanced gate
    # voltage less the mean of the two
    high = (N + design.state) / 2
    low = max(OFF_CURRENT, (N - design.state) / 2)
    balanced = ops["memory"]
    on = corner.point("memory", sizes["memory"], high)
    off = corner.point("memory", sizes["memory"], low)
    rise = max(0.0, float(balanced["vgs"] - (on["vgs"] + off["vgs"]) / 2))

    def saturated(role, units):
        return float(corner.point(role, sizes[role], units)["vov"]) + SATURATION_MARGIN

    # the off gate must stay above the saturation of the storage bus sinks and the drop of their resistors: at
    # the tail's density in the folded pair, the Z mirror's output at dv_b with a Z branch. This lifts the tail
    # node only where the off device's gate sits low, as in a native pair.
    tail_saturation = saturated("tail", N)
    bus = design.bus
    sink_drop = max(resistance(bus.sink_ohm, info) * sink_units(bus) / bus.sinks,
                    resistance(bus.trim_ohm, info) * TRIM_UNITS) * I
    sink_saturation = dv["dv_b"] + SATURATION_MARGIN if variant.z_current else tail_saturation + sink_drop
    lift = max(0.0, sink_saturation - tail_saturation - rise - float(off["vgs"]))
    bottom = [("tail", tail_saturation), ("tail lift for the bus sinks", lift), ("tail rise at the state", rise),
              ("resistor", resistor_drop(design.state, degeneration, variant.tails))]
    top = [("PMOS cascode", saturated("pcascode", N / 2)), ("PMOS source", saturated("psource", N / 2))]
    if bus.source_ohm:
        top.append(("source resistor", resistance(bus.source_ohm, info) * N / 2 / bus.loads * I))
    if variant.z_current:
        storage_top = [("Z cascode", saturated("pcascode", N / 2)), ("Z source", saturated("psource", N / 2))]
    else:
        storage_top = [("conveyor", saturated("conveyor", N / 2))] + top
    terms = {
        "storage node": bottom + [("memory gate at the state", float(on["vgs"]))] + storage_top,
        "OTA output": bottom + [("memory at the state", saturated("memory", high)),
                                ("NMOS cascode at the state", saturated("ncascode", high))] + top,
    }
    stacks = {name: {"total": sum(value for _, value in parts), "terms": parts} for name, parts in terms.items()}
    for entry in stacks.values():
        entry["margin"] = info.vdd - entry["total"]

    # supply: every mirrored branch moves as if the whole supply change fell across its PMOS source at the
    # drain voltage the stack leaves it, which bounds the cascoded branches from above
    source_vds = math.ceil((dv["dv_b"] + SATURATION_MARGIN) / VDS_STEP - 1e-9) * VDS_STEP
    source = corner.point_at("psource", sizes["psource"], ROLES["psource"].current, source_vds)
    drift = float(source["gds"] / source["id"]) * (info.vdd - NOMINAL_VDD)
    branches = {name: units * I * (1 + drift) for name, units in BRANCHES.items()}
    branches["reference (ibias)"] = I
    for name, units in design.bus.bias_branches:
        branches[name] = branches.get(name, 0.0) + units * I * (1 + drift)
    if variant.z_current and variant.z_source == "extra":
        branches["Z branches"] = 2 * variant.z_current * I * (1 + drift)
    idd = sum(branches.values())

    # the conveyor's branch bias against one side's share of the largest step into the peak, with DAC1's
    # common mode of I / 2 on top (class A). A Z branch mirrors the conveyor's current, DAC1's common mode
    # included, so it needs the same.
    conveyor_bias = N / 2 - (variant.z_current if variant.z_source == "conveyor" else 0.0)
    side_current = design.step / 2 + 0.5
    z_margin = variant.z_current / side_current - 1 if variant.z_current else math.inf
    return {
        "corner": info.name, "dv": dv, "dv_eff": dv_eff, "g_ms": g_ms, "gm_pair": gm_pair, "slope": slope,
        "noise": variances, "gamma": gamma, "degeneration": degeneration, "tail_units": tail / I,
        "slope_ratio": slope / gm_pair, "c_unit": c_unit, "storage": storage, "snr_db": snr,
        "settling_pct": settling, "settling_storage": settling_storage, "stacks": stacks, "branches": branches, "idd_ua": idd * 1e6,
        "conveyor_margin": conveyor_bias / side_current - 1, "temp": info.temp, "vdd": info.vdd,
        "state_margin": (N - design.state) / N, "z_margin": z_margin,
    }


def resistor_drop(state, degeneration, tails="single"):
    """Drop of the pair's poly between its tail node and the on device's source at a state in I. Single tails
    carry the on side's (N + state) I / 2 through the leg of degeneration ohms; split tails carry state I / 2
    through the resistor of twice that between the sides' sources."""
    if tails == "split":
        return state * I * degeneration
    return (N + state) / 2 * I * degeneration


# Current of each trim sink in I
TRIM_UNITS = 0.5


def tail_current(design, corner):
    """Current of each copier's tail, read as the tail's own device on the gate it would have as a diode at N I,
    with its drain at the tail role's drain voltage. The diode's drain sits at its gate, about 1 V, so the tail
    carries a few percent less than N I, and the off device of a pair at a large state loses that current and
    much of its gm. The tail's own size stands for the reference, since a search may size the tail at another
    length than the bus's reference."""
    return corner.mirrored("tail", design.sizes["tail"], design.sizes["tail"], ROLES["tail"].vds, N)


def sink_units(bus):
    """Current of a side's common-mode sinks in I: the conveyor's current, which carries DAC1's common mode of
    I / 2 on top of its source, less the trim sinks'."""
    return N / 2 * bus.conveyor_loads / bus.loads + 0.5 - TRIM_UNITS * bus.trims


def kt_of(info):
    return chapter.BOLTZMANN * (info.temp + chapter.KELVIN)


def noise_parts(design, corner, ops, degeneration):
    """The parts of the noise sum in each phase: OTA1 tracks with DAC1 on in phi1, OTA2 tracks with DAC1's
    twin on in phi2. Sizes of the roles come from the design, the rest from its bus."""
    sizes, bus, variant = design.sizes, design.bus, design.variant
    info = corner.corner

    def part(group, role, size, units, count=1.0, resistance=0.0, gain=1.0, poles=()):
        point = corner.point(role, size, units)
        return noise.Part(group, count, float(point["sid"]), float(point["gm"]), float(point["gmb"]),
                          resistance, gain, poles)

    def scaled(size, numerator, denominator):
        return Size(size.length, max(1, round(size.fingers * numerator / denominator)))

    # pairs of both copiers, each side's device with its leg resistors; a split tail adds its tails' share
    memory = ops["memory"]
    pair = noise.Part("pair", 4, float(memory["sid"]), float(memory["gm"]), float(memory["gmb"]), degeneration)
    if variant.tails == "split":
        loop = 1 + (float(memory["gm"]) + float(memory["gmb"])) * degeneration
        tails = split_tail_noise(float(ops["tail"]["gamma"]), float(ops["tail"]["gm"]) / 2,
                                 float(memory["gamma"]), float(memory["gm"]), loop) * float(memory["sid"]) / loop
        own = noise.degenerated(pair.sid, pair.gm, pair.gmb, degeneration, kt_of(info))
        pair = dataclasses.replace(pair, gain=math.sqrt(1 + tails / own))

    # PMOS sources of OTA1, OTA2 and the conveyor at each summing node, with their cascodes
    conveyor_source = scaled(sizes["psource"], bus.conveyor_loads, bus.loads)
    conveyor_units = N / 2 * bus.conveyor_loads / bus.loads
    # each side's OTA source is loads units in parallel, so its resistance is a unit's over loads
    source_ohm = resistance(bus.source_ohm, info)
    sources = [part("source", "psource", sizes["psource"], N / 2, 4, source_ohm / bus.loads),
               part("source", "psource", conveyor_source, conveyor_units, 2, source_ohm / bus.conveyor_loads)]
    for size, units, count, ohm in ((sizes["psource"], N / 2, 4, source_ohm / bus.loads),
                                    (conveyor_source, conveyor_units, 2, source_ohm / bus.conveyor_loads)):
        point = corner.point("psource", size, units)
        below = float(point["gds"]) / (1 + (float(point["gm"]) + float(point["gmb"])) * ohm)
        cascode = corner.point("pcascode", scaled(sizes["pcascode"], size.fingers, sizes["psource"].fingers), units)
        sources.append(noise.Part("source", count, float(cascode["sid"]), float(cascode["gm"]),
                                  gain=noise.cascode_gain(below, float(cascode["gm"]), float(cascode["gmb"]))))

    sinks = [part("sink", "tail", bus.trim, TRIM_UNITS, 2 * bus.trims, resistance(bus.trim_ohm, info)),
             part("sink", "tail", bus.sink, sink_units(bus) / bus.sinks, 2 * bus.sinks, resistance(bus.sink_ohm, info))]

    # the conveyor's own channel noise returns mostly through its source, which sees only cascoded branches
    conveyor = ops["conveyor"]
    at_summing = (4 * float(ops["psource"]["gds"]) * float(ops["pcascode"]["gds"]) / float(ops["pcascode"]["gm"])
                  + 2 * float(ops["memory"]["gds"]) * float(ops["ncascode"]["gds"]) / float(ops["ncascode"]["gm"]))
    conveyors = [noise.Part("conveyor", 2, float(conveyor["sid"]), float(conveyor["gm"]),
                            gain=noise.cascode_gain(at_summing, float(conveyor["gm"]), float(conveyor["gmb"])))]

    # DAC1 steers its source and cascode to one summing node, and with them the noise of vbp, which it turns
    # into a differential current. vbp is the ref_p diode's node, loaded by every PMOS source's gate; its ref_n
    # mirror brings the noise of vbn, the reference diode's node, loaded by every NMOS mirror's gate.
    dac_source = scaled(sizes["psource"], bus.dac, bus.loads)
    dac = part("dac", "psource", dac_source, 1.0)
    dac_cascode = corner.point("pcascode", scaled(sizes["pcascode"], bus.dac, bus.loads), 1.0)
    diode_p = Size(bus.reference_p.length, bus.reference_p.fingers * bus.diode_p)
    vbp = corner.point("psource", diode_p, 0.5)
    mirror = corner.point("tail", bus.reference_n, 0.5)
    reference = corner.point("tail", Size(bus.reference.length, bus.reference.fingers * bus.references), 1.0)
    finger_p = float(corner.point("psource", Size(sizes["psource"].length, 1), 0.5)["cgg"])
    finger_n = float(corner.point("tail", Size(sizes["tail"].length, 1), 0.5)["cgg"])
    vbp_pole = noise.line_pole(float(vbp["gm"]), bus.vbp_fingers * finger_p + bus.vbp_capacitance)
    vbn_pole = noise.line_pole(float(reference["gm"]), bus.vbn_fingers * finger_n)
    to_dac = float(dac.gm) / float(vbp["gm"])
    phase1 = [dac,
              noise.Part("dac", 1, float(dac_cascode["sid"]), float(dac_cascode["gm"]),
                         gain=noise.cascode_gain(float(corner.point("psource", dac_source, 1.0)["gds"]),
                                                 float(dac_cascode["gm"]), float(dac_cascode["gmb"]))),
              noise.Part("bias", 1, float(vbp["sid"]), float(vbp["gm"]), gain=to_dac, poles=(vbp_pole,)),
              noise.Part("bias", 1, float(mirror["sid"]), float(mirror["gm"]), gain=to_dac, poles=(vbp_pole,)),
              noise.Part("bias", 1, float(reference["sid"]), float(reference["gm"]),
                         gain=to_dac * float(mirror["gm"]) / float(reference["gm"]), poles=(vbn_pole, vbp_pole))]
    twin = Size(bus.reference_p.length, bus.reference_p.fingers * bus.twin)
    phase2 = [part("dac", "psource", twin, 0.5, 2)]

    # with PMOS pairs DAC1 and its twin hang from the reference's own line, one source unit on the same
    # resistors, so only that unit's noise comes through the line
    if variant.pairs == "pmos":
        unit = Size(sizes["psource"].length, sizes["psource"].fingers // bus.loads)
        diode = corner.point("psource", Size(unit.length, unit.fingers * bus.references), 1.0)
        dac = part("dac", "psource", dac_source, 1.0, resistance=source_ohm)
        line = float(diode["gm"]) / (1 + (float(diode["gm"]) + float(diode["gmb"])) * source_ohm)
        vbn_pole = noise.line_pole(line, bus.vbp_fingers * finger_p)
        phase1 = [dac, phase1[1],
                  noise.Part("bias", 1, float(diode["sid"]), float(diode["gm"]), float(diode["gmb"]), source_ohm,
                             gain=1 / bus.references, poles=(vbn_pole,))]
        phase2 = [part("dac", "psource", twin, 0.5, 2, 2 * source_ohm)]
    # a Z branch adds its PMOS source and its NMOS mirror at each storage bus, and the conveyor's drain sink
    if variant.z_current:
        fixed = conveyor_units - variant.z_current
        z_source = scaled(sizes["psource"], variant.z_current, N / 2)
        z_mirror = scaled(sizes["tail"], variant.z_current, N)
        sinks = [part("sink", "psource", z_source, variant.z_current, 2),
                 part("sink", "tail", z_mirror, variant.z_current, 4)]
        if fixed > 0:
            sinks.append(part("sink", "tail", scaled(sizes["tail"], fixed, N), fixed, 2))
    common = [pair, *sources, *sinks, *conveyors]
    return {"OTA1": common + phase1, "OTA2": common + phase2}


def split_tail_noise(gamma_tail, gm_tail, gamma_memory, gm_memory, gain):
    """Noise of the two tails of N I / 2 in a split-tail pair, per pair device and against that device's own
    gamma 4 k T gm / D: the tails' difference reaches the output at (D - 1) / D."""
    return gamma_tail * gm_tail * (gain - 1) ** 2 / (gamma_memory * gm_memory * gain)


def pair_split(gate_voltage, fingers, tail, difference, resistance):
    """Drain currents of a pair with an ideal tail and leg resistors whose sides have fingers[0] and fingers[1]
    fingers, with the gates difference apart; gate_voltage(fingers, current) is the device's VGS."""
    def excess(current):
        return (gate_voltage(fingers[0], current) + resistance * current
                - gate_voltage(fingers[1], tail - current) - resistance * (tail - current) - difference)

    low, high = tail * 0.02, tail * 0.98
    if excess(low) > 0 or excess(high) < 0:
        raise ValueError(f"a gate difference of {difference:.4g} V drives the pair out of its tail of {tail:.4g} A")
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    current = (low + high) / 2
    return current, tail - current


def missing_unit_shift(gate_voltage, units, per_unit, state, resistance):
    """Relative change of OTA3's output at a held state of OTA2 when one of OTA3's pair units is missing, the
    smaller of the two sides. OTA2 has 2 units per side of OTA3's, a tail of N I and leg resistors R; OTA3 a
    tail of N I / 2 and legs of 2 R, so that it delivers half of OTA2's current."""
    full, half = 2 * units * per_unit, units * per_unit
    tail = N * I
    difference = (gate_voltage(full, (tail + state * I) / 2) - gate_voltage(full, (tail - state * I) / 2)
                  + resistance * state * I)
    shifts = []
    for fingers in ((half - per_unit, half), (half, half - per_unit)):
        if min(fingers) < 1:
            return -1.0
        positive, negative = pair_split(gate_voltage, fingers, tail / 2, difference, 2 * resistance)
        shifts.append((positive - negative) / (state * I / 2) - 1)
    return min(shifts, key=abs)


def ota3_shift(corner, memory, units, degeneration, state=1.0):
    """The missing-unit shift of OTA3 with units pair units per side of memory's unit size, at a state in I,
    at one corner, read from the memory device's table."""
    per_unit = memory.fingers // (2 * units)
    if per_unit < 1 or per_unit * 2 * units != memory.fingers:
        raise ValueError(f"{memory.fingers} memory fingers do not make 2 x {units} units")
    model = corner.models["memory"]

    def gate_voltage(fingers, current):
        return float(model.gate_voltage(memory.length, fingers, current))

    return missing_unit_shift(gate_voltage, units, per_unit, state, resistance(degeneration, corner.corner))


# One missing OTA3 unit must move the output scale by at least this much, so that row output_scale sees it
MISSING_UNIT_SHIFT = 0.02


def ota3_units(corners, memory, degeneration, most=12):
    """The largest count of OTA3 pair units per side, at most most, whose missing-unit shift at a state of I
    stays at least MISSING_UNIT_SHIFT at every corner; None where no count does."""
    for units in range(most, 0, -1):
        if memory.fingers % (2 * units):
            continue
        if all(abs(ota3_shift(corner, memory, units, degeneration)) >= MISSING_UNIT_SHIFT for corner in corners):
            return units
    return None


# Threshold mismatch of the kit's native device: sw_mm_vth0 of nfet_01v8_nat (6 mV um) scaled inside the
# nfet_03v3_nvt subcircuit by 1.37 (0.026 x 10 / w + 0.974), over sqrt(l w); and of nfet_g5v0d10v5 (8.2 mV um)
NATIVE_MISMATCH = 6.0e-3
NFET_MISMATCH = 8.2e-3


def threshold_sigma(device, w_um, l_um, stack=1, fingers=1):
    """sigma of V_T of one unit in V. The fingers of a stack are taken to weigh alike, so the stack averages
    its fingers' errors; the drain-end fingers weigh more in fact, which makes this a lower bound."""
    if device == "nvt":
        per_finger = 1.37 * NATIVE_MISMATCH * (0.026 * 10 / w_um + 0.974) / math.sqrt(l_um * w_um)
    elif device == "nfet":
        per_finger = NFET_MISMATCH / math.sqrt(l_um * w_um)
    else:
        raise ValueError(f"no mismatch model for device {device!r}")
    return per_finger / math.sqrt(stack * fingers)


def scale_mismatch(sigma_unit, units, slope, output):
    """sigma of OTA3's output against half of OTA2's, relative to output: OTA3 reads OTA2's storage with its
    own pair offset against OTA2's, each pair offset sqrt(2) sigma over the root of its units a side."""
    offset3 = math.sqrt(2) * sigma_unit / math.sqrt(units)
    offset2 = math.sqrt(2) * sigma_unit / math.sqrt(2 * units)
    return slope * math.hypot(offset3, offset2) / output


def verdicts(figures):
    """Pass or fail of every constraint at one corner, with its margin in the constraint's own unit."""
    worst_half = max(figures["settling_pct"], key=figures["settling_pct"].get)
    tightest = min(figures["stacks"], key=lambda name: figures["stacks"][name]["margin"])
    target = SNR_LIMIT_DB + SNR_MARGIN_DB
    supply_limit = SUPPLY_LIMIT_UA * (1 - SUPPLY_MARGIN)
    return {
        "noise": {"margin": figures["snr_db"] - target, "unit": "dB", "pass": figures["snr_db"] >= target},
        "settling": {"margin": SETTLING_LIMIT_PCT - figures["settling_pct"][worst_half], "unit": "%",
                     "pass": figures["settling_pct"][worst_half] <= SETTLING_LIMIT_PCT, "half": worst_half},
        "headroom": {"margin": figures["stacks"][tightest]["margin"], "unit": "V",
                     "pass": figures["stacks"][tightest]["margin"] >= 0, "stack": tightest},
        "supply": {"margin": supply_limit - figures["idd_ua"], "unit": "uA",
                   "pass": figures["idd_ua"] <= supply_limit},
        "conveyor": {"margin": figures["conveyor_margin"], "unit": "of the side current",
                     "pass": figures["conveyor_margin"] >= 0},
        "z_branch": {"margin": min(figures.get("z_margin", math.inf), 1.0), "unit": "of the step's share",
                     "pass": figures.get("z_margin", math.inf) >= 0},
        "class_a": {"margin": figures["state_margin"], "unit": "of N I", "pass": figures["state_margin"] >= 0},
    }


def settling_db(error_pct):
    """Settling margin as the storage factor, in dB, that would bring the error to the limit."""
    error = min(max(error_pct, 1e-300), 99.999)
    return 10 * math.log10(math.log(100 / error) / math.log(100 / SETTLING_LIMIT_PCT))


def relative_margin(name, check, figures):
    """A margin as a fraction of what it is measured against: storage for noise and settling, the supply
    voltage for headroom, the current limit for supply, the side current for the conveyor and N I for class A."""
    if name == "noise":
        return 10 ** (check["margin"] / 10) - 1
    if name == "settling":
        return 10 ** (settling_db(SETTLING_LIMIT_PCT - check["margin"]) / 10) - 1
    if name == "headroom":
        return check["margin"] / figures["vdd"]
    if name == "supply":
        return check["margin"] / SUPPLY_LIMIT_UA
    return check["margin"]


def binding(checks_by_corner, figures_by_corner):
    """The constraint and corner with the smallest relative margin; the first of equals in the order given."""
    pairs = {(corner, name): relative_margin(name, check, figures_by_corner[corner])
             for corner, checks in checks_by_corner.items() for name, check in checks.items()}
    corner, name = min(pairs, key=pairs.get)
    return name, corner
