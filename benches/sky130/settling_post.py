#!/usr/bin/env python3
# Settling bench figures from the six raw files of settling.spice

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from bigcopier import loopbench  # noqa: E402
from bigcopier.loopbench import BenchError, crossings, sample, vector  # noqa: E402
from bigcopier.spice import read_raw  # noqa: E402

UNIT_CURRENT = 5e-6
OUTPUT_SCALE = 0.5
START_STATE = 1.35
END_STATE = 3.2
STATE_TOLERANCE = 0.02
READ_DELAY = 100e-9
OP_LEAD = 5e-9
WINDOW = 234.140625e-9
POLARITIES = ("pos", "neg")
CASES = {0: "ref", 1: "phi1", 2: "phi2"}
PAIR_DEVICE = re.compile(r"^@m\.xdut\.xpair(\d)_([pn])(\d+)\.xm(\d+)(?:_(\d+))?\.m[\w]+\[(\w+)\]$")
SATURATED_DEVICE = re.compile(r"^@m\.xdut\.(x\w+)\.xm[\d_]+\.m[\w]+\[vdsat\]$")


def run_states(path):
    """State before and after the step period of one run, in units of I, with the clock edges found."""
    vectors = read_raw(path)
    time = vector(vectors, "time", path)
    if len(time) < 3:
        raise BenchError(f"{path}: {len(time)} time points")
    phi1 = vector(vectors, "v(phi1)", path)
    phi2 = vector(vectors, "v(phi2)", path)
    output = vector(vectors, "i(vop)", path) - vector(vectors, "i(von)", path)
    level = (phi1.max() + phi1.min()) / 2
    rises = crossings(time, phi1, level, True)
    if len(rises) != 3:
        raise BenchError(f"{path}: {len(rises)} rising edges of phi1, 3 expected (preload, step, read)")
    step, read = rises[1], rises[2]

    def state(at):
        return sample(time, output, at, path) / OUTPUT_SCALE / UNIT_CURRENT

    falls1 = [edge for edge in crossings(time, phi1, level, False) if step < edge < read]
    falls2 = [edge for edge in crossings(time, phi2, level, False) if step < edge < read]
    if len(falls1) != 1 or len(falls2) != 1:
        raise BenchError(f"{path}: the step period has {len(falls1)} falling edges of phi1 and {len(falls2)} of "
                         f"phi2, one of each expected")
    return {"before": state(step + READ_DELAY), "after": state(read + READ_DELAY), "ends": (falls1[0], falls2[0]),
            "vectors": vectors, "time": time, "step": step, "read": read}


def stack_gm(fingers):
    """Transconductance of devices in series with one gate, fingers ordered from the source up: the inner nodes
    are solved with each device's gm, gds and gmbs, the bulk and the outer nodes held."""
    count = len(fingers)
    if count == 1:
        return fingers[0]["gm"]

    # unknowns: inner node voltages v1 .. v(count-1) and the current, per volt on the gate
    matrix = np.zeros((count, count))
    rhs = np.zeros(count)
    for index, finger in enumerate(fingers):
        source, drain = index, index + 1
        # i = gm (1 - v_s) - gmbs v_s + gds (v_d - v_s)
        row = matrix[index]
        row[count - 1] = 1.0
        if 0 < source < count:
            row[source - 1] += finger["gm"] + finger["gmbs"] + finger["gds"]
        if 0 < drain < count:
            row[drain - 1] -= finger["gds"]
        rhs[index] = finger["gm"]
    return float(np.linalg.solve(matrix, rhs)[-1])


def pair_point(vectors, copier, side, at, time):
    """Transconductance and gate capacitance of one copier side at a time, summed over the side's units and
    their fingers, each unit's series devices solved as one stack."""
    units = {}
    for name in vectors:
        match = PAIR_DEVICE.match(name)
        if not match or int(match.group(1)) != copier or match.group(2) != side:
            continue
        unit, finger, position, quantity = match.group(3), match.group(4), match.group(5) or "1", match.group(6)
        entry = units.setdefault((unit, finger), {}).setdefault(int(position), {})
        entry[quantity] = sample(time, vector(vectors, name, quantity), at, name)
    if not units:
        raise BenchError(f"no saved operating point of copier {copier} side {side}")
    gm = capacitance = 0.0
    for key, positions in units.items():
        fingers = [positions[index] for index in sorted(positions)]
        if sorted(positions) != list(range(1, len(positions) + 1)):
            raise BenchError(f"copier {copier} side {side} unit {key}: series devices {sorted(positions)}")
        needed = ("gm", "gds", "gmbs", "cgg") if copier != 3 else ("cgg",)
        for finger in fingers:
            missing = [quantity for quantity in needed if quantity not in finger]
            if missing:
                raise BenchError(f"copier {copier} side {side} unit {key}: no {', '.join(missing)} saved")
        if copier != 3:
            gm += stack_gm(fingers)
        capacitance += sum(finger["cgg"] for finger in fingers)
    if copier != 3 and gm <= 0:
        raise BenchError(f"copier {copier} side {side}: the saved transconductance is not positive")
    return gm, capacitance


def least_saturation(run, at):
    """|vds| - |vdsat| of every saved device of the storage node and OTA output stacks."""
    vectors, time = run["vectors"], run["time"]
    margins = {}
    for name in vectors:
        match = SATURATED_DEVICE.match(name)
        if match:
            drain = name.replace("[vdsat]", "[vds]")
            voltage = sample(time, vector(vectors, drain, "vds"), at, drain)
            saturation = sample(time, vector(vectors, name, "vdsat"), at, name)

            # ngspice saves zeros for a device that the netlist does not hold
            if voltage == 0 and saturation == 0:
                raise BenchError(f"{name} and its vds read 0 V, so the device is not in the netlist")
            margins[match.group(1)] = abs(voltage) - abs(saturation)
    if not margins:
        raise BenchError("no saved vds and vdsat of the stacks' devices")
    return margins


def supply_current(run):
    """Mean supply current over the step period, reference branch included."""
    vectors, time = run["vectors"], run["time"]
    current = -vector(vectors, "i(vdd)", "supply")
    start, end = run["step"], run["read"]
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise BenchError("too few points in the step period to average the supply current")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def end_state_point(run):
    """Slope and C_s of each copier just before its track phase of the step period ends."""
    vectors, time = run["vectors"], run["time"]
    result = {}
    for copier, end in zip((1, 2), run["ends"]):
        at = end - OP_LEAD
        points = [pair_point(vectors, copier, side, at, time) for side in ("p", "n")]
        gm = [point[0] for point in points]
        gates = [point[1] for point in points]
        if copier == 2:
            gates = [value + pair_point(vectors, 3, side, at, time)[1] for value, side in zip(gates, ("p", "n"))]
        mim = float(vector(vectors, f"@c.xdut.xcs{copier}_p.c1[capacitance]", "mim")[0])
        slope = 2 * gm[0] * gm[1] / (gm[0] + gm[1])
        result[copier] = {"slope": slope, "storage": mim + sum(gates) / 2}
    return result


def errors(states):
    """Signed increment error of each fast case against its polarity's reference, in percent."""
    result = {}
    for polarity in POLARITIES:
        reference = states[(polarity, "ref")]
        increment = reference["after"] - reference["before"]
        if abs(increment) < 1e-9:
            raise BenchError(f"{polarity}: the reference run's state did not move")
        for case in ("phi1", "phi2"):
            run = states[(polarity, case)]
            result[(polarity, case)] = 100 * ((run["after"] - run["before"]) - increment) / increment
    return result


def worst(result):
    """The case with the largest error magnitude; the first of equals in the order given."""
    return max(result, key=lambda key: abs(result[key]))


def check_reference(states):
    """The reference runs start at 1.35 I and end at 3.2 I of their own sign, each within 2 %."""
    for polarity in POLARITIES:
        sign = 1 if polarity == "pos" else -1
        for name, target in (("before", START_STATE), ("after", END_STATE)):
            reached = sign * states[(polarity, "ref")][name]
            if abs(reached - target) > STATE_TOLERANCE * target:
                raise BenchError(f"{polarity}: the reference run's state {name} the step is {sign * reached:.4f} I, "
                                 f"not within {100 * STATE_TOLERANCE:g} % of {sign * target} I")


def figures(folder):
    folder = Path(folder)
    states = {}
    for polarity in POLARITIES:
        for index, case in CASES.items():
            path = folder / f"settling_{polarity}_{index}.raw"
            states[(polarity, case)] = run_states(path)
    lines = []
    for polarity in POLARITIES:
        reference = states[(polarity, "ref")]
        lines += [f"state_start_{polarity} = {reference['before']:.5f}",
                  f"state_reference_{polarity} = {reference['after']:.5f}"]
    check_reference(states)
    result = errors(states)
    for (polarity, case), value in result.items():
        lines.append(f"error_pct_{polarity}_{case} = {value:.5f}")
    key = worst(result)
    lines += [f"worst_polarity = {1 if key[0] == 'pos' else -1}", f"worst_phase = {key[1][-1]}",
              f"error_pct = {abs(result[key]):.5f}"]
    reference = states[("pos", "ref")]
    margins = least_saturation(reference, reference["ends"][1] - OP_LEAD)
    lines += [f"saturation_v_{device} = {value:.4f}" for device, value in margins.items()]
    lines += [f"least_saturation_v = {min(margins.values()):.4f}", f"supply_ua = {1e6 * supply_current(reference):.3f}"]
    for copier, point in end_state_point(reference).items():
        predicted = 100 * math.exp(-WINDOW * point["slope"] / point["storage"])
        lines += [f"slope{copier}_us = {point['slope'] * 1e6:.5f}", f"storage{copier}_pf = {point['storage'] * 1e12:.5f}",
                  f"single_pole_error{copier}_pct = {predicted:.5f}"]

    # refuse the figure when the loop's growth check fails, as for a reference out of range
    growth, error = loopbench.growth_figures(folder)
    if error > loopbench.GROWTH_LIMIT_PCT:
        raise BenchError(f"the growth check reads {error:.4f} %, more than {loopbench.GROWTH_LIMIT_PCT:g} % "
                         f"(design review S1 and R17)")
    return lines + growth


def main():
    return loopbench.post_main("settling_post", figures)


if __name__ == "__main__":
    sys.exit(main())
