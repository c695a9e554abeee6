# Sizing tool: the chapter's equations, the corner figures of the frozen design and the limit checks

import dataclasses
import math

import numpy as np
import pytest

from bigcopier.design import load_design
from bigcopier.sizing import chapter, devices, int1, settle
from bigcopier.sizing.report import design_from_file
from bigcopier.tables import TableError
from helpers import CASES, DESIGN, TABLES, built_table, gate_voltage, run_bigcopier

KELVIN = 273.15
BOLTZMANN = 1.380649e-23


def test_eq_9_14_against_the_closed_form():
    # Table 9.1 at 85 C and m = 0.85, N = 4, R = 128, written out
    temp = 85 + KELVIN
    bracket = 17 + 25 * 0.75 / 0.55 + 8 * 0.75 / 0.7
    snr = 10 * math.log10(0.85**2 * 128 * 0.15e-12 * 0.75**2 / (BOLTZMANN * temp * 8 / 3 * bracket))
    tool = chapter.snr_db(0.15e-12, 0.75, 0.55, 0.7, 85, 0.85)
    print(f"eq 9.14 at 85 C: {tool:.4f} dB from the tool, {snr:.4f} dB written out")
    assert tool == pytest.approx(snr, abs=0.05)
    current = 0.15e-12 * 0.75 * math.log(1000) / (1 / (2 * 2.048e6))
    print(f"settling current of 0.15 pF: {chapter.settling_current(0.15e-12, 0.75) * 1e6:.4f} uA, "
          f"{current * 1e6:.4f} uA written out")
    assert chapter.settling_current(0.15e-12, 0.75) == pytest.approx(current, rel=0.01)


def test_chapter_figures_at_27_c():
    result = run_bigcopier("size", "--chapter", "--temp", "27", "--m", "1")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["c_pf"]) == pytest.approx(0.15, rel=0.05)
    assert float(printed["i_settle_ua"]) == pytest.approx(3.18, rel=0.05)


def test_chapter_figures_keep_eq_9_1():
    # the chapter's own figures keep the 2/3 of eq 9.1, whatever the tables' gamma; these lines were printed
    # before the sizing tool took its gamma from the tables
    printed = [(("--temp", "27", "--m", "1"), {"snr_db": "72.14", "c_pf": "0.1451", "i_settle_ua": "3.08"}),
               (("--temp", "85", "--m", "0.85"), {"snr_db": "69.96", "c_pf": "0.2397", "i_settle_ua": "5.086"})]
    for arguments, expected in printed:
        result = run_bigcopier("size", "--chapter", *arguments)
        print(f"size --chapter {' '.join(arguments)}: {result.stdout.split()}")
        assert result.returncode == 0, result.stderr
        assert dict(line.split(" = ") for line in result.stdout.splitlines()) == expected
    assert chapter.bracket(0.75, 0.55, 0.7) == pytest.approx(17 + 25 * 0.75 / 0.55 + 8 * 0.75 / 0.7, rel=1e-12)


def test_chapter_storage_misses_70_db_at_85_c():
    result = run_bigcopier("size", "--chapter", "--temp", "85", "--m", "0.85")
    print(result.stdout)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["snr_db"]) < 70
    assert float(printed["snr_db"]) == pytest.approx(69.96, abs=0.02)


# the model's enhancement-pair tests run on the folded pair's last frozen design
FOLDED = CASES / "folded_pair.toml"


@pytest.fixture(scope="module")
def frozen():
    for corner in ("tt", "ss_hot", "ff_cold", "ss_cold"):
        built_table("sky130", "nfet_g5v0d10v5", corner)
        built_table("sky130", "pfet_g5v0d10v5", corner)
    return design_from_file(load_design(FOLDED))


@pytest.fixture(scope="module")
def corners():
    return {name: int1.Corner(name, "sky130", TABLES) for name in ("tt", "ss_hot", "ff_cold", "ss_cold")}


def test_overdrive_is_vgs_less_vt(frozen, corners):
    size = frozen.sizes["memory"]
    role = int1.ROLES["memory"]
    point = corners["tt"].point("memory", size, role.current)
    table = built_table("sky130", "nfet_g5v0d10v5", "tt")
    width = size.fingers * table.width
    current = role.current * int1.I
    vgs = gate_voltage(table, size.length, width, current, role.vds, role.vsb)
    looked_up = table.at(size.length, width, vgs, role.vds, role.vsb)
    overdrive = vgs - looked_up["vth"]
    print(f"memory at {current * 1e6:g} uA: tool {float(point['vov']):.4f} V, table VGS - VT {overdrive:.4f} V, "
          f"ID / gm {current / looked_up['gm']:.4f} V")
    assert float(point["vov"]) == pytest.approx(overdrive, rel=0.05)
    assert not float(point["vov"]) == pytest.approx(current / looked_up["gm"], rel=0.3)


@pytest.mark.parametrize("corner", ["ss_cold", "ss_hot"])
def test_storage_node_stack(frozen, corners, corner):
    figures = int1.evaluate(frozen, corners[corner])
    tool = figures["stacks"]["storage node"]["total"]
    nfet = built_table("sky130", "nfet_g5v0d10v5", corner)
    pfet = built_table("sky130", "pfet_g5v0d10v5", corner)

    def bias(role, table, units):
        size, spec = frozen.sizes[role], int1.ROLES[role]
        width = size.fingers * table.width
        vgs = gate_voltage(table, size.length, width, units * int1.I, spec.vds, spec.vsb)
        return vgs, vgs - table.at(size.length, width, vgs, spec.vds, spec.vsb)["vth"]

    # the on device at (N + state) I / 2, the off device at the rest and the balanced pair at N I / 2, the gates'
    # common mode held; the tail saturated at N I, and the conveyor, PMOS cascode and PMOS source saturated at
    # N I / 2
    on, _ = bias("memory", nfet, (4 + frozen.state) / 2)
    off, _ = bias("memory", nfet, max(0.05, (4 - frozen.state) / 2))
    balanced, _ = bias("memory", nfet, 2)
    rise = balanced - (on + off) / 2
    total = bias("tail", nfet, 4)[1] + int1.SATURATION_MARGIN + rise + on
    for role in ("conveyor", "pcascode", "psource"):
        total += bias(role, pfet, 2)[1] + int1.SATURATION_MARGIN
    print(f"storage node stack at {corner}: tool {tool:.4f} V, written out {total:.4f} V (tail rise {rise:.3f} V)")
    assert tool == pytest.approx(total, abs=0.05)


def role_points(frozen, corner_name):
    """Overdrive, gm and gamma of the memory, PMOS source and conveyor roles, read from the tables by lookup."""
    points = {}
    for role, device in (("memory", "nfet_g5v0d10v5"), ("psource", "pfet_g5v0d10v5"),
                         ("conveyor", "pfet_g5v0d10v5")):
        table = built_table("sky130", device, corner_name)
        size, spec = frozen.sizes[role], int1.ROLES[role]
        width = size.fingers * table.width
        vgs = gate_voltage(table, size.length, width, spec.current * int1.I, spec.vds, spec.vsb)
        point = table.at(size.length, width, vgs, spec.vds, spec.vsb)
        gamma = table.noise_at(size.length, width, vgs, spec.vds, spec.vsb)["gamma"]
        points[role] = {"dv": vgs - point["vth"], "gm": point["gm"], "gamma": gamma}
    return points


def test_noise_terms_carry_the_tables_points(frozen, corners):
    figures = int1.evaluate(frozen, corners["ff_cold"])
    points = role_points(frozen, "ff_cold")
    memory, source = points["memory"], points["psource"]

    # the tool interpolates sid along the noise grid's 0.1 V gate steps apart from the lookup's cubic, and at the
    # pfet's gamma peak in moderate inversion the two part by 2.4 % (the conveyor at ff_cold: 0.567 and 0.581,
    # with 0.574 from a .noise run at its operating point)
    for role, point in points.items():
        print(f"gamma.{role} at ff_cold: tool {figures['gamma'][role]:.4f}, lookup {point['gamma']:.4f}")
        assert figures["gamma"][role] == pytest.approx(point["gamma"], rel=0.03)
    assert set(figures["gamma"]) == set(int1.ROLES)

    # the pairs of both copiers and the PMOS sources written out: four pair devices, four sources of N I / 2 and
    # two of the conveyor's I, each sampled with the noise bandwidth G / (4 C_s) of OTA1's storage
    band = figures["gm_pair"] / (4 * figures["storage"]["OTA1"])
    kt = 1.380649e-23 * (273.15 - 40)
    pair = 4 * 4 * kt * memory["gamma"] * memory["gm"] * band
    conveyor_source = int1.Size(frozen.sizes["psource"].length, frozen.sizes["psource"].fingers // 2)
    sources = (4 * 4 * kt * source["gamma"] * source["gm"]
               + 2 * float(corners["ff_cold"].point("psource", conveyor_source, 1.0)["sid"])) * band
    tool = figures["noise"]["OTA1"]
    print(f"pairs at ff_cold: tool {tool['pair']:.4g} A^2, written out {pair:.4g} A^2; sources: tool "
          f"{tool['source']:.4g} A^2, written out without the cascodes {sources:.4g} A^2")
    assert tool["pair"] == pytest.approx(pair, rel=0.03)
    assert tool["source"] == pytest.approx(sources, rel=0.03)


def test_noise_is_read_at_the_nearest_noise_grid_voltages():
    built_table("sky130", "pfet_g5v0d10v5", "tt")
    cases = [((1.4, 0.0), (1.0, 0.0)), ((1.6, 0.0), (2.0, 0.0)), ((1.0, 0.25), (1.0, 0.25)),
             ((1.0, 1.25), (1.0, 1.0)), ((0.3, 0.75), (0.5, 0.5))]
    for (vds, vsb), expected in cases:
        model = devices.DeviceModel("sky130", "pfet_g5v0d10v5", "tt", vds, vsb, TABLES)
        print(f"VDS {vds:g} V, VSB {vsb:g} V: noise read at {model.noise_vds:g} V, {model.noise_vsb:g} V")
        assert (model.noise_vds, model.noise_vsb) == expected


def test_noise_where_the_model_gives_none_stops_the_tool():
    built_table("sky130", "nfet_g5v0d10v5", "tt")
    model = devices.DeviceModel("sky130", "nfet_g5v0d10v5", "tt", 0.5, 0.0, TABLES)
    print(f"sid at 2.5 V {float(model.noise(0.5e-6, 2.5)):.4e} A^2/Hz; at 3.2 V the model gives none")
    assert np.isfinite(model.noise(0.5e-6, 2.5))
    with pytest.raises(TableError, match="sid is not defined near vgs = 3.2 V"):
        model.noise(0.5e-6, 3.2)


def test_missing_gamma_stops_evaluate(frozen, monkeypatch):
    monkeypatch.setattr(devices, "LEAST_GM_DENSITY", 1e6)
    corner = int1.Corner("tt", "sky130", TABLES)
    with pytest.raises(TableError, match="no gamma for memory, tail, ncascode, pcascode, psource, conveyor at tt"):
        int1.evaluate(frozen, corner)
    print("a role without gamma stops the figures")


def test_noise_is_worst_cold_and_fast(frozen, corners):
    cold = int1.evaluate(frozen, corners["ff_cold"])
    hot = int1.evaluate(frozen, corners["ss_hot"])

    # eq 9.14 from the tables' overdrives and gammas, the two temperatures and the two storage values, with
    # C = C_s g_ms / G and g_ms = I / dv_s
    def closed_form(corner_name, temp, storage):
        points = role_points(frozen, corner_name)
        memory, source, conveyor = (points[role] for role in ("memory", "psource", "conveyor"))
        dv_s = memory["dv"]
        c_unit = storage * (int1.I / dv_s) / memory["gm"]
        bracket = (16 * memory["gamma"] + source["gamma"] + 25 * source["gamma"] * dv_s / source["dv"]
                   + 8 * conveyor["gamma"] * dv_s / conveyor["dv"]) / (2 / 3)
        return 10 * math.log10(0.85**2 * 128 * c_unit * dv_s**2 / (BOLTZMANN * (temp + KELVIN) * 8 / 3 * bracket))

    expected = closed_form("ff_cold", -40, min(cold["storage"].values())) - \
        closed_form("ss_hot", 85, min(hot["storage"].values()))
    print(f"SNR ff_cold {cold['snr_db']:.3f} dB, ss_hot {hot['snr_db']:.3f} dB: difference "
          f"{cold['snr_db'] - hot['snr_db']:.3f} dB, written out {expected:.3f} dB")
    assert cold["snr_db"] < hot["snr_db"]
    assert cold["snr_db"] - hot["snr_db"] == pytest.approx(expected, abs=0.3)


def figures(snr=72.0, ota1=0.05, ota2=0.05, storage=0.5, output=0.5, idd=85.0, vdd=3.0, conveyor=0.08,
            state=0.1):
    return {"snr_db": snr, "settling_pct": {"OTA1": ota1, "OTA2": ota2},
            "stacks": {"storage node": {"margin": storage}, "OTA output": {"margin": output}},
            "idd_ua": idd, "conveyor_margin": conveyor, "vdd": vdd, "state_margin": state}


def test_limits_just_past_and_just_inside():
    target = int1.SNR_LIMIT_DB + int1.SNR_MARGIN_DB
    supply = int1.SUPPLY_LIMIT_UA * (1 - int1.SUPPLY_MARGIN)
    cases = [
        ("noise", figures(snr=target - 0.01), False), ("noise", figures(snr=target + 0.01), True),
        ("settling", figures(ota1=0.101), False), ("settling", figures(ota2=0.099), True),
        ("supply", figures(idd=supply + 0.1), False), ("supply", figures(idd=supply - 0.1), True),
        ("headroom", figures(output=-0.001), False), ("headroom", figures(storage=0.001), True),
    ]
    for name, values, passes in cases:
        verdict = int1.verdicts(values)[name]
        print(f"{name}: margin {verdict['margin']:+.4g} {verdict['unit']} -> {'pass' if verdict['pass'] else 'fail'}")
        assert verdict["pass"] is passes


def test_conveyor_carries_one_side_of_the_step(frozen, corners):
    # a differential step of 2 I (full-scale input and DAC1) puts I on a side, plus DAC1's common mode of I / 2
    design = int1.Design(frozen.sizes, frozen.c_mim, frozen.c_mim_ota2, frozen.state, 2.0)
    margin = int1.evaluate(design, corners["tt"])["conveyor_margin"]
    print(f"2 I step: conveyor margin {margin:+.3f} of the side current")
    assert margin == pytest.approx(2.0 / 1.5 - 1)
    past = int1.Design(frozen.sizes, frozen.c_mim, frozen.c_mim_ota2, frozen.state, 3.02)
    assert not int1.verdicts(int1.evaluate(past, corners["tt"]))["conveyor"]["pass"]


def test_worse_half_phase_and_tighter_stack_in_both_orders():
    for ota1, ota2, half in ((0.2, 0.05, "OTA1"), (0.05, 0.2, "OTA2")):
        assert int1.verdicts(figures(ota1=ota1, ota2=ota2))["settling"]["half"] == half
    for storage, output, stack in ((0.1, 0.4, "storage node"), (0.4, 0.1, "OTA output")):
        assert int1.verdicts(figures(storage=storage, output=output))["headroom"]["stack"] == stack
    print("the worse half phase and the tighter stack are found in both orders")


def test_binding_constraint_in_both_orders():
    tight = figures(snr=int1.SNR_LIMIT_DB + int1.SNR_MARGIN_DB - 2.0)
    loose = figures(ota1=0.5)
    for order in (("ff_cold", "ss_hot"), ("ss_hot", "ff_cold")):
        values = {"ff_cold": tight, "ss_hot": loose}
        values = {name: values[name] for name in order}
        checks = {name: int1.verdicts(entry) for name, entry in values.items()}
        print(f"order {order}: binding {int1.binding(checks, values)}")
        assert int1.binding(checks, values) == ("noise", "ff_cold")


def test_size_command_errors(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = = sky130\n")
    no_sizing = tmp_path / "no_sizing.toml"
    no_sizing.write_text("\n".join(line for line in DESIGN.read_text().splitlines()
                                   if not line.startswith(("[sizing]", "c_", "state", "step", "gap", "degeneration"))))
    short_study = tmp_path / "loop_study.toml"
    short_study.write_text("osr = 128\namplitude = 0.85\nint1_peak = 3.2\nint2_peak = 3.9\n")
    cases = [
        (["--check", DESIGN, "--corner", "nocorner"], "unknown corner 'nocorner'"),
        (["--check", DESIGN, "--corner", "tt", "--tables", tmp_path / "empty"], "no table for corner tt"),
        (["--check", garbled], "not valid TOML"),
        (["--check", no_sizing], "no [sizing] table"),
        (["--loop", tmp_path / "missing.toml"], "no loop study"),
        (["--loop", short_study], "int1_step_into_peak: missing or not a number"),
    ]
    for arguments, message in cases:
        result = run_bigcopier("size", *arguments)
        print(f"{message}: exit {result.returncode}")
        assert result.returncode != 0, result.stdout
        assert message in result.stderr, result.stderr
        assert "Traceback" not in result.stderr


def test_check_prints_every_figure():
    result = run_bigcopier("size", "--check", DESIGN, "--corner", "ss_cold", "--tables", TABLES)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    for name in ("snr_db", "settling_error_pct", "idd_ua", "headroom_v.storage_node", "headroom_v.OTA_output"):
        assert np.isfinite(float(printed[name]))
    for role in int1.ROLES:
        assert 0.3 < float(printed[f"gamma.{role}"]) < 3.0


@pytest.mark.xfail(reason="seen: size --freeze searches the folded pair of thick-oxide devices and picks a memory "
                          "device of L = 2 um, while the frozen A22 carries the native stack of eight 0.9 um "
                          "fingers (7.2 um), which the search of the default topology cannot pick")
def test_frozen_design_carries_the_sizes_of_the_tool(tmp_path):
    result = run_bigcopier("size", "--build", tmp_path, "--design", tmp_path / "frozen.toml", "--freeze",
                           "--tables", TABLES)
    print(result.stdout.splitlines()[0] if result.stdout else result.stderr)
    assert result.returncode == 0, result.stderr
    fresh = design_from_file(load_design(tmp_path / "frozen.toml"))
    committed = design_from_file(load_design(DESIGN))
    for role in int1.ROLES:
        print(f"{role}: committed {committed.sizes[role]}, fresh {fresh.sizes[role]}")
        assert fresh.sizes[role] == committed.sizes[role]
    assert fresh.c_mim == pytest.approx(committed.c_mim, rel=1e-4)
    assert (tmp_path / "sky130" / "int1" / "sizing_report.txt").is_file()


def test_pair_slope_of_a_square_law_pair():
    # gm goes as the square root of the current; a pair holding 3.2 I of a 4 I tail keeps 0.67 of its slope
    balanced = int1.pair_slope(math.sqrt(0.5), math.sqrt(0.5))
    held = int1.pair_slope(math.sqrt(0.1), math.sqrt(0.9))
    print(f"square-law pair at 3.2 I of 4 I: {held / balanced:.4f} of the balanced slope")
    assert held / balanced == pytest.approx(0.671, abs=0.002)
    assert int1.pair_slope(math.sqrt(0.9), math.sqrt(0.1)) == pytest.approx(held)


def test_settling_error_at_ss_hot_written_out(frozen, corners):
    figures = int1.evaluate(frozen, corners["ss_hot"])
    table = built_table("sky130", "nfet_g5v0d10v5", "ss_hot")
    size, spec = frozen.sizes["memory"], int1.ROLES["memory"]
    width = size.fingers * table.width

    # the tail mirrors the reference diode at I, the diode's drain at its gate and the tail's at 0.5 V
    diode = frozen.bus.reference
    reference = gate_diode(table, diode.length, diode.fingers * table.width * frozen.bus.references, int1.I)
    tail = table.at(frozen.sizes["tail"].length, frozen.sizes["tail"].fingers * table.width, reference, 0.5)["id"]
    print(f"tail at ss_hot: {tail / int1.I:.4f} I written out, {figures['tail_units']:.4f} I by the tool")
    assert figures["tail_units"] == pytest.approx(tail / int1.I, rel=1e-4)

    # the pair devices at (tail - s) / 2 and (tail + s) / 2, written out from the table
    slopes = []
    for units in ((tail / int1.I - frozen.state) / 2, (tail / int1.I + frozen.state) / 2):
        vgs = gate_voltage(table, size.length, width, units * int1.I, spec.vds, spec.vsb)
        slopes.append(table.at(size.length, width, vgs, spec.vds, spec.vsb)["gm"])
    slope = 2 * slopes[0] * slopes[1] / (slopes[0] + slopes[1])
    window = 1 / (2 * 2.048e6) - 10e-9

    # OTA1's storage: its MIM at high passives (2.23 fF/um2 against 2 nominal) and the memory gates at balance
    vgs = gate_voltage(table, size.length, width, spec.current * int1.I, spec.vds, spec.vsb)
    storage = frozen.c_mim * 2.23 / 2.0 + table.at(size.length, width, vgs, spec.vds, spec.vsb)["cgg"]
    single_pole = 100 * math.exp(-window * slope / storage)
    print(f"OTA1 at ss_hot: end-state slope {figures['slope'] * 1e6:.3f} uS by the tool, {slope * 1e6:.3f} uS "
          f"written out")
    assert figures["slope"] == pytest.approx(slope, rel=0.02)

    # the step from (s - step) I into s I along the pair's own current, on a plain grid of the current
    coarse = np.linspace(frozen.state - frozen.step, frozen.state, 21) * int1.I
    coarse_voltage = [gate_voltage(table, size.length, width, (tail + value) / 2, spec.vds, spec.vsb)
                      - gate_voltage(table, size.length, width, (tail - value) / 2, spec.vds, spec.vsb)
                      for value in coarse]
    current = np.linspace(coarse[0], coarse[-1], 200001)[:-1]
    voltage = np.interp(current, coarse, coarse_voltage)
    remaining = frozen.state * int1.I - current
    time = np.concatenate([[0.0], np.cumsum(storage * np.diff(voltage) / remaining[1:])])
    expected = 100 * np.interp(window, time, remaining) / (frozen.step * int1.I)
    print(f"OTA1 at ss_hot: tool {figures['settling_pct']['OTA1']:.4f} %, written out {expected:.4f} %, single "
          f"pole of the end state {single_pole:.4f} %")
    assert figures["settling_pct"]["OTA1"] == pytest.approx(expected, rel=0.05)
    assert figures["settling_pct"]["OTA1"] < single_pole


def gate_diode(table, length, width, current):
    """VGS of a diode, drain at gate, carrying current, by bisection on the table lookup."""
    low, high = float(table.axes["vgs"][0]), float(table.axes["vgs"][-1])
    for _ in range(40):
        middle = (low + high) / 2
        if table.at(length, width, middle, middle)["id"] < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_mirrored_current_written_out():
    table = built_table("sky130", "nfet_g5v0d10v5", "tt")
    diode, output = int1.Size(2.0e-6, 2), int1.Size(2.0e-6, 8)
    vgs = gate_diode(table, diode.length, 2 * table.width, int1.I)
    print(f"reference diode at tt: {vgs:.4f} V for I")
    for vds in (0.3, 0.5, 1.0):
        hand = table.at(output.length, 8 * table.width, vgs, vds)["id"]
        tool = settle.mirrored_current(table, diode, int1.I, output, vds)
        print(f"  8 fingers at {vds} V: {tool / int1.I:.4f} I by the tool, {hand / int1.I:.4f} I written out")
        assert tool == pytest.approx(hand, rel=1e-5)

    # the same fingers at the diode's own drain voltage carry its current; lower drains carry less
    assert settle.mirrored_current(table, diode, int1.I, diode, vgs) == pytest.approx(int1.I, rel=1e-5)
    assert settle.mirrored_current(table, diode, int1.I, output, 0.3) < \
        settle.mirrored_current(table, diode, int1.I, output, 0.5) < 4 * int1.I


def test_mirrored_current_refuses_what_the_table_does_not_hold():
    table = built_table("sky130", "nfet_g5v0d10v5", "tt")
    diode, output = int1.Size(2.0e-6, 2), int1.Size(2.0e-6, 8)
    highest = float(table.axes["vds"][-1])
    settle.mirrored_current(table, diode, int1.I, output, highest)
    for current, vds in ((0.0, 0.5), (-int1.I, 0.5), (int1.I, highest + 0.01), (int1.I, -0.01), (1.0, 0.5)):
        print(f"diode current {current:g} A, output drain {vds:g} V: refused")
        with pytest.raises(TableError):
            settle.mirrored_current(table, diode, current, output, vds)


def test_tail_mirrors_its_own_unit(frozen, corners):
    # the tail's own fingers at N I set the same gate as the reference's two fingers at I
    corner = corners["tt"]
    tail = frozen.sizes["tail"]
    own = int1.tail_current(frozen, corner)
    reference = corner.mirrored("tail", int1.Size(tail.length, tail.fingers // int1.N), tail, int1.ROLES["tail"].vds)
    print(f"tail of {tail.fingers} fingers at tt: {own / int1.I:.4f} I from its own unit, "
          f"{reference / int1.I:.4f} I from a quarter of it at I")
    assert own == pytest.approx(reference, rel=1e-6)

    # a tail at another length than the bus's reference still carries a few percent under N I
    longer = dataclasses.replace(frozen, sizes=dict(frozen.sizes, tail=int1.Size(6.0e-6, tail.fingers)))
    current = int1.tail_current(longer, corner) / int1.I
    print(f"the same tail at L = 6 um: {current:.4f} I")
    assert 0.9 * int1.N < current < int1.N


def test_supply_at_tt_is_the_branch_sum(frozen, corners):
    figures = int1.evaluate(frozen, corners["tt"])
    # 15 I of core, the 5 uA reference and five branches of I / 8 at 3.3 V
    print(f"IDD at tt: {figures['idd_ua']:.3f} uA")
    assert figures["idd_ua"] == pytest.approx(15 * 5 + 5 + 5 * 5 / 8, abs=1e-6)
