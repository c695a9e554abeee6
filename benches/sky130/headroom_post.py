#!/usr/bin/env python3
# Headroom bench figures

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from bigcopier.benches import stage_group  # noqa: E402
from bigcopier.loopbench import BenchError, post_main  # noqa: E402
from bigcopier.spice import SimulationError, read_raw  # noqa: E402

UNIT_CURRENT = 5e-6
STATE = 3.5
STATE_TOLERANCE = 0.005
LIMIT_MV = 50.0
RUNS = {"pos": 1, "neg": -1}
GROUPS = ("tail", "pair_on", "pair_off", "nmos_cascode", "pmos_cascode", "pmos_source", "conveyor", "bus_sinks",
          "dac1", "bias", "common_mode", "ota3")
SOLVE = ("converged", "count", "devices", "pin", "input")
DEVICE = re.compile(r"^@m\.xdut\.(x\w+)\.(xm[\w]+)\.m\w+\[(vds|vdsat)\]$")
PAIR_CURRENT = re.compile(r"^i\(@m\.xdut\.xpair([12])_([pn])\d+\.xm[\w]+\.m\w+\[id\]\)$")


def scalar(vectors, name, path):
    if name not in vectors or len(vectors[name]) != 1 or not np.isfinite(vectors[name][0]):
        raise BenchError(f"{path}: no single finite value of {name}")
    return float(vectors[name][0])


def read_run(path):
    """Vectors of one run's operating point, each a single value."""
    try:
        return read_raw(path)
    except SimulationError as error:
        raise BenchError(str(error)) from None


def solved_states(vectors, path):
    """State of OTA1 and OTA2 in units of I, from the drain currents of the top device of every pair stack."""
    if scalar(vectors, "converged", path) != 1:
        raise BenchError(f"{path}: the deck's solve did not converge in {scalar(vectors, 'count', path):g} steps")
    sums = {}
    for name in vectors:
        match = PAIR_CURRENT.match(name)
        if match:
            key = (int(match.group(1)), match.group(2))
            sums[key] = sums.get(key, 0.0) + scalar(vectors, name, path)
    missing = [f"xpair{copier}_{side}" for copier in (1, 2) for side in "pn" if (copier, side) not in sums]
    if missing:
        raise BenchError(f"{path}: no drain current of {', '.join(missing)}")
    sign = scalar(vectors, "pairsign", path)
    if sign not in (1, -1):
        raise BenchError(f"{path}: pairsign = {sign:g}, neither 1 nor -1")
    return {copier: sign * (sums[(copier, "p")] - sums[(copier, "n")]) / UNIT_CURRENT for copier in (1, 2)}, sign


def check_states(states, sign, run):
    for copier, state in states.items():
        if abs(sign * state - STATE) > STATE_TOLERANCE * STATE:
            raise BenchError(f"{run}: OTA{copier} holds {state:.4f} I, not within {100 * STATE_TOLERANCE:g} % of "
                             f"{sign * STATE:g} I")


def margins(vectors, path):
    """|vds| - |vdsat| in V of every saved device, by instance and device."""
    found = {}
    for name in vectors:
        match = DEVICE.match(name)
        if match:
            found.setdefault((match.group(1), match.group(2)), {})[match.group(3)] = scalar(vectors, name, path)
    if not found:
        raise BenchError(f"{path}: no saved vds and vdsat")
    result = {}
    for (instance, device), values in found.items():
        if len(values) != 2:
            raise BenchError(f"{path}: {instance}.{device} has {', '.join(values)} saved but not both vds and vdsat")

        # ngspice saves zeros for a device that the netlist does not hold
        if values["vds"] == 0 and values["vdsat"] == 0:
            raise BenchError(f"{path}: {instance}.{device} reads 0 V for vds and vdsat, so it is not in the netlist")
        result[(instance, device)] = abs(values["vds"]) - abs(values["vdsat"])
    expected = scalar(vectors, "devices", path)
    if len(result) != expected:
        raise BenchError(f"{path}: {len(result)} devices saved, the deck wrote {expected:g}")
    return result


def group_of(instance, states, sign=1):
    """Stage group of an instance; a pair unit goes to the on side when its copier's state favours its side.
    sign is the pairs' pairsign: the n side of a PMOS pair carries more at a positive state."""
    group = stage_group(instance)
    if group is None:
        raise BenchError(f"instance {instance} is in no stage group")
    if group == "pair":
        copier, side = int(instance[5]), instance[7]
        on = (sign * states[copier] > 0) == (side == "p")
        group = "pair_on" if on else "pair_off"
    return group


def stage_of(instance):
    """A device position: the instance name without its unit index."""
    return instance.rstrip("0123456789").rstrip("_")


def least(values):
    """Key of the least value; the first of equals in the order given."""
    return min(values, key=lambda key: values[key])


def run_figures(margin, states, sign=1):
    """Least margin of every group and of every stage, each with its device."""
    groups, stages = {}, {}
    for (instance, device), value in margin.items():
        for table, key in ((groups, group_of(instance, states, sign)), (stages, stage_of(instance))):
            if key not in table or value < table[key][0]:
                table[key] = (value, f"{instance}.{device}")
    empty = [group for group in GROUPS if group not in groups]
    if empty:
        raise BenchError(f"no saved device in the stage groups {', '.join(empty)}")
    return groups, stages


def figures(folder):
    folder = Path(folder)
    lines, groups, stages = [], {}, {}
    for run, sign in RUNS.items():
        path = folder / f"headroom_{run}.raw"
        vectors = read_run(path)
        for name in SOLVE:
            scalar(vectors, name, path)
        states, pairsign = solved_states(vectors, path)
        check_states(states, sign, run)
        groups[run], stages[run] = run_figures(margins(vectors, path), states, pairsign)

        # one run's lines
        lines += [f"state{copier}_{run} = {state:.5f}" for copier, state in states.items()]
        lines += [f"input_ua_{run} = {1e6 * scalar(vectors, 'input', path):.4f}",
                  f"pin_mv_{run} = {1e3 * scalar(vectors, 'pin', path):.2f}",
                  f"steps_{run} = {scalar(vectors, 'count', path):g}"]
        lines += [f"{group}_mv_{run} = {1e3 * groups[run][group][0]:.2f}" for group in GROUPS]
        key = least({group: groups[run][group][0] for group in GROUPS})
        below = sorted(stage for stage, (value, _) in stages[run].items() if 1e3 * value < LIMIT_MV)
        lines += [f"least_margin_mv_{run} = {1e3 * groups[run][key][0]:.2f}",
                  f"least margin of run {run} at {groups[run][key][1]}", f"stages_below_50mv_{run} = {len(below)}"]

    # worse of the two runs
    for group in GROUPS:
        run = least({run: groups[run][group][0] for run in RUNS})
        lines.append(f"{group}_mv = {1e3 * groups[run][group][0]:.2f}")
    worst = {(run, group): groups[run][group][0] for run in RUNS for group in GROUPS}
    run, group = least(worst)
    lines += [f"least_margin_mv = {1e3 * worst[(run, group)]:.2f}",
              f"least margin at {groups[run][group][1]} in run {run}"]
    every = {}
    for run in RUNS:
        for stage, (value, _) in stages[run].items():
            every[stage] = min(value, every.get(stage, value))
    below = sorted((value, stage) for stage, value in every.items() if 1e3 * value < LIMIT_MV)
    lines += [f"below 50 mV: {stage} at {1e3 * value:.2f} mV" for value, stage in below]
    return lines + [f"stages_below_50mv = {len(below)}"]


def main():
    return post_main("headroom_post", figures)


if __name__ == "__main__":
    sys.exit(main())
