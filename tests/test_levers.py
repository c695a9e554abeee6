# Levers of the closure attempts in the sizing model against hand calculations

import math

import numpy as np
import pytest

from bigcopier.design import load_design
from bigcopier.sizing import int1, noise
from bigcopier.sizing.report import design_from_file
from helpers import CASES, DESIGN, TABLES, built_table

# design review T1's point: gm of 100 uS at 10 uA, gm R = 4 with leg resistors, gamma 2/3 for every device
T1_GM = 100e-6
T1_GAIN = 5.0


# the model's enhancement-pair tests run on the folded pair's last frozen design
FOLDED = CASES / "folded_pair.toml"


@pytest.fixture(scope="module")
def frozen():
    for corner in ("tt", "ss_hot", "ff_cold"):
        built_table("sky130", "nfet_g5v0d10v5", corner)
        built_table("sky130", "pfet_g5v0d10v5", corner)
    return design_from_file(load_design(FOLDED))


@pytest.fixture(scope="module")
def corners():
    return {name: int1.Corner(name, "sky130", TABLES) for name in ("tt", "ss_hot", "ff_cold")}


def split_tail_transfer(gm, split_resistance):
    """(i_d1 - i_d2) per ampere of noise pulled out of the first tail node, from the nodal equations of a pair
    whose sources are joined by the resistor and whose tails are ideal, gates held."""
    conductance = 1 / split_resistance
    # rows: currents leaving s1 and s2; unknowns v1, v2
    matrix = np.array([[gm + conductance, -conductance], [-conductance, gm + conductance]])
    v1, v2 = np.linalg.solve(matrix, np.array([-1.0, 0.0]))
    return -gm * v1 + gm * v2


def test_split_tail_noise_at_t1(frozen):
    print("checking the split tails' noise at design review T1's point against a hand calculation")
    gamma = 2 / 3
    loop_gain = T1_GAIN - 1
    leg = loop_gain / T1_GM

    # the nodal solve gives the tails' transfer (D - 1) / D with the split resistor at twice the leg resistor
    transfer = split_tail_transfer(T1_GM, 2 * leg)
    print(f"  tail to output: nodal {transfer:.4f}, (D - 1) / D {(T1_GAIN - 1) / T1_GAIN:.4f}")
    assert abs(transfer) == pytest.approx((T1_GAIN - 1) / T1_GAIN, rel=1e-9)

    # per pair device against its undegenerated noise 4 k T gamma gm: its own channel and leg over D squared,
    # and the two tails of gm at (D - 1) / D shared by the two devices
    own = (gamma + T1_GM * leg) / T1_GAIN**2 / gamma
    tails = gamma * T1_GM * transfer**2 / (gamma * T1_GM)
    legs_hand, split_hand = own, own + tails
    kt = 4.14e-21
    sid = 4 * kt * gamma * T1_GM
    legs_tool = noise.degenerated(sid, T1_GM, 0.0, leg, kt) / sid
    split_tool = legs_tool + int1.split_tail_noise(gamma, T1_GM, gamma, T1_GM, T1_GAIN) / T1_GAIN
    print(f"  legs: hand {legs_hand:.4f}, tool {legs_tool:.4f}; split tails: hand {split_hand:.4f}, "
          f"tool {split_tool:.4f}")
    assert legs_tool == pytest.approx(legs_hand, rel=1e-9)
    assert split_tool == pytest.approx(split_hand, rel=1e-9)
    assert legs_hand == pytest.approx(0.28, abs=0.005)
    assert split_hand == pytest.approx(0.92, abs=0.005)


def test_split_tail_drop_in_the_stack(frozen, corners):
    print("checking the resistor drops of split and single tails at the stacked state in the storage node stack")
    nominal = 40e3
    plain = int1.evaluate(frozen, corners["tt"])
    split = int1.evaluate(int1.Design(frozen.sizes, frozen.c_mim, frozen.c_mim_ota2, frozen.state, frozen.step,
                                      frozen.gap, nominal, int1.Variant(tails="split")), corners["tt"])
    single = int1.evaluate(int1.Design(frozen.sizes, frozen.c_mim, frozen.c_mim_ota2, frozen.state, frozen.step,
                                       frozen.gap, nominal), corners["tt"])
    terms = dict(split["stacks"]["storage node"]["terms"])
    legs = dict(single["stacks"]["storage node"]["terms"])

    # poly at 27 C: 40 kohm (1 + 0.514e-3 (-3) + 0.122e-5 * 9). The split resistor of 80 kohm carries state I / 2,
    # the on side's leg (N + state) I / 2.
    resistance = nominal * (1 - 3 * 0.514e-3 + 9 * 0.122e-5)
    split_hand = frozen.state * 5e-6 * resistance
    legs_hand = (4 + frozen.state) / 2 * 5e-6 * resistance
    print(f"  split: resistor term {terms['resistor']:.4f} V, hand {split_hand:.4f} V; single: "
          f"{legs['resistor']:.4f} V, hand {legs_hand:.4f} V")
    assert terms["resistor"] == pytest.approx(split_hand, rel=1e-6)
    assert legs["resistor"] == pytest.approx(legs_hand, rel=1e-6)
    assert split["stacks"]["storage node"]["total"] > plain["stacks"]["storage node"]["total"]
    assert dict(plain["stacks"]["storage node"]["terms"])["resistor"] == 0

    # the split tails only add noise
    assert split["noise"]["OTA1"]["pair"] > single["noise"]["OTA1"]["pair"]


@pytest.mark.parametrize("tails", ["single", "split"])
def test_resistor_drop_grows_with_the_state(tails):
    print(f"checking that the {tails} tails' drop grows with the state and vanishes without a resistor")
    low, high = int1.resistor_drop(3.4, 1e4, tails), int1.resistor_drop(3.6, 1e4, tails)
    assert high > low > 0
    assert int1.resistor_drop(3.5, 0.0, tails) == 0



@pytest.mark.parametrize("corner", ["ff_cold", "ss_hot"])
def test_z_branch_supply_and_slew(frozen, corners, corner):
    print(f"checking the Z branch's supply, slew and stack at {corner} against a hand calculation")
    base = int1.evaluate(frozen, corners[corner])
    extra = int1.evaluate(int1.Design(frozen.sizes, frozen.c_mim, frozen.c_mim_ota2, frozen.state, frozen.step,
                                      frozen.gap, 0.0, int1.Variant(z_current=1.0)), corners[corner])
    taken = int1.evaluate(int1.Design(frozen.sizes, frozen.c_mim, frozen.c_mim_ota2, frozen.state, frozen.step,
                                      frozen.gap, 0.0, int1.Variant(z_current=0.575, z_source="conveyor")),
                          corners[corner])

    # supply: two Z branches of I with the branches' own supply drift
    drift = base["idd_ua"] / (15 + 1 + 5 / 8) / 5 - 1
    print(f"  IDD {base['idd_ua']:.3f} uA, with Z branches of I {extra['idd_ua']:.3f} uA, "
          f"hand {base['idd_ua'] + 10 * (1 + drift):.3f} uA; taken from the conveyor {taken['idd_ua']:.3f} uA")
    assert extra["idd_ua"] == pytest.approx(base["idd_ua"] + 10 * (1 + drift), abs=0.05)
    assert taken["idd_ua"] == pytest.approx(base["idd_ua"], rel=1e-9)

    # slew: the Z branch mirrors one side's share of the step and DAC1's I / 2 of common mode, 1.425 I at a
    # step of 1.85 I; the conveyor keeps what is left against the same
    side = frozen.step / 2 + 0.5
    print(f"  Z margins: I {extra['z_margin']:+.4f}, 0.575 I {taken['z_margin']:+.4f}; conveyor margin with "
          f"0.575 I taken {taken['conveyor_margin']:+.4f}")
    assert extra["z_margin"] == pytest.approx(1.0 / side - 1, rel=1e-9)
    assert taken["z_margin"] == pytest.approx(0.575 / side - 1, rel=1e-9)
    assert taken["conveyor_margin"] == pytest.approx((2 - 0.575) / side - 1, rel=1e-9)
    assert not int1.verdicts(taken)["z_branch"]["pass"]
    assert not int1.verdicts(extra)["z_branch"]["pass"]
    wide = int1.evaluate(int1.Design(frozen.sizes, frozen.c_mim, frozen.c_mim_ota2, frozen.state, frozen.step,
                                     frozen.gap, 0.0, int1.Variant(z_current=1.5)), corners[corner])
    assert int1.verdicts(wide)["z_branch"]["pass"]

    # the conveyor leaves the storage node stack; the Z branch's cascode and source take the PMOS ones' place,
    # and the off gate of the enhancement pair stays far above the Z mirror's saturation
    conveyor = dict(base["stacks"]["storage node"]["terms"])["conveyor"]
    assert dict(extra["stacks"]["storage node"]["terms"])["tail lift for the bus sinks"] == 0
    assert extra["stacks"]["storage node"]["total"] == pytest.approx(
        base["stacks"]["storage node"]["total"] - conveyor, abs=1e-9)

    # noise: the Z sources and their mirrors' diodes and outputs at each storage bus, both sides, in place of the
    # bus sinks; the conveyor's I leaves no current for a drain sink
    model = corners[corner]
    sizes = frozen.sizes
    z_source = int1.Size(sizes["psource"].length, round(sizes["psource"].fingers / 2))
    z_mirror = int1.Size(sizes["tail"].length, round(sizes["tail"].fingers / 4))
    band = extra["gm_pair"] / (4 * extra["storage"]["OTA1"])
    hand = (2 * float(model.point("psource", z_source, 1.0)["sid"])
            + 4 * float(model.point("tail", z_mirror, 1.0)["sid"])) * band
    tool = extra["noise"]["OTA1"]["sink"]
    print(f"  sampled sink noise without the Z branch {base['noise']['OTA1']['sink']:.4g} A^2, with it {tool:.4g} A^2, "
          f"hand {hand:.4g} A^2")
    assert tool == pytest.approx(hand, rel=0.002)


def square_law(beta):
    """VGS less VT of fingers of a square-law device: I = beta fingers (VGS - VT)^2 / 2."""
    def gate_voltage(fingers, current):
        return math.sqrt(2 * current / (beta * fingers))
    return gate_voltage


def source_solve(beta, fingers, tail, difference, resistance):
    """The same pair solved on its common tail voltage instead of its current split: each leg's current from
    its own gate overdrive less the leg's drop, by bisection on the tail voltage."""
    def leg(gate, count):
        # I = beta n (gate - R I)^2 / 2 solved for I with gate - R I >= 0
        if gate <= 0:
            return 0.0
        a = beta * count * resistance**2 / 2
        b = -(beta * count * resistance * gate + 1)
        c = beta * count * gate**2 / 2
        return c if a == 0 else (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)

    low, high = -5.0, 5.0
    for _ in range(200):
        tail_voltage = (low + high) / 2
        total = leg(difference / 2 - tail_voltage, fingers[0]) + leg(-difference / 2 - tail_voltage, fingers[1])
        low, high = (tail_voltage, high) if total > tail else (low, tail_voltage)
    return leg(difference / 2 - low, fingers[0]), leg(-difference / 2 - low, fingers[1])


@pytest.mark.parametrize("gain", [1.0, 3.0])
def test_missing_unit_shift_by_hand(gain):
    print(f"checking the missing-unit shift of a square-law OTA3 of 12 units at D = {gain:g} against a solve "
          f"on the tail voltage")
    beta, units, state = 20e-6, 12, 1.0
    gate_voltage = square_law(beta)

    # OTA3's leg resistor 2 R sets gm 2 R = D - 1 for a balanced unit pair at N I / 4 per side
    gm3 = math.sqrt(2 * beta * units * int1.N * int1.I / 4)
    resistance = (gain - 1) / gm3 / 2
    tool = int1.missing_unit_shift(gate_voltage, units, 1, state, resistance)

    # OTA2's gate difference for the state, then OTA3 with 11 and 12 units on the two sides in either order
    full, tail = 2 * units, int1.N * int1.I
    difference = (gate_voltage(full, (tail + state * int1.I) / 2) - gate_voltage(full, (tail - state * int1.I) / 2)
                  + resistance * state * int1.I)
    hand = []
    for fingers in ((units - 1, units), (units, units - 1)):
        positive, negative = source_solve(beta, fingers, tail / 2, difference, 2 * resistance)
        hand.append((positive - negative) / (state * int1.I / 2) - 1)
    expected = min(hand, key=abs)
    print(f"  shifts written out {100 * hand[0]:+.3f} % and {100 * hand[1]:+.3f} %, tool {100 * tool:+.3f} %")
    assert tool == pytest.approx(expected, rel=1e-4, abs=1e-6)

    # with every unit in place the pair delivers exactly half of OTA2's state
    positive, negative = int1.pair_split(gate_voltage, (units, units), tail / 2, difference, 2 * resistance)
    assert (positive - negative) / (state * int1.I / 2) == pytest.approx(1.0, rel=1e-6)


def test_missing_unit_shift_from_the_tables(corners):
    print("checking OTA3's missing-unit shift read from the tables and the count chosen for it at tt, ss_hot and "
          "ff_cold")
    memory = int1.Size(2e-6, 24)
    shifts = {count: min(abs(int1.ota3_shift(corner, memory, count, 0.0)) for corner in corners.values())
              for count in (1, 2, 3, 4, 6, 12)}
    units = int1.ota3_units(corners.values(), memory, 0.0)
    print(f"  chosen k = {units}; least shifts {', '.join(f'{k}: {100 * v:.2f} %' for k, v in shifts.items())}")
    assert units is not None and shifts[units] >= 0.02
    assert all(shifts[count] < 0.02 for count in shifts if count > units)

    # a missing unit never helps: fewer units of the same finger size leave a larger shift
    assert shifts[2] > shifts[4] > shifts[12]


def test_stacked_unit_mismatch_by_hand():
    print("checking the native stack's V_T mismatch and OTA3's scale sigma against the kit's expressions")
    # nfet_03v3_nvt: 1.37 x 6 mV um x (0.26 / 2 + 0.974) / sqrt(0.9 x 2) a finger, six fingers in series
    finger = 1.37 * 6e-3 * (0.26 / 2 + 0.974) / math.sqrt(1.8)
    assert finger == pytest.approx(6.764e-3, rel=1e-3)
    sigma = int1.threshold_sigma("nvt", 2.0, 0.9, stack=6)
    print(f"  a finger {finger * 1e3:.3f} mV, a stack of six {sigma * 1e3:.3f} mV")
    assert sigma == pytest.approx(finger / math.sqrt(6), rel=1e-9)
    assert int1.threshold_sigma("nfet", 2.0, 2.0) == pytest.approx(8.2e-3 / 2, rel=1e-9)

    # one unit a side in OTA3 and two in OTA2: offsets of sqrt(2) sigma and sigma, through a slope of 25 uS
    # into an output of 2.5 uA
    hand = 25e-6 * math.sqrt(2 * sigma**2 + sigma**2) / 2.5e-6
    tool = int1.scale_mismatch(sigma, 1, 25e-6, 2.5e-6)
    print(f"  scale sigma: tool {100 * tool:.3f} %, hand {100 * hand:.3f} %")
    assert tool == pytest.approx(hand, rel=1e-9)
    assert int1.scale_mismatch(sigma, 4, 25e-6, 2.5e-6) == pytest.approx(hand / 2, rel=1e-9)
    with pytest.raises(ValueError, match="no mismatch model"):
        int1.threshold_sigma("nokit", 2.0, 0.9)
