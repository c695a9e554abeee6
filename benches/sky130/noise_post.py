#!/usr/bin/env python3
# Noise bench figures: sampled thermal noise of INT1 and DAC1 and the SNR of a 0.85 I sine

import fnmatch
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from bigcopier.spice import SimulationError, read_raw  # noqa: E402

UNIT_CURRENT = 5e-6
AMPLITUDE = 0.85
OSR = 128
PIN_TOLERANCE = 10e-3
# the design file whose prediction the bench is held to; the project's runner names an attempt's own
DESIGN = os.environ.get("BIGCOPIER_DESIGN", "designs/int1_sky130.toml")

# Noise groups by block instance, and the first rule that matches wins. The element type is r for a resistor
# inside xdut, block for any element inside xdut, and bench for the bench's own elements. Every generator that
# no rule matches counts in rest.
GROUP_RULES = (
    ("resistor", "r", ("*",)),
    ("pair", "block", ("xpair1*", "xpair2*", "xpair3*")),
    ("sink", "block", ("xcmsink*", "xsink_trim*", "xsink*")),
    ("source", "block", ("xsrc_*", "xcsp_*")),
    ("dac", "block", ("xdac_*", "xtwin_*", "xbias_*", "xref*")),
    ("switch", "block", ("xsw*", "xgap*", "xphi*", "xin_*")),
    ("switch", "bench", ("rsw1p", "rsw1n", "rsw2p", "rsw2n")),
)
GROUPS = ("pair", "sink", "source", "dac", "switch", "resistor", "rest")
OPTIONAL_GROUPS = ("resistor", "rest")
SUM_TOLERANCE = 0.02
REST_REPORT = 0.05


class BenchError(RuntimeError):
    pass


def scalars(path, name, count):
    vectors = read_raw(path)
    if name not in vectors:
        raise BenchError(f"{path}: no vector {name}")
    values = vectors[name][:count]
    if len(values) < count or not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: {name} does not hold {count} finite values")
    return values


def thermal_spectrum(path):
    """Storage voltage power density less every generator's flicker part, which correlated double sampling
    removes, the count of noise vectors that read nan (the kit's fully-on NMOS devices) and the vectors."""
    vectors = read_raw(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"{path}: no vector {name}")
    frequency, total = vectors["frequency"], vectors["onoise_spectrum"]
    if len(frequency) < 20 or not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: {len(frequency)} frequencies, or frequencies that are not finite or do not rise")
    if not np.all(np.isfinite(total)) or np.any(total < 0):
        raise BenchError(f"{path}: the total spectrum holds values that are not finite and positive")
    flicker_names = [name for name in vectors if name.startswith("onoise") and name.endswith("1overf")]
    if not flicker_names:
        raise BenchError(f"{path}: no flicker contributions, so the deck did not ask .noise for each generator")
    flicker = np.zeros_like(total)
    for name in flicker_names:
        if not np.all(np.isfinite(vectors[name])):
            raise BenchError(f"{path}: {name} holds values that are not finite")
        flicker += vectors[name] ** 2
    unread = sum(1 for name, values in vectors.items() if name.startswith("onoise") and not np.all(np.isfinite(values)))
    thermal = total**2 - flicker
    if np.any(thermal < -1e-6 * total**2):
        raise BenchError(f"{path}: the flicker parts add up to more than the total")
    return frequency, np.clip(thermal, 0, None), unread, vectors


def generators(vectors):
    """Thermal generators that read finite values, each with the device total it belongs to. ngspice lists a
    device total (onoise.m.xdut.xsw1_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5, onoise_rsw1p) beside its generators
    (.id, .rd, _thermal), so a total with generators listed is left out to count each generator once."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    listed = set(names)
    owners = {}
    for name in names:
        for separator in ".", "_":
            head = name.rpartition(separator)[0]
            if head in listed:
                owners[name] = head
    totals = set(owners.values())
    return {name: owners.get(name, name) for name in names
            if name not in totals and not name.endswith("1overf") and np.all(np.isfinite(vectors[name]))}


def place(device):
    """Element type and block instance of a device's noise vector, or bench and the element for the bench's own
    (onoise.m.xdut.xpair1_p0.xm1... is m in xpair1_p0, onoise_rsw1p is the bench's rsw1p)."""
    path = device[len("onoise") + 1:].split(".")
    if len(path) > 2 and path[1] == "xdut":
        return path[0], path[2]

    # a resistor's generator whose total is not listed carries the resistor's name
    return "bench", ".".join(path).removesuffix("_thermal")


def group_of(element, instance):
    inside = element != "bench"
    for group, kind, patterns in GROUP_RULES:
        if (kind == element or (kind == "block" and inside)) and \
                any(fnmatch.fnmatchcase(instance, pattern) for pattern in patterns):
            return group
    return "rest"


def group_shares(path, frequency, thermal, vectors):
    """Each group's share of the generators' thermal variance, and the rest's largest instance with its share.
    The generators must add up to the total spectrum's thermal variance within SUM_TOLERANCE."""
    variances = dict.fromkeys(GROUPS, 0.0)
    counts = dict.fromkeys(GROUPS, 0)
    rest = {}
    for name, device in generators(vectors).items():
        element, instance = place(device)
        group = group_of(element, instance)
        variance = sampled_variance(frequency, vectors[name] ** 2)
        variances[group] += variance
        counts[group] += 1
        if group == "rest":
            rest[instance] = rest.get(instance, 0.0) + variance

    # compare the generators with the total
    generated = sum(variances.values())
    expected = sampled_variance(frequency, thermal)
    if not generated > 0 or abs(generated - expected) > SUM_TOLERANCE * expected:
        raise BenchError(f"{path}: the thermal generators add up to {generated:.4e} V^2 and the total spectrum's "
                         f"thermal variance is {expected:.4e} V^2, more than {100 * SUM_TOLERANCE:g} % apart")

    # name the groups that found nothing
    for group in GROUPS:
        if group not in OPTIONAL_GROUPS and counts[group] == 0:
            raise BenchError(f"{path}: no thermal generator of group {group}, so GROUP_RULES match no instance "
                             "of this netlist")

    shares = {group: variance / generated for group, variance in variances.items()}
    largest = max(sorted(rest.items()), key=lambda item: item[1], default=(None, 0.0))
    return shares, (largest[0], largest[1] / generated)


def sampled_variance(frequency, power):
    """Variance of the storage voltage over the analysed band, with the lowest point's density held below it."""
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))) + float(power[0] * frequency[0])


def phase_figures(folder, phase, tracked):
    check = scalars(folder / f"noise_phase{phase}_op.raw", "check", 7)
    gates = check[0:2] if phase == 1 else check[2:4]
    offsets = np.abs(gates - tracked)
    if np.any(offsets > PIN_TOLERANCE):
        raise BenchError(f"phase {phase}: the tracking storage sits {1e3 * offsets.max():.2f} mV from its tracked value "
                         f"in the transient, more than {1e3 * PIN_TOLERANCE:g} mV")
    transfer = float(check[6])
    if transfer <= 0:
        raise BenchError(f"phase {phase}: no transfer from the summing nodes to the storage")
    path = folder / f"noise_phase{phase}.raw"
    frequency, power, unread, vectors = thermal_spectrum(path)
    variance = sampled_variance(frequency, power)
    shares, largest = group_shares(path, frequency, power, vectors)

    # the test source drives the differential input current 2 A per A, so the transconductance is 2 / transfer
    transconductance = 2 / transfer
    return {"gates": gates, "offset": float(offsets.max()), "transconductance": transconductance,
            "voltage": math.sqrt(variance), "current": transconductance * math.sqrt(variance), "unread": unread,
            "switch": check[4:6], "shares": shares, "largest": largest}


def snr_db(currents):
    noise = sum(value**2 for value in currents) / OSR
    signal = (AMPLITUDE * UNIT_CURRENT) ** 2 / 2
    return 10 * math.log10(signal / noise)


def predicted_snr(corner):
    """The sizing tool's SNR of the design file at the same corner."""
    command = [sys.executable, "-m", "bigcopier", "size", "--check", DESIGN, "--corner", corner]
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise BenchError("bigcopier size --check ran past 300 s") from None
    if result.returncode != 0:
        raise BenchError(f"bigcopier size --check failed: {result.stderr.strip()}")
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name == "snr_db":
            return float(value)
    raise BenchError("bigcopier size --check printed no snr_db")


def figures(folder, corner):
    folder = Path(folder)
    pins = scalars(folder / "noise_tracked.raw", "pins", 6)
    phases = {1: phase_figures(folder, 1, pins[2:4]), 2: phase_figures(folder, 2, pins[4:6])}
    lines = []
    for phase, values in phases.items():
        held = pins[0:2] if phase == 1 else pins[2:4]
        lines += [f"held{phase}_v = {held[0]:.5f}", f"tracked{phase}_v = {values['gates'][0]:.5f}",
                  f"pin_offset{phase}_mv = {1e3 * values['offset']:.4f}",
                  f"transconductance{phase}_us = {values['transconductance'] * 1e6:.5f}",
                  f"storage_noise{phase}_uv = {values['voltage'] * 1e6:.5f}",
                  f"sampled_noise{phase}_na = {values['current'] * 1e9:.5f}",
                  f"unread_devices{phase} = {values['unread']}",
                  f"switch_resistance{phase}_kohm = {values['switch'][0] / 1e3:.4f}",
                  *(f"{group}_noise{phase}_pct = {100 * share:.4f}" for group, share in values["shares"].items())]
        if values["shares"]["rest"] > REST_REPORT:
            instance, share = values["largest"]
            lines += [f"noise_post: rest in phase {phase} is led by {instance} at {100 * share:.1f} %",
                      f"rest_largest{phase}_pct = {100 * share:.4f}"]
    snr = snr_db([values["current"] for values in phases.values()])
    lines.append(f"snr_db = {snr:.4f}")
    if corner:
        predicted = predicted_snr(corner)
        lines += [f"predicted_snr_db = {predicted:.4f}", f"prediction_error_db = {abs(snr - predicted):.4f}"]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        if not corner:
            raise BenchError("SIGNOFF_CORNER is not set, so the prediction has no corner")
        lines = figures(folder, corner)
    except (BenchError, SimulationError) as error:
        print(f"noise_post: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
