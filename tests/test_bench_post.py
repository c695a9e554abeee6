# Bench post scripts on synthetic raw files

import contextlib
import importlib.util
import io
import math
import re

import numpy as np
import pytest

from bigcopier.benches import FIGURE, figures_of
from bigcopier.spice import SimulationError
from helpers import ROOT

BENCHES = ROOT / "benches" / "sky130"
NFET = "msky130_fd_pr__nfet_g5v0d10v5"
PFET = "msky130_fd_pr__pfet_g5v0d10v5"
NVT = "msky130_fd_pr__nfet_03v3_nvt"

# settling.spice clock, in seconds and volts
PERIOD = 244.140625e-9
SLOW = 16 * PERIOD
GAP = 10e-9
EDGE = 1e-9
RESET = 1e-6
STOP = 17e-6
SUPPLY = 5.0
UNIT_CURRENT = 5e-6
COMMON_CURRENT = 20e-6
START = 1.35

# saved device values: gm per finger in S, cgg per finger and MIM in F
GM = {(1, "p"): (21e-6, 19e-6), (1, "n"): (17e-6, 18e-6), (2, "p"): (24e-6, 22e-6), (2, "n"): (20e-6, 23e-6)}
CGG = {(1, "p"): (30e-15, 32e-15), (1, "n"): (29e-15, 31e-15), (2, "p"): (33e-15, 35e-15),
       (2, "n"): (34e-15, 36e-15), (3, "p"): (12e-15,), (3, "n"): (14e-15,)}
MIM = {1: 2e-12, 2: 1.5e-12}
GDS = 0.2e-6
GMBS = 4e-6

# saturation margins |vds| - |vdsat| of the stacks' devices in V, and the mean supply current in A
SATURATION = {"xtail2_0": 0.31, "xconv_p0": 0.12, "xconv_n0": 0.08, "xsrc_ota2_p0": 0.21}
SUPPLY_CURRENT = 82e-6

# noise.spice figures: held2 p n, tracked1 p n, tracked2 p n in V; switch resistances in ohm
PINS = (1.21, 1.23, 1.31, 1.29, 1.22, 1.24)
SWITCH = (2.1e3, 2.3e3)
DENSITIES = (1.0e-14, 1.5e-14)
TRANSFERS = (1.0e5, 1.2e5)
CUTOFF = 1e8
FLICKER_CORNER = 1e7

# thermal generators of the synthetic .noise plot, named as ngspice 45 names them, with their group and share
GENERATORS = {
    f"onoise.m.xdut.xpair1_p0.xm1_1.{NVT}.id": ("pair", 0.21),
    f"onoise.m.xdut.xpair3_n0.xm1_2.{NVT}.id": ("pair", 0.10),
    f"onoise.m.xdut.xcmsink_p0.xm1.{NFET}.id": ("sink", 0.20),
    f"onoise.m.xdut.xsink_trim_n0.xm1.{NFET}.rd": ("sink", 0.05),
    f"onoise.m.xdut.xsrc_ota1_p0.xm1.{PFET}.id": ("source", 0.10),
    f"onoise.m.xdut.xcsp_conv_n0.xm1.{PFET}.id": ("source", 0.05),
    f"onoise.m.xdut.xdac_src0.xm1.{PFET}.id": ("dac", 0.06),
    f"onoise.m.xdut.xbias_vcm_n0.xm1_1.{NVT}.rs": ("dac", 0.04),
    f"onoise.m.xdut.xgap_p1.xm1.{PFET}.id": ("switch", 0.01),
    "onoise_rsw1p_thermal": ("switch", 0.04),
    "onoise_r.xdut.xleg1_p0.xr1.x0.rbody_thermal": ("resistor", 0.07),
    "onoise_r.xdut.xleg1_p0.xr1.x0.rhead_thermal": ("resistor", 0.03),
    f"onoise.m.xdut.xconv_p0.xm1.{PFET}.id": ("rest", 0.025),
    f"onoise.m.xdut.xtail1_0.xm1.{NFET}.id": ("rest", 0.015),
}
GROUPS = ("pair", "sink", "source", "dac", "switch", "resistor", "rest")
PAIR = f"onoise.m.xdut.xpair1_p0.xm1_1.{NVT}.id"
CONVEYOR = f"onoise.m.xdut.xconv_p0.xm1.{PFET}.id"
TAIL = f"onoise.m.xdut.xtail1_0.xm1.{NFET}.id"


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


settling = load_script("settling_post")
noise = load_script("noise_post")
FAILURES = (settling.BenchError, noise.BenchError, SimulationError)


def write_raw(path, vectors):
    """A binary ngspice raw file of one real plot; the first vector is the scale."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    kinds = {"time": "time", "frequency": "frequency"}
    lines = ["Title: synthetic bench", "Plotname: synthetic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    for index, name in enumerate(names):
        kind = kinds.get(name, "voltage" if name.startswith("v(") else "current" if name.startswith("i(") else "notype")
        lines.append(f"\t{index}\t{name}\t{kind}")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode("ascii") + data.tobytes())


def damage(path, kind):
    """Spoil one raw file: missing, empty, a garbled header or a truncated data block."""
    data = path.read_bytes()
    if kind == "missing":
        path.unlink()
        return
    spoiled = {"empty": b"",
               "garbled count": data.replace(b"No. Points: ", b"No. Points: x", 1),
               "garbled variable": data.replace(b"Variables:\n\t0\t", b"Variables:\n\tzero\t", 1),
               "truncated": data[:-8]}[kind]
    assert spoiled != data
    path.write_bytes(spoiled)


def run_main(module):
    """Exit code, standard output and standard error of a post script's main()."""
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = module.main()
    return code, output.getvalue(), errors.getvalue()


def parse(lines):
    return {name: value for name, _, value in (line.partition(" = ") for line in lines)}


def device_vectors(points):
    """Every pair quantity the settling post script reads, the stacks' vds and vdsat, and the two MIM
    capacitances, constant in time."""
    vectors = {}
    for quantity, table in (("gm", GM), ("cgg", CGG)):
        for (copier, side), fingers in table.items():
            for finger, value in enumerate(fingers):
                vectors[f"@m.xdut.xpair{copier}_{side}{finger}.xm1.{NFET}[{quantity}]"] = np.full(points, value)
                if quantity == "gm":
                    for name, other in (("gds", GDS), ("gmbs", GMBS)):
                        vectors[f"@m.xdut.xpair{copier}_{side}{finger}.xm1.{NFET}[{name}]"] = np.full(points, other)
    for device, margin in SATURATION.items():
        model = PFET if "conv" in device or "src" in device else NFET
        vectors[f"@m.xdut.{device}.xm1.{model}[vds]"] = np.full(points, -1.0 if model == PFET else 1.0)
        vectors[f"@m.xdut.{device}.xm1.{model}[vdsat]"] = np.full(points, 1.0 - margin)
    for copier, value in MIM.items():
        vectors[f"@c.xdut.xcs{copier}_p.c1[capacitance]"] = np.full(points, value)
    return vectors


def settling_run(index, start, end, read_edge=True):
    """Vectors of one settling.spice run whose state moves from start to end over the step period."""
    first = PERIOD if index == 1 else SLOW
    second = PERIOD if index == 2 else SLOW
    preload = RESET + GAP
    step = preload + 2 * SLOW
    read = step + first + second
    phi1 = [(0, 1), (RESET, 1), (RESET + EDGE, 0), (preload, 0), (preload + EDGE, 1), (preload + SLOW - GAP, 1),
            (preload + SLOW - GAP + EDGE, 0), (step, 0), (step + EDGE, 1), (step + first - GAP, 1),
            (step + first - GAP + EDGE, 0), (read, 0)]
    if read_edge:
        phi1.append((read + EDGE, 1))
    phi2 = [(0, 1), (RESET, 1), (RESET + EDGE, 0), (preload + SLOW, 0), (preload + SLOW + EDGE, 1),
            (preload + 2 * SLOW - GAP, 1), (preload + 2 * SLOW - GAP + EDGE, 0), (step + first, 0),
            (step + first + EDGE, 1), (step + first + second - GAP, 1), (step + first + second - GAP + EDGE, 0)]
    state = [(0, start), (step + 150e-9, start), (read, end)]
    time = np.union1d(np.linspace(0, STOP, 1701), [at for at, _ in phi1 + phi2 + state])

    def draw(points):
        return np.interp(time, *zip(*points))

    # split the output current evenly over the two sources
    half = 0.25 * UNIT_CURRENT * draw(state)
    vectors = {"time": time, "v(phi1)": SUPPLY * draw(phi1), "v(phi2)": SUPPLY * draw(phi2),
               "i(vop)": COMMON_CURRENT + half, "i(von)": COMMON_CURRENT - half,
               "i(vdd)": np.full(len(time), -SUPPLY_CURRENT)}
    vectors.update(device_vectors(len(time)))
    return vectors


def settling_states(errors=(0.1, -0.2, 0.3, -0.4), references=(3.2, 3.2)):
    """Start and end states of the six runs: each polarity's reference runs from 1.35 I to its end, and each
    fast case misses the reference increment by its error in percent (pos phi1, pos phi2, neg phi1, neg phi2)."""
    states = {}
    cases = iter(errors)
    for polarity, sign, end in zip(("pos", "neg"), (1, -1), references):
        states[(polarity, 0)] = (sign * START, sign * end)
        for index in (1, 2):
            states[(polarity, index)] = (sign * START, sign * (START + (end - START) * (1 + next(cases) / 100)))
    return states


def write_settling(folder, states):
    from test_loop_bench_post import write_growth

    for (polarity, index), (start, end) in states.items():
        write_raw(folder / f"settling_{polarity}_{index}.raw", settling_run(index, start, end))
    write_growth(folder)


def noise_spectrum(density, flicker_corner=0.0, shares=None, totals=False):
    """A .noise plot: a flat thermal density to CUTOFF and none above, split over the generators by their
    shares (GENERATORS unless given), plus a 1/f part split over two generators. With totals each device's
    total is listed beside its generators, as ngspice lists it."""
    frequency = np.concatenate([np.geomspace(100, CUTOFF, 121), np.geomspace(CUTOFF * (1 + 1e-6), 1e10, 41)])
    thermal = np.concatenate([np.full(121, density), np.zeros(41)])
    flicker = density * flicker_corner / frequency
    shares = shares or {name: share for name, (_, share) in GENERATORS.items()}
    generators = {name: np.sqrt(share * thermal) for name, share in shares.items()}
    generators[f"onoise.m.xdut.xpair1_p0.xm1_1.{NVT}.1overf"] = np.sqrt(0.36 * flicker)
    generators[f"onoise.m.xdut.xsw1_p0.xm1.{PFET}.1overf"] = np.sqrt(0.64 * flicker)
    generators["onoise_rsw1p_1overf"] = np.zeros(len(frequency))
    total = np.sqrt(sum(values**2 for values in generators.values()))
    vectors = {"frequency": frequency, "onoise_spectrum": total, "inoise_spectrum": total / 1e5}
    if totals:
        for name, values in generators.items():
            device = name.rpartition("_" if name.startswith("onoise_r") else ".")[0]
            vectors[device] = np.sqrt(vectors.get(device, 0.0) ** 2 + values**2)
    vectors.update(generators)
    return vectors


def phase_check(phase, transfer, offset=(0.0, 0.0)):
    """The check vector of a phase's operating point: the tracking copier's gates moved by offset."""
    held2, tracked1, tracked2 = np.array(PINS[0:2]), np.array(PINS[2:4]), np.array(PINS[4:6])
    gates1 = tracked1 + offset if phase == 1 else tracked1
    gates2 = held2 if phase == 1 else tracked2 + offset
    return np.array([*gates1, *gates2, *SWITCH, transfer])


def write_noise(folder, transfers=TRANSFERS, offsets=None, flicker_corner=0.0, totals=False):
    write_raw(folder / "noise_tracked.raw", {"pins": np.array(PINS)})
    for phase, density, transfer in zip((1, 2), DENSITIES, transfers):
        offset = (offsets or {}).get(phase, (0.0, 0.0))
        write_raw(folder / f"noise_phase{phase}_op.raw", {"check": phase_check(phase, transfer, offset)})
        write_raw(folder / f"noise_phase{phase}.raw", noise_spectrum(density, flicker_corner, totals=totals))


def hand_snr():
    """SNR of the flat densities to CUTOFF through TRANSFERS, written out."""
    # integrate each flat density from 0 Hz to the cutoff
    variances = [density * CUTOFF for density in DENSITIES]
    # refer each storage voltage to the input current: the test source drives 2 A per A
    currents = [(2 / transfer) * math.sqrt(variance) for transfer, variance in zip(TRANSFERS, variances)]
    # compare a 0.85 I sine with the in-band noise
    signal = (0.85 * 5e-6) ** 2 / 2
    return 10 * math.log10(signal / ((currents[0] ** 2 + currents[1] ** 2) / 128))


def rewrite(path, change):
    """Read a raw file of the synthetic set, let change edit its vectors, and write it back."""
    vectors = settling.read_raw(path)
    change(vectors)
    write_raw(path, vectors)


@pytest.mark.parametrize("errors, key", [
    ((0.9, 0.3, -0.5, 0.2), ("pos", "phi1")),
    ((0.2, 0.3, -0.5, 0.9), ("neg", "phi2")),
    ((0.5, 0.1, -0.8, 0.2), ("neg", "phi1")),
    ((-0.8, 0.1, 0.5, 0.2), ("pos", "phi1")),
])
def test_settling_worst_case(tmp_path, errors, key):
    print(f"checking that errors {errors} (pos phi1, pos phi2, neg phi1, neg phi2) give {key} as the worst")
    write_settling(tmp_path, settling_states(errors))
    values = parse(settling.figures(tmp_path))
    signed = dict(zip([("pos", "phi1"), ("pos", "phi2"), ("neg", "phi1"), ("neg", "phi2")], errors))
    print(f"  error_pct {values['error_pct']}, worst_polarity {values['worst_polarity']}, "
          f"worst_phase {values['worst_phase']}")

    # check each signed error, then the pick
    for (polarity, case), error in signed.items():
        assert float(values[f"error_pct_{polarity}_{case}"]) == pytest.approx(error, abs=1e-4)
    assert float(values["error_pct"]) == pytest.approx(abs(signed[key]), abs=1e-4)
    assert values["worst_polarity"] == ("1" if key[0] == "pos" else "-1")
    assert values["worst_phase"] == key[1][-1]
    assert float(values["state_start_pos"]) == pytest.approx(START, abs=1e-5)
    assert float(values["state_reference_neg"]) == pytest.approx(-3.2, abs=1e-5)


def test_settling_main_prints_the_figures(tmp_path, monkeypatch):
    print("checking that main() prints the figures and returns 0 on a good set")
    write_settling(tmp_path, settling_states())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, output, errors = run_main(settling)
    print(f"  exit {code}, {len(output.splitlines())} lines")
    assert code == 0, errors
    assert parse(output.splitlines())["error_pct"] == f"{0.4:.5f}"


@pytest.mark.parametrize("polarity", ["pos", "neg"])
@pytest.mark.parametrize("reference, passes", [
    (3.2 * 1.02 - 1e-4, True),
    (3.2 * 0.98 + 1e-4, True),
    (3.2 * 1.02 + 1e-4, False),
    (3.2 * 0.98 - 1e-4, False),
])
def test_settling_reference_tolerance(tmp_path, polarity, reference, passes):
    print(f"checking that a {polarity} reference ending at {reference:.5f} I {'passes' if passes else 'fails'}")
    references = (reference, 3.2) if polarity == "pos" else (3.2, reference)
    write_settling(tmp_path, settling_states(references=references))
    if passes:
        values = parse(settling.figures(tmp_path))
        print(f"  state_reference_{polarity} = {values[f'state_reference_{polarity}']}")
        return
    with pytest.raises(settling.BenchError, match="not within 2 %") as raised:
        settling.figures(tmp_path)
    print(f"  {raised.value}")


def test_settling_reference_that_does_not_move(tmp_path):
    print("checking that a reference run whose state stays at 3.2 I fails")
    states = settling_states()
    states[("neg", 0)] = (-3.2, -3.2)
    write_settling(tmp_path, states)
    with pytest.raises(settling.BenchError, match="did not move|before the step") as raised:
        settling.figures(tmp_path)
    print(f"  {raised.value}")


@pytest.mark.parametrize("start,passes", [(1.35 * 1.02 - 1e-4, True), (1.35 * 1.02 + 1e-4, False),
                                          (1.35 * 0.98 + 1e-4, True), (1.35 * 0.98 - 1e-4, False)])
def test_settling_start_state_tolerance(tmp_path, start, passes):
    print(f"checking a reference run that starts at {start:.5f} I ({'passes' if passes else 'fails'})")
    states = settling_states()
    states[("pos", 0)] = (start, 3.2)
    write_settling(tmp_path, states)
    if passes:
        settling.figures(tmp_path)
    else:
        with pytest.raises(settling.BenchError, match="before the step"):
            settling.figures(tmp_path)


def test_settling_swapped_outputs_fail(tmp_path):
    print("checking that every state of the wrong sign, as from swapped outputs, fails")
    states = {key: (-before, -after) for key, (before, after) in settling_states().items()}
    write_settling(tmp_path, states)
    with pytest.raises(settling.BenchError, match="not within"):
        settling.figures(tmp_path)


def test_settling_single_pole_error(tmp_path):
    print("checking the slope, C_s and single-pole error lines against a hand calculation")
    write_settling(tmp_path, settling_states())
    values = parse(settling.figures(tmp_path))

    # copier 1: gm p 21 + 19 = 40 uS, n 17 + 18 = 35 uS; cgg p 30 + 32 = 62 fF, n 29 + 31 = 60 fF; MIM 2 pF
    slope1 = 2 * 40e-6 * 35e-6 / (40e-6 + 35e-6)
    storage1 = 2e-12 + (62e-15 + 60e-15) / 2
    # copier 2: gm p 24 + 22 = 46 uS, n 20 + 23 = 43 uS; cgg p 33 + 35 + 12 = 80 fF, n 34 + 36 + 14 = 84 fF
    # with copier 3's gates on its storage; MIM 1.5 pF
    slope2 = 2 * 46e-6 * 43e-6 / (46e-6 + 43e-6)
    storage2 = 1.5e-12 + (80e-15 + 84e-15) / 2
    for copier, slope, storage in ((1, slope1, storage1), (2, slope2, storage2)):
        expected = 100 * math.exp(-234.140625e-9 * slope / storage)
        print(f"  copier {copier}: slope {slope * 1e6:.5f} uS, C_s {storage * 1e12:.5f} pF, "
              f"error {expected:.5f} %, script {values[f'single_pole_error{copier}_pct']} %")
        assert float(values[f"slope{copier}_us"]) == pytest.approx(slope * 1e6, abs=1e-5)
        assert float(values[f"storage{copier}_pf"]) == pytest.approx(storage * 1e12, abs=1e-5)
        assert float(values[f"single_pole_error{copier}_pct"]) == pytest.approx(expected, abs=1e-5)


def test_stack_gm_against_hand_calculation():
    print("checking the transconductance of two devices in series against a hand calculation")
    bottom = {"gm": 10e-6, "gds": 50e-6, "gmbs": 3e-6}
    top = {"gm": 20e-6, "gds": 0.2e-6, "gmbs": 4e-6}

    # bottom: i = gm1 + gds1 v1; top: i = gm2 - (gm2 + gmbs2 + gds2) v1
    total = top["gm"] + top["gmbs"] + top["gds"]
    hand = (top["gm"] * bottom["gds"] + total * bottom["gm"]) / (bottom["gds"] + total)
    script = settling.stack_gm([bottom, top])
    print(f"  hand {hand * 1e6:.4f} uS, script {script * 1e6:.4f} uS")
    assert script == pytest.approx(hand, rel=1e-9)
    assert settling.stack_gm([top]) == top["gm"]

    # a stack is never better than its top device alone, and swapping the order changes the figure
    assert script < top["gm"]
    assert settling.stack_gm([top, bottom]) != pytest.approx(script, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.12, 0.08), (0.08, 0.12), (-0.03, 0.2), (0.2, -0.03)])
def test_settling_least_saturation(tmp_path, monkeypatch, first, second):
    print(f"checking that the least saturation margin of {first} V and {second} V is {min(first, second)} V")
    monkeypatch.setitem(SATURATION, "xconv_p0", first)
    monkeypatch.setitem(SATURATION, "xconv_n0", second)
    write_settling(tmp_path, settling_states())
    values = parse(settling.figures(tmp_path))
    print(f"  least_saturation_v = {values['least_saturation_v']}")
    assert float(values["least_saturation_v"]) == pytest.approx(min(first, second), abs=1e-4)
    assert float(values["saturation_v_xconv_p0"]) == pytest.approx(first, abs=1e-4)


def test_settling_supply_current(tmp_path):
    print("checking the supply current line against the synthetic supply")
    write_settling(tmp_path, settling_states())
    values = parse(settling.figures(tmp_path))
    print(f"  supply_ua = {values['supply_ua']}")
    assert float(values["supply_ua"]) == pytest.approx(SUPPLY_CURRENT * 1e6, abs=1e-3)


def without_saturation(path):
    rewrite(path, lambda vectors: [vectors.pop(name) for name in list(vectors) if name.endswith("[vdsat]")])


def absent_device(path):
    def change(vectors):
        for quantity in ("vds", "vdsat"):
            vectors[f"@m.xdut.xtail2_0.xm1.{NFET}[{quantity}]"][:] = 0.0
    rewrite(path, change)


def without_supply(path):
    rewrite(path, lambda vectors: vectors.pop("i(vdd)"))


def without_gds(path):
    rewrite(path, lambda vectors: vectors.pop(f"@m.xdut.xpair2_p0.xm1.{NFET}[gds]"))


def two_rises(path):
    write_raw(path, settling_run(0, -START, -3.2, read_edge=False))


def nan_output(path):
    rewrite(path, lambda vectors: vectors["i(vop)"].__setitem__(400, np.nan))


def infinite_output(path):
    rewrite(path, lambda vectors: vectors["i(von)"].__setitem__(1200, np.inf))


def nan_gm(path):
    rewrite(path, lambda vectors: vectors[f"@m.xdut.xpair1_n1.xm1.{NFET}[gm]"].__setitem__(900, np.nan))


@pytest.mark.parametrize("name, spoil", [
    ("settling_neg_2.raw", lambda path: damage(path, "missing")),
    ("settling_pos_1.raw", lambda path: damage(path, "empty")),
    ("settling_pos_0.raw", lambda path: damage(path, "garbled count")),
    ("settling_neg_1.raw", lambda path: damage(path, "garbled variable")),
    ("settling_pos_2.raw", lambda path: damage(path, "truncated")),
    ("settling_neg_0.raw", two_rises),
    ("settling_pos_2.raw", nan_output),
    ("settling_neg_1.raw", infinite_output),
    ("settling_pos_0.raw", nan_gm),
    ("settling_pos_0.raw", without_saturation),
    ("settling_pos_0.raw", without_supply),
    ("settling_pos_0.raw", absent_device),
    ("settling_pos_0.raw", without_gds),
], ids=["missing", "empty", "garbled count", "garbled variable", "truncated", "two rises", "nan output",
        "infinite output", "nan gm", "no vdsat", "no supply", "absent device", "no gds"])
def test_settling_bad_input(tmp_path, monkeypatch, name, spoil):
    print(f"checking that a spoiled {name} fails in figures() and in main()")
    write_settling(tmp_path, settling_states())
    spoil(tmp_path / name)
    with pytest.raises(FAILURES) as raised:
        settling.figures(tmp_path)
    print(f"  figures: {raised.value}")

    # run main on the same folder
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, output, errors = run_main(settling)
    print(f"  main: exit {code}, {errors.strip()}")
    assert code != 0
    assert errors.startswith("settling_post: error: ")
    assert output == ""


def test_noise_snr_against_hand_calculation(tmp_path):
    print("checking the SNR of flat thermal densities against a hand calculation")
    write_noise(tmp_path)
    values = parse(noise.figures(tmp_path, None))
    expected = hand_snr()
    print(f"  hand {expected:.4f} dB, script {values['snr_db']} dB")
    assert float(values["snr_db"]) == pytest.approx(expected, abs=0.01)
    assert values["unread_devices1"] == values["unread_devices2"] == "0"
    assert "predicted_snr_db" not in values


def test_noise_flicker_is_subtracted(tmp_path):
    print(f"checking that a 1/f part with a {FLICKER_CORNER:g} Hz corner listed in 1overf vectors is subtracted")
    write_noise(tmp_path, flicker_corner=FLICKER_CORNER)
    values = parse(noise.figures(tmp_path, None))
    expected = hand_snr()
    # integrate the 1/f part, held flat below 100 Hz, against the thermal part
    ratio = FLICKER_CORNER * (1 + math.log(1e10 / 100)) / CUTOFF
    print(f"  1/f power {ratio:.2f} times the thermal, hand thermal {expected:.4f} dB, script {values['snr_db']} dB")
    assert ratio > 1
    assert float(values["snr_db"]) == pytest.approx(expected, abs=0.01)


def test_noise_flicker_larger_than_total(tmp_path):
    print("checking that a flicker part larger than the total fails")
    write_noise(tmp_path)
    path = tmp_path / "noise_phase2.raw"
    vectors = noise_spectrum(DENSITIES[1])
    vectors[f"onoise.m.xdut.xpair1_p0.xm1_1.{NVT}.1overf"] = 1.01 * vectors["onoise_spectrum"]
    write_raw(path, vectors)
    with pytest.raises(noise.BenchError, match="more than the total") as raised:
        noise.figures(tmp_path, None)
    print(f"  {raised.value}")


def test_noise_without_flicker_vectors(tmp_path):
    print("checking that a run with no 1overf vector fails")
    write_noise(tmp_path)
    vectors = {name: values for name, values in noise_spectrum(DENSITIES[0]).items() if not name.endswith("1overf")}
    write_raw(tmp_path / "noise_phase1.raw", vectors)
    with pytest.raises(noise.BenchError, match="no flicker") as raised:
        noise.figures(tmp_path, None)
    print(f"  {raised.value}")


@pytest.mark.parametrize("phase", [1, 2])
@pytest.mark.parametrize("gate", ["p", "n"])
@pytest.mark.parametrize("offset, passes", [(9.9e-3, True), (10.1e-3, False)])
def test_noise_pin_offset(tmp_path, phase, gate, offset, passes):
    print(f"checking that phase {phase}'s {gate} gate {1e3 * offset:.1f} mV from its tracked value "
          f"{'passes' if passes else 'fails'}")
    shift = (offset, 0.0) if gate == "p" else (0.0, -offset)
    write_noise(tmp_path, offsets={phase: shift})
    if passes:
        values = parse(noise.figures(tmp_path, None))
        print(f"  pin_offset{phase}_mv = {values[f'pin_offset{phase}_mv']}")
        assert float(values[f"pin_offset{phase}_mv"]) == pytest.approx(1e3 * offset, abs=1e-3)
        return
    with pytest.raises(noise.BenchError, match=f"phase {phase}: the tracking storage") as raised:
        noise.figures(tmp_path, None)
    print(f"  {raised.value}")


def test_noise_nan_in_total(tmp_path):
    print("checking that a nan in onoise_spectrum fails")
    write_noise(tmp_path)
    vectors = noise_spectrum(DENSITIES[0])
    vectors["onoise_spectrum"][30] = np.nan
    write_raw(tmp_path / "noise_phase1.raw", vectors)
    with pytest.raises(noise.BenchError, match="total spectrum") as raised:
        noise.figures(tmp_path, None)
    print(f"  {raised.value}")


def test_noise_nan_in_thermal_device(tmp_path):
    print("checking that a fully-on NMOS half that reads nan is counted and leaves the SNR and the shares alone")
    write_noise(tmp_path)

    # list the device as ngspice does, total and generator, neither of them in the total spectrum
    vectors = noise_spectrum(DENSITIES[1])
    device = f"onoise.m.xdut.xsw2n_p0.xm1.{NFET}"
    vectors[device] = np.full(len(vectors["frequency"]), np.nan)
    vectors[f"{device}.id"] = np.full(len(vectors["frequency"]), np.nan)
    write_raw(tmp_path / "noise_phase2.raw", vectors)
    values = parse(noise.figures(tmp_path, None))
    print(f"  unread_devices1 {values['unread_devices1']}, unread_devices2 {values['unread_devices2']}, "
          f"snr_db {values['snr_db']}, switch_noise2_pct {values['switch_noise2_pct']}")
    assert values["unread_devices1"] == "0"
    assert values["unread_devices2"] == "2"
    assert float(values["snr_db"]) == pytest.approx(hand_snr(), abs=0.01)
    assert float(values["switch_noise2_pct"]) == pytest.approx(5.0, abs=1e-3)


def test_noise_nan_in_flicker(tmp_path):
    print("checking that a nan in a 1overf vector fails")
    write_noise(tmp_path, flicker_corner=FLICKER_CORNER)
    vectors = noise_spectrum(DENSITIES[0], FLICKER_CORNER)
    vectors[f"onoise.m.xdut.xsw1_p0.xm1.{PFET}.1overf"][50] = np.nan
    write_raw(tmp_path / "noise_phase1.raw", vectors)
    with pytest.raises(noise.BenchError, match="1overf holds values that are not finite") as raised:
        noise.figures(tmp_path, None)
    print(f"  {raised.value}")


def test_noise_nan_in_frequency(tmp_path):
    print("checking that a nan among the frequencies fails")
    write_noise(tmp_path)
    vectors = noise_spectrum(DENSITIES[1])
    vectors["frequency"][70] = np.nan
    write_raw(tmp_path / "noise_phase2.raw", vectors)
    with pytest.raises(noise.BenchError) as raised:
        noise.figures(tmp_path, None)
    print(f"  {raised.value}")


@pytest.mark.parametrize("phase", [1, 2])
@pytest.mark.parametrize("transfer", [0.0, -1e5])
def test_noise_transfer_not_positive(tmp_path, phase, transfer):
    print(f"checking that a transfer of {transfer:g} V/A in phase {phase} fails")
    transfers = (transfer, TRANSFERS[1]) if phase == 1 else (TRANSFERS[0], transfer)
    write_noise(tmp_path, transfers=transfers)
    with pytest.raises(noise.BenchError, match="no transfer") as raised:
        noise.figures(tmp_path, None)
    print(f"  {raised.value}")


def unreached(corner):
    raise AssertionError("the prediction was asked for although a raw file was spoiled")


@pytest.mark.parametrize("name, kind", [
    ("noise_tracked.raw", "missing"),
    ("noise_phase1_op.raw", "missing"),
    ("noise_phase2.raw", "missing"),
    ("noise_phase1.raw", "empty"),
    ("noise_tracked.raw", "empty"),
    ("noise_phase2_op.raw", "garbled count"),
    ("noise_phase1.raw", "garbled variable"),
    ("noise_phase2.raw", "truncated"),
    ("noise_tracked.raw", "truncated"),
])
def test_noise_bad_files(tmp_path, monkeypatch, name, kind):
    print(f"checking that a {kind} {name} fails in figures() and in main()")
    write_noise(tmp_path)
    damage(tmp_path / name, kind)
    with pytest.raises(FAILURES) as raised:
        noise.figures(tmp_path, None)
    print(f"  figures: {raised.value}")

    # run main with a corner, and keep the sizing tool out of it
    monkeypatch.setattr(noise, "predicted_snr", unreached)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code, output, errors = run_main(noise)
    print(f"  main: exit {code}, {errors.strip()}")
    assert code != 0
    assert errors.startswith("noise_post: error: ")
    assert output == ""


def test_noise_main_without_corner(tmp_path, monkeypatch):
    print("checking that main() without SIGNOFF_CORNER fails")
    write_noise(tmp_path)
    monkeypatch.setattr(noise, "predicted_snr", unreached)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    code, output, errors = run_main(noise)
    print(f"  exit {code}, {errors.strip()}")
    assert code != 0
    assert "SIGNOFF_CORNER" in errors
    assert output == ""


@pytest.mark.parametrize("margin", [1.5, -2.25])
def test_noise_prediction_error(tmp_path, monkeypatch, margin):
    predicted = hand_snr() + margin
    print(f"checking prediction_error_db with a predicted SNR {margin:+g} dB from the bench's")
    write_noise(tmp_path)
    monkeypatch.setattr(noise, "predicted_snr", lambda corner: predicted)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code, output, errors = run_main(noise)
    values = parse(output.splitlines())
    print(f"  exit {code}, snr_db {values.get('snr_db')}, predicted_snr_db {values.get('predicted_snr_db')}, "
          f"prediction_error_db {values.get('prediction_error_db')}")
    assert code == 0, errors
    assert float(values["predicted_snr_db"]) == pytest.approx(predicted, abs=1e-4)
    assert float(values["prediction_error_db"]) == pytest.approx(abs(float(values["snr_db"]) - predicted), abs=2e-4)
    assert float(values["prediction_error_db"]) == pytest.approx(abs(margin), abs=0.01)


def group_figures(tmp_path, phase_vectors):
    """figures() on the synthetic set with the given phases' .noise plots put in its place."""
    write_noise(tmp_path)
    for phase, vectors in phase_vectors.items():
        write_raw(tmp_path / f"noise_phase{phase}.raw", vectors)
    return parse(noise.figures(tmp_path, None))


def expected_shares(shares):
    grouped = dict.fromkeys(GROUPS, 0.0)
    for name, share in shares.items():
        grouped[GENERATORS[name][0]] += share
    return {group: 100 * share / sum(shares.values()) for group, share in grouped.items()}


def rest_set(conveyor, tail, tail_first=False):
    """The synthetic shares with the two rest devices set and the first pair device taking up the difference."""
    shares = {name: share for name, (_, share) in GENERATORS.items() if name not in (CONVEYOR, TAIL)}
    shares[PAIR] += GENERATORS[CONVEYOR][1] + GENERATORS[TAIL][1] - conveyor - tail
    rest = [(TAIL, tail), (CONVEYOR, conveyor)] if tail_first else [(CONVEYOR, conveyor), (TAIL, tail)]
    return {**shares, **dict(rest)}


@pytest.mark.parametrize("totals", [False, True], ids=["generators", "with totals"])
def test_noise_group_shares(tmp_path, totals):
    print(f"checking the seven group shares of a known set of generators, device totals listed: {totals}")
    write_noise(tmp_path, totals=totals)
    lines = noise.figures(tmp_path, None)
    values = parse(lines)
    expected = expected_shares({name: share for name, (_, share) in GENERATORS.items()})
    for phase in (1, 2):
        shares = {group: float(values[f"{group}_noise{phase}_pct"]) for group in GROUPS}
        print(f"  phase {phase}: " + ", ".join(f"{group} {share:.2f} %" for group, share in shares.items()))
        assert shares == pytest.approx(expected, abs=1e-3)
        assert sum(shares.values()) == pytest.approx(100, abs=1e-3)
    assert not any(line.startswith("noise_post:") or line.startswith("rest_largest") for line in lines)
    assert float(values["snr_db"]) == pytest.approx(hand_snr(), abs=0.01)


def test_noise_device_total_counted_once(tmp_path):
    print("checking that a device total listed beside its generators does not count twice")
    vectors = noise_spectrum(DENSITIES[0])

    # list the pair device's total and a second total whose generators add up to it
    device = PAIR.rpartition(".")[0]
    vectors[device] = np.sqrt(vectors[PAIR] ** 2 + vectors[f"{device}.1overf"] ** 2)
    vectors["onoise_rsw1p"] = vectors["onoise_rsw1p_thermal"].copy()
    values = group_figures(tmp_path, {1: vectors})
    print(f"  pair_noise1_pct {values['pair_noise1_pct']}, switch_noise1_pct {values['switch_noise1_pct']}")
    assert float(values["pair_noise1_pct"]) == pytest.approx(31.0, abs=1e-3)
    assert float(values["switch_noise1_pct"]) == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("phase", [1, 2])
@pytest.mark.parametrize("offset, passes", [(0.01, True), (-0.01, True), (0.019, True), (-0.019, True),
                                            (0.021, False), (-0.021, False), (0.03, False), (-0.03, False)])
def test_noise_generator_sum_against_total(tmp_path, phase, offset, passes):
    print(f"checking that generators {100 * offset:+.1f} % off the total's thermal variance in phase {phase} "
          f"{'pass' if passes else 'fail'}")
    vectors = noise_spectrum(DENSITIES[phase - 1])
    for name in GENERATORS:
        vectors[name] = vectors[name] * math.sqrt(1 + offset)
    if passes:
        values = group_figures(tmp_path, {phase: vectors})
        shares = [float(values[f"{group}_noise{phase}_pct"]) for group in GROUPS]
        print(f"  shares add up to {sum(shares):.4f} %")
        assert sum(shares) == pytest.approx(100, abs=1e-3)
        assert float(values[f"pair_noise{phase}_pct"]) == pytest.approx(31.0, abs=1e-3)
        return
    with pytest.raises(noise.BenchError, match=f"noise_phase{phase}.raw: the thermal generators add up to") as raised:
        group_figures(tmp_path, {phase: vectors})
    print(f"  {raised.value}")
    figures = [float(value) for value in re.findall(r"(\d\.\d+e[-+]\d+) V\^2", str(raised.value))]
    assert len(figures) == 2
    assert figures[0] / figures[1] == pytest.approx(1 + offset, rel=1e-3)


@pytest.mark.parametrize("conveyor, tail, tail_first, leader, share", [
    (0.04, 0.025, False, "xconv_p0", 4.0),
    (0.04, 0.025, True, "xconv_p0", 4.0),
    (0.025, 0.04, False, "xtail1_0", 4.0),
    (0.025, 0.04, True, "xtail1_0", 4.0),
])
def test_noise_rest_names_its_largest_device(tmp_path, monkeypatch, conveyor, tail, tail_first, leader, share):
    print(f"checking that a rest of {100 * (conveyor + tail):.1f} % in phase 1 names {leader}, "
          f"{'tail' if tail_first else 'conveyor'} listed first")
    vectors = noise_spectrum(DENSITIES[0], shares=rest_set(conveyor, tail, tail_first))
    write_noise(tmp_path)
    write_raw(tmp_path / "noise_phase1.raw", vectors)

    # run main, whose every figure line the runner must read
    monkeypatch.setattr(noise, "predicted_snr", lambda corner: 70.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code, output, errors = run_main(noise)
    assert code == 0, errors
    texts = [line for line in output.splitlines() if not FIGURE.match(line)]
    figures = figures_of(output)
    print(f"  {texts}, rest_largest1_pct {figures.get('rest_largest1_pct')}")
    assert texts == [f"noise_post: rest in phase 1 is led by {leader} at {share:.1f} %"]
    assert figures["rest_largest1_pct"] == pytest.approx(share, abs=1e-3)
    assert figures["rest_noise1_pct"] == pytest.approx(100 * (conveyor + tail), abs=1e-3)
    assert "rest_largest2_pct" not in figures


@pytest.mark.parametrize("rest, named", [(0.049, False), (0.051, True)])
def test_noise_rest_limit(tmp_path, rest, named):
    print(f"checking that a rest of {100 * rest:.1f} % in phase 2 is {'named' if named else 'not named'}")
    vectors = noise_spectrum(DENSITIES[1], shares=rest_set(rest - 0.01, 0.01))
    write_noise(tmp_path)
    write_raw(tmp_path / "noise_phase2.raw", vectors)
    lines = noise.figures(tmp_path, None)
    values = parse(lines)
    print(f"  rest_noise2_pct {values['rest_noise2_pct']}, rest_largest2_pct {values.get('rest_largest2_pct')}")
    assert float(values["rest_noise2_pct"]) == pytest.approx(100 * rest, abs=1e-3)
    assert ("rest_largest2_pct" in values) == named
    assert any(line.startswith("noise_post: rest in phase 2 is led by xconv_p0") for line in lines) == named


def test_noise_without_resistors(tmp_path):
    print("checking that a block without resistors reads a resistor share of zero")
    shares = rest_set(0.025, 0.015)
    for name in list(shares):
        if GENERATORS[name][0] == "resistor":
            del shares[name]
    values = group_figures(tmp_path, {1: noise_spectrum(DENSITIES[0], shares=shares)})
    print(f"  resistor_noise1_pct {values['resistor_noise1_pct']}, pair_noise1_pct {values['pair_noise1_pct']}")
    assert float(values["resistor_noise1_pct"]) == 0
    assert float(values["pair_noise1_pct"]) == pytest.approx(31 / 0.9, abs=1e-3)


@pytest.mark.parametrize("group", ["pair", "sink", "source", "dac", "switch"])
def test_noise_group_without_generators(tmp_path, group):
    print(f"checking that a plot in which no instance matches group {group} fails")
    shares = {name: share for name, (owner, share) in GENERATORS.items() if owner != group}
    with pytest.raises(noise.BenchError, match=f"no thermal generator of group {group}") as raised:
        group_figures(tmp_path, {2: noise_spectrum(DENSITIES[1], shares=shares)})
    print(f"  {raised.value}")


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_noise_garbled_generator(tmp_path, bad):
    print(f"checking that a sink generator reading {bad} at one point, while the total holds it, fails")
    vectors = noise_spectrum(DENSITIES[0])
    vectors[f"onoise.m.xdut.xcmsink_p0.xm1.{NFET}.id"][40] = bad
    with pytest.raises(noise.BenchError, match="thermal generators add up to") as raised:
        group_figures(tmp_path, {1: vectors})
    print(f"  {raised.value}")


@pytest.mark.parametrize("phase", [1, 2])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_noise_garbled_total(tmp_path, phase, bad):
    print(f"checking that a total spectrum reading {bad} in phase {phase} fails")
    vectors = noise_spectrum(DENSITIES[phase - 1])
    vectors["onoise_spectrum"][-1] = bad
    with pytest.raises(noise.BenchError, match="total spectrum") as raised:
        group_figures(tmp_path, {phase: vectors})
    print(f"  {raised.value}")
