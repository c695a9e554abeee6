# Noise model of the sizing tool: hand figures and second calculations

import concurrent.futures
import dataclasses
import math
import re

import numpy as np
import pytest

from bigcopier.benches import SKY130_INIT, device_paths, figures_of, header, subcircuits
from bigcopier.corners import CORNERS
from bigcopier.design import DesignError, load_design
from bigcopier.sizing import chapter, int1, noise
from bigcopier.sizing.report import design_from_file, unit_resistance
from bigcopier.spice import SimulationError, read_raw, run_ngspice
from helpers import ROOT, TABLES, built_table, run_bigcopier

NATIVE_SINKS = ROOT / "designs" / "attempts" / "native_sinks_40k.toml"
NOISE_DECK = ROOT / "benches" / "sky130" / "noise.spice"
I = chapter.UNIT_CURRENT

# A round kT near 300 K keeps the hand figures short (4 kT = 1.656e-20 J)
KT = 4.14e-21


# unit tests of noise.py

def test_degenerated_without_resistance_is_the_channel_noise():
    value = noise.degenerated(9.05e-25, 40.6e-6, 16.2e-6, 0.0, KT)
    print(f"R = 0: {value:.4e} A^2/Hz against sid 9.05e-25 A^2/Hz")
    assert value == 9.05e-25


# sid 1e-24 A^2/Hz and gm + gmb = 50 uS: (gm + gmb) R is 1 at 20 kohm and 10 at 200 kohm, where the resistor
# term 4 kT (gm + gmb)^2 R is 8.28e-25 and 8.28e-24 A^2/Hz
DEGENERATED_HAND = [(20e3, (1e-24 + 8.28e-25) / 4), (200e3, (1e-24 + 8.28e-24) / 121)]


@pytest.mark.parametrize("gm,gmb", [(40e-6, 10e-6), (10e-6, 40e-6)], ids=["gm_above_gmb", "gmb_above_gm"])
@pytest.mark.parametrize("resistance,hand", DEGENERATED_HAND, ids=["20k", "200k"])
def test_degenerated_against_hand_figures(gm, gmb, resistance, hand):
    # the source voltage acts through gm + gmb alike, and sid is given apart from gm, so the swapped pair
    # must give the same density
    value = noise.degenerated(1e-24, gm, gmb, resistance, KT)
    print(f"gm {gm * 1e6:g} uS, gmb {gmb * 1e6:g} uS, R {resistance / 1e3:g} kohm: {value:.6e} A^2/Hz from the "
          f"tool, {hand:.6e} A^2/Hz written out")
    assert value == pytest.approx(hand, rel=1e-9)


def test_degenerated_tends_to_the_resistor_noise():
    gaps = []
    for resistance in (1e6, 1e7, 1e8):
        value = noise.degenerated(1e-24, 40e-6, 10e-6, resistance, KT)
        gaps.append(abs(value / (4 * KT / resistance) - 1))
        print(f"R {resistance:.0e} ohm: {value:.4e} A^2/Hz against 4kT/R {4 * KT / resistance:.4e} A^2/Hz "
              f"({100 * gaps[-1]:.3f} % apart)")
    assert gaps[0] > gaps[1] > gaps[2]
    assert gaps[2] < 1e-3


def copier_pole(transconductance, storage):
    return transconductance / (2 * math.pi * storage)


def integral(density, frequencies):
    """Trapezoid integral over a grid, with the density held flat below its first point."""
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequencies)) + density[0] * frequencies[0])


def test_flat_part_sampled_by_the_copier():
    transconductance, storage, sid = 50e-6, 1e-12, 2e-25
    part = noise.Part("pair", 1, sid, 40e-6)
    tool = noise.sampled([part], transconductance, storage, KT)["pair"]
    hand = sid * transconductance / (4 * storage)

    # integrate the density through the copier's pole on a grid of its own
    frequencies = np.logspace(-2, 14, 160001)
    numerical = integral(sid / (1 + (frequencies / copier_pole(transconductance, storage)) ** 2), frequencies)
    print(f"flat part: {tool:.5e} A^2 from the tool, S G / (4 C_s) {hand:.5e} A^2, numerical {numerical:.5e} A^2")
    assert tool == pytest.approx(hand, rel=0.005)
    assert numerical == pytest.approx(hand, rel=0.005)


# A bias-line pole p with the copier's pole f_c passes (pi / 2) p f_c / (p + f_c) of a flat density
@pytest.mark.parametrize("ratio", [1000.0, 1.0, 1e-3], ids=["far_above", "equal", "far_below"])
def test_bias_line_pole(ratio):
    transconductance, storage, sid = 50e-6, 1e-12, 2e-25
    copier = copier_pole(transconductance, storage)
    pole = ratio * copier
    tool = noise.sampled([noise.Part("bias", 1, sid, 40e-6, poles=(pole,))], transconductance, storage, KT)["bias"]
    flat = sid * math.pi / 2 * copier
    single = sid * math.pi / 2 * pole
    hand = sid * math.pi / 2 * pole * copier / (pole + copier)
    print(f"line pole {pole:.4g} Hz, copier pole {copier:.4g} Hz: {tool:.5e} A^2 from the tool, {hand:.5e} A^2 by "
          f"hand, flat {flat:.5e} A^2, S pole pi / 2 {single:.5e} A^2")
    assert tool == pytest.approx(hand, rel=0.005)
    if ratio > 1:
        assert tool == pytest.approx(flat, rel=0.005)
    if ratio < 1:
        assert tool == pytest.approx(single, rel=0.005)


def test_density_scales_with_count_and_gain_squared():
    single = noise.Part("sink", 1, 9e-25, 40e-6, 16e-6, 40e3)
    scaled = dataclasses.replace(single, count=3, gain=0.5)
    base = noise.degenerated(9e-25, 40e-6, 16e-6, 40e3, KT)
    print(f"one device {noise.density(single, KT):.4e} A^2/Hz, three at gain 0.5 {noise.density(scaled, KT):.4e} "
          f"A^2/Hz, 0.75 of it written out {0.75 * base:.4e} A^2/Hz")
    assert noise.density(single, KT) == pytest.approx(base, rel=1e-12)
    assert noise.density(scaled, KT) == pytest.approx(0.75 * base, rel=1e-12)
    assert noise.density(dataclasses.replace(single, count=2), KT) == pytest.approx(2 * base, rel=1e-12)


# A sine of I (5 uA) carries 1.25e-11 A^2, and 1.6e-16 A^2 over 128 is 1.25e-18 A^2, which gives 70 dB. An
# amplitude of 0.85 I takes 20 log10(0.85) = -1.4116 dB off it.
@pytest.mark.parametrize("amplitude,hand", [(1.0, 70.0), (0.85, 68.5884)])
def test_snr_against_a_hand_figure(amplitude, hand):
    value = noise.snr_db([1.0e-16, 0.6e-16], amplitude)
    print(f"amplitude {amplitude:g} I: SNR {value:.4f} dB from the tool, {hand:.4f} dB written out")
    assert value == pytest.approx(hand, abs=1e-4)


def test_cascode_gain_and_line_pole_against_hand_figures():
    gain = noise.cascode_gain(1e-6, 40e-6, 9e-6)
    pole = noise.line_pole(10e-6, 1e-12)
    print(f"cascode gain {gain:.6f} against 1 / 50, line pole {pole:.1f} Hz against 10 uS / (2 pi 1 pF) = 1591549.4 Hz")
    assert gain == pytest.approx(0.02, rel=1e-12)
    assert pole == pytest.approx(1591549.4, rel=1e-7)


BAD_PARTS = {
    "negative_count": {"count": -1e-12},
    "nan_count": {"count": math.nan},
    "text_count": {"count": "4"},
    "nan_sid": {"sid": math.nan},
    "infinite_sid": {"sid": math.inf},
    "negative_sid": {"sid": -1e-30},
    "nan_gm": {"gm": math.nan},
    "infinite_gmb": {"gmb": math.inf},
    "negative_resistance": {"resistance": -1e-9},
    "nan_gain": {"gain": math.nan},
    "zero_pole": {"poles": (0.0,)},
    "nan_pole": {"poles": (1e6, math.nan)},
}


@pytest.mark.parametrize("change", BAD_PARTS.values(), ids=BAD_PARTS.keys())
def test_part_refuses_a_bad_figure(change):
    fields = {"group": "sink", "count": 2, "sid": 9e-25, "gm": 40e-6, "gmb": 16e-6, "resistance": 40e3, **change}
    print(f"checking that a part with {change} stops")
    with pytest.raises(ValueError):
        noise.Part(**fields)


def test_part_takes_zero_count_sid_and_resistance():
    part = noise.Part("sink", 0, 0.0, 40e-6, 16e-6, 0.0)
    print(f"a part of no devices and no noise gives {noise.density(part, KT)} A^2/Hz")
    assert noise.density(part, KT) == 0


def test_nan_or_negative_part_gives_no_snr():
    # the part is refused before any sum, so no SNR comes out of it
    for change in ({"sid": math.nan}, {"count": -2}):
        print(f"checking that a part with {change} gives no SNR")
        with pytest.raises(ValueError):
            parts = [noise.Part("pair", 4, 9e-25, 40e-6), noise.Part("sink", **{"count": 2, "sid": 9e-25, "gm": 40e-6,
                                                                                 **change})]
            noise.snr_db([sum(noise.sampled(parts, 50e-6, 1e-12, KT).values())], 0.85)


@pytest.mark.parametrize("variances", [[math.nan, 1e-16], [-1e-18, 1e-16], [0.0, 0.0], [], [math.inf], ["1e-16"]],
                         ids=["nan", "negative", "zero", "empty", "infinite", "text"])
def test_snr_refuses_variances_that_are_not_finite_and_positive(variances):
    print(f"checking that variances {variances} give no SNR")
    with pytest.raises(ValueError):
        noise.snr_db(variances, 0.85)


def test_snr_takes_one_phase_without_noise():
    value = noise.snr_db([0.0, 1.6e-16], 1.0)
    print(f"one phase at 0 A^2 and one at 1.6e-16 A^2: {value:.4f} dB")
    assert value == pytest.approx(70.0, abs=1e-4)


@pytest.mark.parametrize("transconductance,storage,kt", [(50e-6, 0.0, KT), (50e-6, -1e-12, KT), (math.nan, 1e-12, KT),
                                                         (50e-6, 1e-12, 0.0), (50e-6, math.inf, KT)],
                         ids=["zero_storage", "negative_storage", "nan_transconductance", "zero_kt",
                              "infinite_storage"])
def test_sampled_refuses_a_copier_without_a_finite_pole(transconductance, storage, kt):
    print(f"checking that G {transconductance}, C_s {storage}, kT {kt} stop")
    with pytest.raises(ValueError):
        noise.sampled([noise.Part("pair", 1, 2e-25, 40e-6)], transconductance, storage, kt)


def test_unit_resistance_of_the_sink_resistor():
    design = load_design(NATIVE_SINKS)
    units = {unit.name: unit for unit in design.units}

    # two 9.05 um segments of 994.96 ohm/um with 963 ohm of heads each
    value = unit_resistance(units["res_sink"], design.kit)
    print(f"res_sink: {value:.3f} ohm from the tool, 2 x (994.96 x 9.05 + 963) = 19934.776 ohm written out")
    assert value == pytest.approx(19934.776, rel=1e-9)
    with pytest.raises(DesignError, match="kit sky130"):
        unit_resistance(dataclasses.replace(units["res_sink"], w=0.5), design.kit)


# measurement helpers of the second calculations

def ratio_gap(value, hand):
    """value / hand, with a hand figure that is not finite and positive or a value that is not finite refused."""
    if not (math.isfinite(hand) and hand > 0 and math.isfinite(value)):
        raise ValueError(f"cannot compare {value!r} with a hand figure of {hand!r}")
    return value / hand


def within(value, hand, bar):
    return abs(ratio_gap(value, hand) - 1) <= bar


def worst_ratio(values, references):
    """The ratio of values to references farthest from 1."""
    ratios = [ratio_gap(value, reference) for value, reference in zip(values, references, strict=True)]
    if not ratios:
        raise ValueError("no ratios to compare")
    return max(ratios, key=lambda ratio: abs(ratio - 1))


def thermal_density(vectors):
    """Frequencies and the output density in A^2/Hz less every flicker generator, as the noise bench's post
    script reads it."""
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"no vector {name} in the noise run")
    flicker = [name for name in vectors if name.startswith("onoise") and name.endswith("1overf")]
    if not flicker:
        raise ValueError("no flicker generators in the noise run, so .noise listed no generators")
    frequency, total = np.asarray(vectors["frequency"]), np.asarray(vectors["onoise_spectrum"]) ** 2
    for name in ("frequency", "onoise_spectrum", *flicker):
        if len(vectors[name]) != len(frequency) or not np.all(np.isfinite(vectors[name])):
            raise ValueError(f"vector {name} is not finite at every frequency")
    thermal = total - sum(np.asarray(vectors[name]) ** 2 for name in flicker)
    if np.any(thermal <= 0):
        raise ValueError("the flicker generators add up to the whole density or more")
    return frequency, thermal, 1 - thermal / total


def printed(figures, names):
    """The named figures that a run printed, each a positive number; a figure missing or not a number stops."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"the run printed no number for {', '.join(missing)}")
    bad = [name for name in names if not (math.isfinite(figures[name]) and figures[name] > 0)]
    if bad:
        raise ValueError(f"the run printed {', '.join(f'{name} = {figures[name]}' for name in bad)}")
    return {name: figures[name] for name in names}


def cell_text(netlist, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"no .subckt {name} in the netlist")
    return match.group(0)


@pytest.mark.parametrize("value,ok", [(1.0501, False), (1.0499, True), (0.9499, False), (0.9501, True)])
def test_within_a_bar_just_past_each_side(value, ok):
    print(f"checking {value} against 1 at a bar of 5 %: {'inside' if ok else 'outside'}")
    assert within(value, 1.0, 0.05) is ok


@pytest.mark.parametrize("value,hand", [(math.nan, 1.0), (1.0, 0.0), (1.0, -1.0), (1.0, math.inf)])
def test_within_refuses_a_figure_that_is_not_a_number(value, hand):
    print(f"checking that {value} against {hand} stops")
    with pytest.raises(ValueError):
        within(value, hand, 0.05)


def test_worst_ratio_in_both_orders():
    for values in ([0.95, 1.08], [1.08, 0.95]):
        print(f"worst of {values} against 1: {worst_ratio(values, [1.0, 1.0])}")
        assert worst_ratio(values, [1.0, 1.0]) == 1.08
    for values in ([0.91, 1.05], [1.05, 0.91]):
        assert worst_ratio(values, [1.0, 1.0]) == 0.91
    for values, references in (([], []), ([1.0], [1.0, 1.0]), ([1.0], [math.nan])):
        with pytest.raises(ValueError):
            worst_ratio(values, references)


def noise_vectors(**changes):
    frequency = np.array([1e4, 1e5, 1e6])
    vectors = {"frequency": frequency, "onoise_spectrum": np.sqrt(np.array([4e-24, 1e-24, 4e-25])),
               "onoise.m.x1.1overf": np.sqrt(np.array([3.7e-24, 7e-25, 1e-25])),
               "onoise.m.x1.id": np.sqrt(np.array([3e-25, 3e-25, 3e-25]))}
    vectors.update(changes)
    return {name: value for name, value in vectors.items() if value is not None}


def test_thermal_density_of_a_synthetic_run():
    frequency, thermal, share = thermal_density(noise_vectors())
    print(f"synthetic run: thermal {thermal} A^2/Hz, flicker share {share}")
    assert thermal == pytest.approx([3e-25, 3e-25, 3e-25], rel=1e-9)


@pytest.mark.parametrize("changes", [{"onoise_spectrum": None}, {"frequency": None}, {"onoise.m.x1.1overf": None},
                                     {"onoise_spectrum": np.array([2e-12, math.nan, 6e-13])},
                                     {"onoise.m.x1.1overf": np.array([1e-12, 1e-12])},
                                     {"onoise.m.x1.1overf": np.sqrt(np.array([4e-24, 7e-25, 1e-25]))}],
                         ids=["no_spectrum", "no_frequency", "no_flicker", "nan", "short_vector", "flicker_is_all"])
def test_thermal_density_refuses_a_garbled_run(changes):
    print(f"checking that a noise run with {list(changes)} changed stops")
    with pytest.raises(ValueError):
        thermal_density(noise_vectors(**changes))


def test_printed_figures_refuse_a_missing_or_garbled_line():
    text = "trim_p = 2.519586e-06\nreplica = 2.5 uA\nsink_p = 0.000000e+00\n"
    figures = figures_of(text)
    print(f"figures read from a garbled log: {figures}")
    assert printed(figures, ["trim_p"]) == {"trim_p": 2.519586e-06}
    for names in (["replica"], ["sink_p"], ["trim_n"]):
        with pytest.raises(ValueError):
            printed(figures, names)
    with pytest.raises(ValueError):
        cell_text(".subckt int1_ref_n d g s b\n.ends int1_ref_n\n", "int1_bias_n")


# second calculations on native_sinks_40k

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    build = tmp_path_factory.mktemp("native_sinks")
    result = run_bigcopier("compile", NATIVE_SINKS, "--build", build)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return build / "sky130" / "spice" / "int1.spice"


# The drain current flows through the 0 V ammeter vam alone, and the 1 ohm CCVS hsense turns it into v(out),
# so onoise in V/sqrt(Hz) reads the drain current noise in A/sqrt(Hz). The CCVS adds no noise of its own, where
# a load resistor read by its transimpedance would add its own.
UNIT_DECK = """\
vg g 0 dc 1 ac 1
vd rail 0 dc 0.9
vam rail d 0
hsense out 0 vam 1
xunit d g s 0 int1_bias_n
xres0 s mid 0 int1_res_sink
xres1 mid 0 0 int1_res_sink
.control
set num_threads=1
set filetype=binary
dc vg 0.5 2.5 1m
meas dc gate find v(g) when i(vam)={current}
alter vg dc = $&gate
op
let drain_current = i(vam)
let source_voltage = v(s)
let gate_voltage = v(g)
print drain_current source_voltage gate_voltage
noise v(out) vg dec 10 {low} {high} 1
setplot noise1
write unit_noise.raw
.endc
.end
"""
UNIT_BAND = (1e4, 1e6)
UNIT_BAR = 0.10


def test_degenerated_unit_against_a_noise_run(compiled, tmp_path):
    built_table("sky130", "nfet_g5v0d10v5", "tt")
    corner = CORNERS["tt"]
    netlist = compiled.read_text()
    unit = cell_text(netlist, "int1_bias_n")
    fingers = subcircuits(unit)["int1_bias_n"]
    assert len(fingers) == 2 and all("w=2 l=2" in line for line in unit.splitlines()[1:3]), unit

    # run the unit on two res_sink units at 5 uA
    deck = tmp_path / "unit.sp"
    deck.write_text("\n".join(["* drain noise of one bias_n unit on two res_sink units", *header(corner), unit,
                               cell_text(netlist, "int1_res_sink"),
                               UNIT_DECK.format(current=I, low=UNIT_BAND[0], high=UNIT_BAND[1])]))
    print(f"running {deck}")
    log = run_ngspice(deck, init=SKY130_INIT)
    bias = printed(figures_of(log.read_text(errors="replace")), ["drain_current", "source_voltage", "gate_voltage"])
    print(f"bias: {bias['drain_current'] * 1e6:.4f} uA, gate {bias['gate_voltage']:.4f} V, source "
          f"{bias['source_voltage']:.4f} V")
    assert bias["drain_current"] == pytest.approx(I, rel=0.005)
    frequency, thermal, flicker = thermal_density(read_raw(tmp_path / "unit_noise.raw"))
    assert frequency[0] == pytest.approx(UNIT_BAND[0]) and frequency[-1] == pytest.approx(UNIT_BAND[1])

    # take the tool's figure as noise_parts does, with R of two res_sink units at tt. The tables' point sits at
    # vsb 0 and vds 0.5 V while this source sits I R (about 0.2 V) above vss. At vsb 0.25 V the tables give
    # about 1.3 % less gm + gmb, which moves the degenerated density by under 0.1 %, so the bar stays at 10 %.
    design = load_design(NATIVE_SINKS)
    units = {item.name: item for item in design.units}
    each = unit_resistance(units["res_sink"], design.kit)
    assert design_from_file(design).bus.sink_ohm == pytest.approx(2 * each, rel=1e-12)
    resistance = int1.resistance(2 * each, corner)
    point = int1.Corner("tt", "sky130", TABLES).point("tail", int1.Size(2e-6, 2), 1.0)
    kt = chapter.BOLTZMANN * (corner.temp + chapter.KELVIN)
    tool = noise.degenerated(float(point["sid"]), float(point["gm"]), float(point["gmb"]), resistance, kt)
    print(f"tool: sid {float(point['sid']):.4e} A^2/Hz, gm {float(point['gm']) * 1e6:.3f} uS, gmb "
          f"{float(point['gmb']) * 1e6:.3f} uS, R {resistance:.1f} ohm, density {tool:.4e} A^2/Hz")
    for index in range(0, len(frequency), 5):
        print(f"  {frequency[index]:9.3g} Hz: {thermal[index]:.4e} A^2/Hz simulated without flicker "
              f"({100 * flicker[index]:.1f} % flicker), ratio tool / simulation {tool / thermal[index]:.4f}")
    worst = worst_ratio([tool] * len(thermal), thermal)
    print(f"worst ratio from {UNIT_BAND[0]:g} to {UNIT_BAND[1]:g} Hz: {worst:.4f}")
    assert within(worst, 1.0, UNIT_BAR)


# Drain currents read after the noise bench's phase 1 op, each the sum over the unit's fingers
BLOCK_DEVICES = {
    "trim_p": "xsink_trim_p0",
    "trim_n": "xsink_trim_n0",
    "replica": "xbias_vbt_n",
    "replica_source": "xbias_vbt_p",
    "vbp_diode": "xbias_vbp_p0",
    "sink_p": "xcmsink_p0",
    "sink_n": "xcmsink_n0",
    "stack": "xcmr_diode0",
}
BLOCK_CORNERS = ("ss_hot", "ff_cold")
MIRROR_BAR = 0.05
PHASE1_OP = "set opplot = $curplot"


def block_deck(corner, netlist):
    """The noise bench's deck up to its phase 1 op, with the drain currents printed after it."""
    text = netlist.read_text()
    cells = subcircuits(text)
    instances = {instance: cell for instance, _, cell in cells["int1"]}
    lines = []
    for name, instance in BLOCK_DEVICES.items():
        if instance not in instances:
            raise SimulationError(f"int1 has no instance {instance}")
        paths = device_paths(cells, instance, instances[instance])
        lines.append(f"let {name} = " + " + ".join(f"{path}[id]" for path in paths))
    lines.append("print " + " ".join(BLOCK_DEVICES))
    title, _, body = NOISE_DECK.read_text().partition("\n")
    if PHASE1_OP not in body:
        raise SimulationError(f"{NOISE_DECK} has no line {PHASE1_OP!r} after its phase 1 op")
    body = body[:body.index(PHASE1_OP)] + "\n".join(lines) + "\n.endc\n.end\n"
    return "\n".join([title, *header(CORNERS[corner]), f".include {netlist}", body])


def run_block(corner, netlist, folder):
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    deck.write_text(block_deck(corner, netlist))
    print(f"op of the block at {corner} in {folder}", flush=True)
    log = run_ngspice(deck, init=SKY130_INIT)
    return printed(figures_of(log.read_text(errors="replace")), BLOCK_DEVICES)


@pytest.fixture(scope="module")
def block(compiled, tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {corner: pool.submit(run_block, corner, compiled, folder / corner) for corner in BLOCK_CORNERS}
        return {corner: future.result() for corner, future in futures.items()}


@pytest.mark.parametrize("corner", BLOCK_CORNERS)
def test_trim_sinks_carry_the_replica_current(block, corner):
    # Each trim sink is a copy of the replica's ref_n finger on the same five res_sink units and the same gate
    # vbt. Only the drain differs (the storage bus against vbt), and the 100 kohm under it multiplies the output
    # resistance by 1 + (gm + gmb) R, 3.8 to 3.9 at the tables' points, which keeps the gap well under 5 %.
    currents = block[corner]
    for side in ("p", "n"):
        value, hand = currents[f"trim_{side}"], currents["replica"]
        print(f"{corner} trim sink {side}: {value * 1e6:.4f} uA simulated, replica {hand * 1e6:.4f} uA, ratio "
              f"{ratio_gap(value, hand):.4f}")
        assert within(value, hand, MIRROR_BAR)


STACK_MISS = pytest.mark.xfail(strict=True, reason=(
    "seen: common-mode sink p 6.435 uA against 10 x 0.6098 uA of the diode stack at ff_cold (ratio 1.055); "
    "ss_hot reads 1.047 and passes. A stack of five 2 um ref_n fingers carries 1/6.05 (ff_cold) and 1/5.83 "
    "(ss_hot) of one finger at the same gate-source voltage, not 1/5 (see test_stack_of_five_against_one_finger), "
    "and the degeneration narrows that gap without closing it."))


@pytest.mark.parametrize("corner", [pytest.param(corner, marks=STACK_MISS if corner == "ff_cold" else ())
                                    for corner in BLOCK_CORNERS])
def test_common_mode_sink_is_ten_diode_stacks(block, corner):
    currents = block[corner]
    hand = 10 * currents["stack"]
    for side in ("p", "n"):
        value = currents[f"sink_{side}"]
        print(f"{corner} common-mode sink {side}: {value * 1e6:.4f} uA simulated, 10 x diode stack "
              f"{hand * 1e6:.4f} uA, ratio {ratio_gap(value, hand):.4f}")
    for side in ("p", "n"):
        assert within(currents[f"sink_{side}"], hand, MIRROR_BAR)


@pytest.mark.parametrize("corner", BLOCK_CORNERS)
def test_replica_carries_half_the_unit_current(block, corner):
    # One ref_p finger at vbp carries I / 2 as the vbp diode does. The replica's ref_p has no cascode and sees
    # a larger drain-source voltage than the diode, which puts its current a little above I / 2.
    currents = block[corner]
    print(f"{corner} replica: {currents['replica'] * 1e6:.4f} uA simulated (its ref_p "
          f"{currents['replica_source'] * 1e6:.4f} uA, the vbp diode {currents['vbp_diode'] * 1e6:.4f} uA), "
          f"I / 2 = {I / 2 * 1e6:.4f} uA written out, ratio {ratio_gap(currents['replica'], I / 2):.4f}")
    assert within(currents["replica"], I / 2, MIRROR_BAR)


# Diode-connected ref_n units at the diode stack's own gate-source voltage, without resistors
STACK_DECK = """\
vsingle gs 0 {gate}
vstack gt 0 {gate}
xsingle gs gs 0 0 int1_ref_n
xstack0 gt gt n1 0 int1_ref_n
xstack1 n1 gt n2 0 int1_ref_n
xstack2 n2 gt n3 0 int1_ref_n
xstack3 n3 gt n4 0 int1_ref_n
xstack4 n4 gt 0 0 int1_ref_n
.control
set num_threads=1
op
let single = -i(vsingle)
let stack = -i(vstack)
print single stack
.endc
.end
"""
STACK_GATE = 1.13
FINGER_MISS = pytest.mark.xfail(strict=True, reason=(
    "seen: one 2 um ref_n finger carries 6.05 (ff_cold) and 5.83 (ss_hot) times a stack of five at 1.13 V "
    "gate-source, against 5 for a 10 um device made of five 2 um fingers"))


@pytest.mark.parametrize("corner", [pytest.param(corner, marks=FINGER_MISS) for corner in BLOCK_CORNERS])
def test_stack_of_five_against_one_finger(compiled, tmp_path, corner):
    deck = tmp_path / "stack.sp"
    deck.write_text("\n".join(["* one ref_n finger against a stack of five", *header(CORNERS[corner]),
                               cell_text(compiled.read_text(), "int1_ref_n"), STACK_DECK.format(gate=STACK_GATE)]))
    print(f"running {deck}")
    log = run_ngspice(deck, init=SKY130_INIT)
    currents = printed(figures_of(log.read_text(errors="replace")), ["single", "stack"])
    ratio = ratio_gap(currents["single"], currents["stack"])
    print(f"{corner} at {STACK_GATE} V: one finger {currents['single'] * 1e6:.4f} uA, stack of five "
          f"{currents['stack'] * 1e6:.4f} uA, ratio {ratio:.3f} against 5 written out")
    assert within(ratio, 5.0, MIRROR_BAR)
