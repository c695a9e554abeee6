# Settling and noise benches against hand calculations and the sizing tool

import concurrent.futures
import math
import os

import numpy as np
import pytest

from bigcopier import loop
from bigcopier.benches import run_bench, subcircuits
from bigcopier.spice import SimulationError
from helpers import CASES, DESIGN, ROOT, run_bigcopier

CORNERS = ("tt", "ss_hot", "ff_cold")
WINDOW = 234.140625e-9
BENCH_STATE = 3.2
BENCH_STEP = 1.85
NOISE_AGREEMENT_DB = 1.0
EXPONENT_AGREEMENT = 0.15


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Both benches at the three corners, from a netlist compiled for this test."""
    build = tmp_path_factory.mktemp("build")
    result = run_bigcopier("compile", DESIGN, "--build", build)
    assert result.returncode == 0, result.stderr
    netlist = build / "sky130" / "spice" / "int1.spice"
    jobs = [(bench, corner) for bench in ("settling", "noise") for corner in CORNERS]
    jobs += [(bench, "tt") for bench in ("supply", "mirror", "startup")]
    print(f"running {len(jobs)} bench runs in {build}")
    workers = min(len(jobs), len(os.sched_getaffinity(0)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(run_bench, *job, build, netlist) for job in jobs}
        results = {job: outcome(future) for job, future in futures.items()}
    results["netlist"] = netlist
    return results


def outcome(future):
    """A run's figures, or the error of a run that its bench refused, which only the tests that read it fail on."""
    try:
        return future.result()
    except SimulationError as error:
        return error


def bench_result(runs, bench, corner):
    result = runs[(bench, corner)]
    if isinstance(result, SimulationError):
        pytest.fail(f"{bench} at {corner}: {result}")
    return result


# the folded pair's last frozen design, on which the noise hand calculation and the model held before the native
# pair
FOLDED = CASES / "folded_pair.toml"

# the tool follows the pair alone and predicts a state that falls short of the step. On the frozen design the
# storage bus's common-mode loop rings after the step and the state follows it through the tails, whose
# current moves with the common mode; the tool does not carry this. The clamped figures were read on A15 with
# the bus's common mode held by 1 mS per side at its settled value.
COMMON_MODE_MISS = {
    "tt": "seen on A22: the bench overshoots by +0.281 % where the tool predicts 0.099 % short; on A15 with the "
          "storage bus's common mode clamped the bench reads -0.257 % in phi1 (exponent ratio 1.06)",
    "ff_cold": "seen on A22: the bench overshoots by +0.065 % where the tool predicts 0.009 % short; on A15 with "
               "the storage bus's common mode clamped the bench reads -0.029 % in phi2 (exponent ratio 1.05)",
}

# an overshoot is no single pole, so the end state's pole bounds the bench's exponent only where it undershoots
SINGLE_POLE_MISS = ("seen on A22: the bench overshoots by +0.281 % at tt (exponent 5.87), below the end state's "
                    "single pole (6.41), because the common-mode term adds to the state")


@pytest.fixture(scope="module")
def folded(tmp_path_factory):
    """The noise bench at tt on the folded pair's last frozen design."""
    build = tmp_path_factory.mktemp("folded")
    result = run_bigcopier("compile", FOLDED, "--build", build)
    assert result.returncode == 0, result.stderr
    netlist = build / "sky130" / "spice" / "int1.spice"
    return {"noise": run_bench("noise", "tt", build, netlist, FOLDED), "netlist": netlist}


def check(corner, *extra, design=DESIGN):
    result = run_bigcopier("size", "--check", design, "--corner", corner, *extra)
    assert result.returncode == 0, result.stderr
    return {name: value for name, _, value in (line.partition(" = ") for line in result.stdout.splitlines())}


def exponent(error_pct):
    return math.log(100 / error_pct)


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=pytest.mark.xfail(reason=SINGLE_POLE_MISS)), "ss_hot"])
def test_settling_against_the_single_pole_of_its_end_state(runs, corner):
    figures = bench_result(runs, "settling", corner)
    print(f"checking the bench's settling at {corner} against exp(-234.1 ns x slope / C_s) of its own end state")
    for copier in (1, 2):
        slope = figures[f"slope{copier}_us"] * 1e-6
        storage = figures[f"storage{copier}_pf"] * 1e-12
        hand = WINDOW * slope / storage
        measured = exponent(figures["error_pct"])
        print(f"  copier {copier}: slope {slope * 1e6:.2f} uS, C_s {storage * 1e12:.3f} pF, exponent "
              f"{hand:.3f} written out and {measured:.3f} measured")

        # the slope only grows toward the start of the step, so the bench settles faster than the end
        # state's single pole, but by far less than a factor of 2 in slope or C_s
        assert hand <= measured <= 1.5 * hand


def signed_error(figures):
    """The bench's worst error with its sign, negative where the state falls short of the reference."""
    polarity = {1: "pos", -1: "neg"}[int(figures["worst_polarity"])]
    return figures[f"error_pct_{polarity}_phi{int(figures['worst_phase'])}"]


@pytest.mark.parametrize("corner", [pytest.param(corner, marks=pytest.mark.xfail(reason=COMMON_MODE_MISS[corner]))
                                    if corner in COMMON_MODE_MISS else corner for corner in CORNERS])
def test_settling_model_against_the_bench(runs, corner):
    bench = signed_error(bench_result(runs, "settling", corner))
    model = float(check(corner, "--state", str(BENCH_STATE), "--step", str(BENCH_STEP))["settling_error_pct"])
    print(f"{corner}: settling error {bench:+.4f} % on the bench, {model:.4f} % short from size --check")

    # an overshoot does not come from the settling that the tool follows, so its size says nothing of it
    assert bench < 0, f"the bench overshoots by {bench:+.4f} %"
    ratio = exponent(model) / exponent(-bench)
    print(f"{corner}: exponent ratio {ratio:.3f}")
    assert abs(ratio - 1) <= EXPONENT_AGREEMENT


# the tool's groups against the bench's: its sinks carry their resistors, its dac group the bias lines
GROUP_MAP = {"pair": ("pair",), "sink": ("sink", "resistor"), "source": ("source",), "dac": ("dac", "switch")}
MODEL_MAP = {"pair": ("pair",), "sink": ("sink",), "source": ("source",), "dac": ("dac", "bias")}
SHARE_BAR_PCT = 3.0


@pytest.mark.parametrize("corner", CORNERS)
def test_noise_groups_against_the_tool(runs, corner):
    from bigcopier.design import load_design
    from bigcopier.sizing.int1 import Corner, evaluate
    from bigcopier.sizing.report import design_from_file

    bench = bench_result(runs, "noise", corner)
    design = design_from_file(load_design(DESIGN))
    figures = evaluate(design, Corner(corner, "sky130", str(ROOT / "build" / "tables"), memory=design.variant.memory))
    for phase, copier in ((1, "OTA1"), (2, "OTA2")):
        terms = figures["noise"][copier]
        total = sum(terms.values())
        for group, names in GROUP_MAP.items():
            measured = sum(bench[f"{name}_noise{phase}_pct"] for name in names)
            model = 100 * sum(terms.get(name, 0.0) for name in MODEL_MAP[group]) / total
            print(f"{corner} phase {phase} {group}: bench {measured:.2f} %, tool {model:.2f} %")
            assert abs(measured - model) < SHARE_BAR_PCT


@pytest.mark.parametrize("corner", CORNERS)
def test_noise_model_against_the_bench(runs, corner):
    bench = bench_result(runs, "noise", corner)
    model = float(check(corner)["snr_db"])
    print(f"{corner}: SNR {bench['snr_db']:.2f} dB on the bench, {model:.2f} dB from size --check")
    assert abs(bench["snr_db"] - model) <= NOISE_AGREEMENT_DB
    assert bench["prediction_error_db"] == pytest.approx(abs(bench["snr_db"] - model), abs=0.01)


def test_noise_model_against_the_bench_on_the_folded_pair(folded):
    bench = folded["noise"]
    model = float(check("tt", design=FOLDED)["snr_db"])
    print(f"folded pair at tt: SNR {bench['snr_db']:.2f} dB on the bench, {model:.2f} dB from size --check")
    assert abs(bench["snr_db"] - model) <= NOISE_AGREEMENT_DB
    assert bench["prediction_error_db"] == pytest.approx(abs(bench["snr_db"] - model), abs=0.01)


def test_noise_bench_pins_the_held_storage(runs):
    figures = bench_result(runs, "noise", "tt")
    print("checking that each phase's tracking storage sits within 10 mV of its tracked value at tt")
    for phase in (1, 2):
        print(f"  phase {phase}: {figures[f'pin_offset{phase}_mv']:.3f} mV")
        assert figures[f"pin_offset{phase}_mv"] < 10


def test_runner_refuses_a_missing_netlist(tmp_path):
    print("checking that a bench without a block netlist fails")
    result = run_bigcopier("bench", "noise", "--corner", "tt", "--build", tmp_path, "--netlist",
                           tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "absent.spice: no block netlist" in result.stderr


def test_runner_refuses_an_unknown_corner(tmp_path):
    print("checking that a bench at an unknown corner fails")
    result = run_bigcopier("bench", "noise", "--corner", "nokit_corner", "--build", tmp_path)
    assert result.returncode != 0
    assert "unknown corner" in result.stderr


# Devices whose drain noise reaches the summing nodes in phase 1: both pairs, the PMOS sources, DAC1 (dp high
# steers it into xp) and the storage bus sinks, as (instance, fingers, device, side)
PHASE1_SOURCES = (
    [(f"xpair{copier}_{side}{index}", 1, "nfet", side) for copier in (1, 2) for side in "pn" for index in (0, 1)]
    + [(f"xsrc_{group}_{side}{index}", 4, "pfet", side) for group in ("ota1", "ota2") for side in "pn" for index in (0, 1)]
    + [(f"xsrc_conv_{side}0", 4, "pfet", side) for side in "pn"]
    + [("xdac_src0", 4, "pfet", "p")]
    + [(f"xcmsink_{side}0", 2, "nfet", side) for side in "pn"]
    + [(f"xsink_trim_{side}0", 1, "nfet", side) for side in "pn"]
)
LENGTHS = {"xpair": 2e-6, "xsrc": 5e-6, "xdac": 5e-6, "xcmsink": 2e-6, "xsink": 2e-6}
FINGER = 2e-6
MIM_SIDE = 29.95
BOLTZMANN = 1.380649e-23


def phase1_op(figures, netlist, folder):
    """Operating point of phase 1 with OTA2's storage pinned, and each listed finger's bias."""
    from bigcopier.benches import header
    from bigcopier.corners import CORNERS

    names = []
    for instance, fingers, device, _ in PHASE1_SOURCES:
        for finger in range(1, fingers + 1):
            names.append(f"@m.xdut.{instance}.xm{finger}.msky130_fd_pr__{device}_g5v0d10v5")
    deck = ["INT1 phase 1 operating point for the noise hand calculation", *header(CORNERS["tt"]),
            f".include {netlist}", "xdut vdd vss inp inn outp outn dp dn phi1 phi2 ibias int1",
            "vdd vdd 0 {vdd}", "vss vss 0 0", "iref vdd ibias 5u", "vop outp 0 {vdd - 1.1}",
            "von outn 0 {vdd - 1.1}", "iin inn inp 0", "vphi1 phi1 0 {vdd}", "vphi2 phi2 0 0", "vdp dp 0 {vdd}",
            "vdn dn 0 0", f"lp xdut.g2p pp 1G", f"vpp pp 0 {figures['held2p']}", f"ln xdut.g2n pn 1G",
            f"vpn pn 0 {figures['held2n']}", ".control", "set num_threads=1", "op"]
    deck += [f"echo \"{name} $&{name}[gm] $&{name}[vgs] $&{name}[vds] $&{name}[vbs] $&{name}[cgg]\"" for name in names]
    deck += [".endc", ".end"]
    (folder / "op.sp").write_text("\n".join(deck) + "\n")
    from bigcopier.spice import run_ngspice

    log = run_ngspice(folder / "op.sp").read_text()
    points = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 6 and parts[0] in names:
            points[parts[0]] = [abs(float(value)) for value in parts[1:]]
    missing = [name for name in names if name not in points]
    assert not missing, f"no operating point for {missing[:3]}"
    return points


def test_noise_against_eq_9_9_at_tt(folded, tmp_path):
    from bigcopier.tables import load_table

    figures = folded["noise"]
    points = phase1_op(figures, folded["netlist"], tmp_path)
    tables = {device: load_table("sky130", f"{device}_g5v0d10v5", "tt", ROOT / "build" / "tables")
              for device in ("nfet", "pfet")}
    print("checking the bench's phase 1 sample at tt against eq 9.9 with the operating point and the tables")

    # two-sided drain noise of every listed finger, per side, and OTA1's slope and storage
    noise = {"p": 0.0, "n": 0.0}
    gm = {"p": 0.0, "n": 0.0}
    gates = {"p": 0.0, "n": 0.0}
    for instance, fingers, device, side in PHASE1_SOURCES:
        length = next(value for prefix, value in LENGTHS.items() if instance.startswith(prefix))
        for finger in range(1, fingers + 1):
            name = f"@m.xdut.{instance}.xm{finger}.msky130_fd_pr__{device}_g5v0d10v5"
            transconductance, vgs, vds, vbs, cgg = points[name]
            noise[side] += tables[device].noise_at(length, FINGER, vgs, vds, vbs)["sid"] / 2
            if instance.startswith("xpair1"):
                gm[side] += transconductance
                gates[side] += cgg
    slope = 2 * gm["p"] * gm["n"] / (gm["p"] + gm["n"])
    storage = 2e-15 * (MIM_SIDE + 0.15) ** 2 + (gates["p"] + gates["n"]) / 2

    # eq 9.8 with C = C_s g_ms / G: the sample's variance is S G / (2 C_s)
    hand = (noise["p"] + noise["n"]) * slope / (2 * storage)
    measured = (figures["sampled_noise1_na"] * 1e-9) ** 2
    print(f"  G {slope * 1e6:.2f} uS, C_s {storage * 1e12:.3f} pF, S {noise['p'] + noise['n']:.3e} A^2/Hz: "
          f"{math.sqrt(hand) * 1e9:.3f} nA written out, {math.sqrt(measured) * 1e9:.3f} nA on the bench")
    assert 0.75 <= hand / measured <= 1.25


def test_mirror_against_the_unit_count_ratio(runs):
    instances = [name for name, _, _ in subcircuits(runs["netlist"].read_text())["int1"]]
    counts = {copier: sum(name.startswith(f"xpair{copier}_") for name in instances) for copier in (2, 3)}
    tails = {copier: sum(name.startswith(f"xtail{copier}_") for name in instances) for copier in (2, 3)}
    ratio = counts[3] / counts[2]
    scale = bench_result(runs, "mirror", "tt")["scale"]
    print(f"checking the mirror bench's scale {scale:.5f} at tt against OTA3's {counts[3]} of OTA2's {counts[2]} "
          f"pair units ({tails[3]} of {tails[2]} tail units) in the netlist, {ratio:.3f}")
    assert tails[3] / tails[2] == ratio
    assert abs(scale - ratio) / ratio < 0.03


def test_supply_against_the_sizing_branches(runs):
    bench = bench_result(runs, "supply", "tt")["idd_ua"]
    tool = float(check("tt")["idd_ua"])
    print(f"checking the supply bench's {bench:.2f} uA at tt against the {tool:.2f} uA that size --check adds up")
    assert abs(bench - tool) / tool < 0.05


def test_loop_peak_at_the_largest_dc_input(runs):
    peak = bench_result(runs, "supply", "tt")["peak_state"]
    print(f"checking the bench loop's peak state {peak:.3f} I at 0.85 I DC, about 1.8 I without a period's delay "
          f"and 3.5 I with it")
    assert peak < 2.2


def test_growth_sign_against_the_loop_study(runs):
    figures = bench_result(runs, "settling", "tt")
    bits, first, _ = loop.simulate(np.full(12, 0.1), "scaled")
    study = {int(bit): float(growth) for bit, growth in zip(bits[0][:-1], np.diff(first[0]))}
    print(f"checking the settling bench's growth at 0.1 I DC against the loop study's: data +1 grows "
          f"{study[1]:+.2f} I, data -1 grows {study[-1]:+.2f} I")
    for period in range(1, 11):
        data, growth = int(figures[f"growth_data_{period}"]), figures[f"growth_{period}"]
        print(f"  period {period}: data {data:+d}, growth {growth:+.4f} I")
        assert growth == pytest.approx(study[data], abs=0.05)


def test_startup_at_tt(runs):
    figures = bench_result(runs, "startup", "tt")
    print(f"checking start-up at tt: {figures['settle_us_low']:.3f} us from 0 V and {figures['settle_us_high']:.3f} "
          f"us from VDD on the storage, {figures['settle_us']:.3f} us reported")
    assert figures["settled_low"] == 1 and figures["settled_high"] == 1
    assert figures["settle_us"] == max(figures["settle_us_low"], figures["settle_us_high"])
    assert figures["settle_us"] < 20


HEADROOM_GROUPS = ("tail", "pair_on", "pair_off", "nmos_cascode", "pmos_cascode", "pmos_source", "conveyor",
                   "bus_sinks", "dac1", "bias", "common_mode", "ota3")


@pytest.fixture(scope="module")
def headroom(tmp_path_factory):
    """The headroom bench at ss_hot, from a netlist compiled for this test."""
    build = tmp_path_factory.mktemp("headroom")
    result = run_bigcopier("compile", DESIGN, "--build", build)
    assert result.returncode == 0, result.stderr
    netlist = build / "sky130" / "spice" / "int1.spice"
    print(f"running the headroom bench at ss_hot in {build}")
    figures = run_bench("headroom", "ss_hot", build, netlist)
    return {"figures": figures, "folder": build / "bench" / "headroom" / "ss_hot"}


def test_headroom_at_ss_hot(headroom):
    figures = headroom["figures"]
    print("checking the headroom bench's states and its least margin at ss_hot")
    for run, sign in (("pos", 1), ("neg", -1)):
        for copier in (1, 2):
            state = figures[f"state{copier}_{run}"]
            print(f"  {run}: OTA{copier} holds {state:+.4f} I")
            assert abs(sign * state - 3.5) <= 0.005 * 3.5
    for group in HEADROOM_GROUPS:
        print(f"  {group}: {figures[f'{group}_mv']:.2f} mV")
        assert figures[f"{group}_mv"] == min(figures[f"{group}_mv_pos"], figures[f"{group}_mv_neg"])
    print(f"  least {figures['least_margin_mv']:.2f} mV, {figures['stages_below_50mv']:g} stages below 50 mV")
    assert figures["least_margin_mv"] == min(figures[f"{group}_mv"] for group in HEADROOM_GROUPS)
    assert (figures["stages_below_50mv"] > 0) == (figures["least_margin_mv"] < 50)


def test_headroom_margin_against_the_node_voltages(headroom):
    from bigcopier.spice import read_raw

    vectors = read_raw(headroom["folder"] / "headroom_pos.raw")
    print("checking vds of an OTA2 PMOS cascode and NMOS cascode at ss_hot against their node voltages")

    # ngspice reports both devices' vds and vdsat as positive magnitudes. The model's drain and source
    # resistances (rsh times nrd and nrs) take about 1 mV between the nodes and the channel.
    for device, drain, source in (("xcsp_ota2_p0.xm1.msky130_fd_pr__pfet_g5v0d10v5", "xp", "src_ota2_p"),
                                  ("xcsn2_p0.xm1.msky130_fd_pr__nfet_g5v0d10v5", "xp", "d2p")):
        vds = vectors[f"@m.xdut.{device}[vds]"][0]
        vdsat = vectors[f"@m.xdut.{device}[vdsat]"][0]
        nodes = vectors[f"v(xdut.{drain})"][0] - vectors[f"v(xdut.{source})"][0]
        print(f"  {device.split('.')[0]}: vds {vds:.4f} V, vdsat {vdsat:.4f} V, drain less source {nodes:.4f} V, "
              f"margin {1e3 * (abs(vds) - abs(vdsat)):.2f} mV")
        assert vds > 0 and vdsat > 0
        assert abs(abs(vds) - abs(nodes)) < 5e-3
