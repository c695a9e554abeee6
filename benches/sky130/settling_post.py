#!/usr/bin/env python3
# Settling bench figures from the six raw files of settling.spice

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from bigcopier.spice import SimulationError, read_raw  # noqa: E402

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
DEVICE = "msky130_fd_pr__nfet_g5v0d10v5"


class BenchError(RuntimeError):
    pass


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, values, at, path):
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"{path}: no data at {at:.4g} s (record {time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, values))


def vector(vectors, name, path):
    if name not in vectors:
        raise BenchError(f"{path}: no vector {name}")
    values = vectors[name]
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: {name} holds values that are not finite")
    return values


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
            "vectors": vectors, "time": time}


def pair_sum(vectors, copier, side, quantity):
    """A copier side's quantity summed over every saved finger of its pair."""
    prefix = f"@m.xdut.xpair{copier}_{side}"
    names = [name for name in vectors if name.startswith(prefix) and name.endswith(f".{DEVICE}[{quantity}]")]
    if not names:
        raise BenchError(f"no saved {quantity} of copier {copier} side {side}")
    return sum(vector(vectors, name, quantity) for name in names)


def end_state_point(run):
    """Slope and C_s of each copier just before its track phase of the step period ends."""
    vectors, time = run["vectors"], run["time"]
    points = {}
    for copier, end in zip((1, 2), run["ends"]):
        at = end - OP_LEAD
        gm = [sample(time, pair_sum(vectors, copier, side, "gm"), at, "gm") for side in ("p", "n")]
        gates = [sample(time, pair_sum(vectors, copier, side, "cgg"), at, "cgg") for side in ("p", "n")]
        if copier == 2:
            gates = [value + sample(time, pair_sum(vectors, 3, side, "cgg"), at, "cgg")
                     for value, side in zip(gates, ("p", "n"))]
        mim = float(vector(vectors, f"@c.xdut.xcs{copier}_p.c1[capacitance]", "mim")[0])
        slope = 2 * gm[0] * gm[1] / (gm[0] + gm[1])
        points[copier] = {"slope": slope, "storage": mim + sum(gates) / 2}
    return points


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
    for copier, point in end_state_point(states[("pos", "ref")]).items():
        predicted = 100 * math.exp(-WINDOW * point["slope"] / point["storage"])
        lines += [f"slope{copier}_us = {point['slope'] * 1e6:.5f}", f"storage{copier}_pf = {point['storage'] * 1e12:.5f}",
                  f"single_pole_error{copier}_pct = {predicted:.5f}"]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = figures(folder)
    except (BenchError, SimulationError) as error:
        print(f"settling_post: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
