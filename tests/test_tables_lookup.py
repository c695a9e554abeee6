# Device table lookups against second simulations and closed-form checks

import json
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from bigcopier.kits import load_kit
from bigcopier.spice import read_raw
from bigcopier.tables import TableError, lookup
from helpers import TABLE_DEVICES, TABLES, built_table, gate_voltage, run_bigcopier

PDK_ROOT = os.environ.get("PDK_ROOT", "")

# an off-grid point per device: three fingers of the table width, L between grid lengths, and VGS, VDS and
# VSB between grid voltages, in moderate to strong inversion
OFF_GRID = {
    "nfet_g5v0d10v5": {"fingers": 3, "l": 1.37, "vgs": 1.113, "vds": 1.234, "vsb": 0.37},
    "pfet_g5v0d10v5": {"fingers": 3, "l": 1.37, "vgs": 1.287, "vds": 1.234, "vsb": 0.37},
    "sg13_hv_nmos": {"fingers": 3, "l": 1.37, "vgs": 0.913, "vds": 1.234, "vsb": 0.37},
    "sg13_hv_pmos": {"fingers": 3, "l": 1.37, "vgs": 0.963, "vds": 1.234, "vsb": 0.37},
}


def op_deck(kit_name, device, corner_process, temperature, fingers, length, vgs, vds, vsb, analysis="op"):
    """A deck of its own for one device, written out here so that it does not share the sweep template."""
    kit = load_kit(kit_name)
    spec = kit.TABLE_DEVICES[device]
    sign = 1 if spec["polarity"] == "n" else -1
    lines = [f"* second simulation of {device}",
             f".lib {PDK_ROOT}/{kit.MODEL_LIBRARY} {kit.MODEL_SECTIONS[corner_process]}",
             f".temp {temperature}",
             f"vg g 0 dc {sign * vgs} ac 1",
             f"vd d 0 dc {sign * vds} ac 0",
             f"vb b 0 {-sign * vsb}"]
    for finger in range(fingers):
        lines.append(kit.INSTANCE.format(name=f"x{finger}", drain="d", gate="g", source="0", bulk="b",
                                         subckt=spec["subckt"], w=spec["width"], l=length))
    inner = "@" + spec["inner"].format(instance="x0")
    if analysis == "op":
        control = ["op", f"print i(vd) {inner}[gm]"]
    else:
        # the gate driven, then the drain
        control = ["ac lin 1 1e6 1e6", "let gate_driven = imag(i(vg))", "print gate_driven",
                   "alter vg acmag = 0", "alter vd acmag = 1",
                   "ac lin 1 1e6 1e6", "let drain_driven = imag(i(vg))", "print drain_driven"]
    return "\n".join(lines + [".control", "set num_threads=1", *control, ".endc", ".end", ""])


def noise_deck(kit_name, device, corner_process, temperature, fingers, length, vgs, vds, vsb, frequency):
    """A lone device whose whole output noise is read at one frequency, apart from the table's summed generators."""
    kit = load_kit(kit_name)
    spec = kit.TABLE_DEVICES[device]
    sign = 1 if spec["polarity"] == "n" else -1
    lines = [f"* lone noise run of {device}",
             f".lib {PDK_ROOT}/{kit.MODEL_LIBRARY} {kit.MODEL_SECTIONS[corner_process]}",
             f".temp {temperature}",
             f"vg g 0 dc {sign * vgs} ac 1",
             f"vd d 0 dc {sign * vds}",
             f"vb b 0 {-sign * vsb}",
             "vam d sensed 0",
             "hout out 0 vam 1"]
    for finger in range(fingers):
        lines.append(kit.INSTANCE.format(name=f"x{finger}", drain="sensed", gate="g", source="0", bulk="b",
                                         subckt=spec["subckt"], w=spec["width"], l=length))
    control = [f"noise v(out) vg lin 1 {frequency:g} {frequency:g}", "setplot noise1", "print onoise_spectrum"]
    return "\n".join(lines + [".control", "set num_threads=1", *control, ".endc", ".end", ""])


def run_deck(folder, kit_name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    kit = load_kit(kit_name)
    (folder / ".spiceinit").write_text("".join(line.format(pdk_root=PDK_ROOT) + "\n" for line in kit.SPICEINIT))
    (folder / "deck.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\S+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE))
    return {name.lower(): float(value) for name, value in values.items()}


@pytest.mark.parametrize("kit,device", TABLE_DEVICES, ids=[device for _, device in TABLE_DEVICES])
def test_lookup_agrees_with_a_second_simulation(tmp_path, kit, device):
    point = OFF_GRID[device]
    table = built_table(kit, device, "tt")
    width = point["fingers"] * table.width
    looked_up = table.at(point["l"] * 1e-6, width, point["vgs"], point["vds"], point["vsb"])
    deck = op_deck(kit, device, "tt", 27, point["fingers"], point["l"], point["vgs"], point["vds"], point["vsb"], "op")
    simulated = run_deck(tmp_path, kit, deck)
    current = abs(simulated["i(vd)"])
    gm = point["fingers"] * next(value for name, value in simulated.items() if name.endswith("[gm]"))
    print(f"{device}: id {looked_up['id']:.4e} against {current:.4e} A, gm {looked_up['gm']:.4e} against {gm:.4e} S")
    assert looked_up["id"] == pytest.approx(current, rel=0.02)
    assert looked_up["gm"] == pytest.approx(gm, rel=0.02)


@pytest.mark.parametrize("kit,device", TABLE_DEVICES, ids=[device for _, device in TABLE_DEVICES])
def test_gate_capacitances_agree_with_an_ac_simulation(tmp_path, kit, device):
    table = built_table(kit, device, "tt")
    bias = {"length": 1.0e-6, "width": table.width, "vgs": 1.5, "vds": 1.5, "vsb": 0.0}
    looked_up = table.at(**bias)
    omega = 2 * np.pi * 1e6
    simulated = run_deck(tmp_path, kit, op_deck(kit, device, "tt", 27, 1, 1.0, 1.5, 1.5, 0.0, "ac"))

    # the gate source delivers j w cgg with the gate driven, and takes j w cgd with the drain driven
    cgg = -simulated["gate_driven"] / omega
    cgd = simulated["drain_driven"] / omega
    print(f"{device}: cgg {looked_up['cgg']:.4e} against {cgg:.4e} F, cgd {looked_up['cgd']:.4e} against {cgd:.4e} F")
    assert looked_up["cgg"] == pytest.approx(cgg, rel=0.02)
    assert looked_up["cgd"] == pytest.approx(cgd, rel=0.02)
    assert 0 < looked_up["cgs"] and looked_up["cgs"] + looked_up["cgd"] < looked_up["cgg"]


@pytest.mark.parametrize("kit,device", TABLE_DEVICES, ids=[device for _, device in TABLE_DEVICES])
def test_stored_gm_is_the_slope_of_the_stored_current(kit, device):
    table = built_table(kit, device, "tt")
    length = int(np.flatnonzero(np.isclose(table.axes["length"], 1e-6))[0])
    bulk = int(np.flatnonzero(np.isclose(table.axes["vsb"], 0.5))[0])
    gate = int(np.flatnonzero(np.isclose(table.axes["vgs"], 1.5))[0])
    drain = int(np.flatnonzero(np.isclose(table.axes["vds"], 2.0))[0])
    current = table.data["id"][length]
    step_gate = table.axes["vgs"][gate + 1] - table.axes["vgs"][gate - 1]
    step_drain = table.axes["vds"][drain + 1] - table.axes["vds"][drain - 1]
    step_bulk = table.axes["vsb"][bulk + 1] - table.axes["vsb"][bulk - 1]
    slopes = {
        "gm": (current[bulk, gate + 1, drain] - current[bulk, gate - 1, drain]) / step_gate,
        "gds": (current[bulk, gate, drain + 1] - current[bulk, gate, drain - 1]) / step_drain,
        "gmb": -(current[bulk + 1, gate, drain] - current[bulk - 1, gate, drain]) / step_bulk,
    }
    for name, slope in slopes.items():
        stored = table.data[name][length, bulk, gate, drain]
        print(f"{device}: {name} {stored:.4e} against a central difference of {slope:.4e}")
        assert stored == pytest.approx(slope, rel=0.02)


@pytest.mark.parametrize("kit,device", TABLE_DEVICES, ids=[device for _, device in TABLE_DEVICES])
def test_corners_order_the_current(kit, device):
    """In strong inversion ss gives less current than tt and tt less than ff, hot or cold."""
    bias = {"length": 1e-6, "vgs": 2.5, "vds": 2.0, "vsb": 0.0}
    current = {corner: built_table(kit, device, corner).at(width=built_table(kit, device, corner).width, **bias)["id"]
               for corner in ("ss_hot", "tt", "ff_cold", "ss_cold", "ff_hot_low")}
    print(f"{device}: " + ", ".join(f"{corner} {value * 1e6:.1f} uA" for corner, value in current.items()))
    assert current["ss_hot"] < current["tt"] < current["ff_cold"]
    assert current["ss_cold"] < current["ff_cold"]
    assert current["ss_hot"] < current["ff_hot_low"]


def test_ordering_check_catches_swapped_corners():
    kit, device = TABLE_DEVICES[0]
    bias = {"length": 1e-6, "vgs": 2.5, "vds": 2.0, "vsb": 0.0}
    slow = built_table(kit, device, "ss_hot")
    fast = built_table(kit, device, "ff_cold")
    print("checking that ss_hot and ff_cold are told apart in both orders")
    assert slow.at(width=slow.width, **bias)["id"] < fast.at(width=fast.width, **bias)["id"]
    assert not fast.at(width=fast.width, **bias)["id"] < slow.at(width=slow.width, **bias)["id"]


@pytest.mark.parametrize("kit,device", TABLE_DEVICES, ids=[device for _, device in TABLE_DEVICES])
def test_gm_id_lookup_returns_to_its_gate_voltage(kit, device):
    table = built_table(kit, device, "tt")
    point = table.at(1e-6, table.width, 1.3, 1.5, 0.25)
    gm_id = point["gm"] / point["id"]
    vgs = table.vgs_for_gm_id(gm_id, 1e-6, 1.5, 0.25)
    figures = table.at_gm_id(gm_id, 1e-6, 1.5, 0.25)
    print(f"{device}: gm/ID {gm_id:.3f} 1/V at 1.3 V gives back {vgs:.4f} V, gm/gds {figures['gm_gds']:.1f}")
    assert vgs == pytest.approx(1.3, abs=2e-3)
    assert figures["id_per_width"] == pytest.approx(point["id"] / table.width, rel=0.01)
    assert figures["gm_gds"] == pytest.approx(point["gm"] / point["gds"], rel=0.01)


def test_tables_record_their_origin():
    table = built_table("sky130", "nfet_g5v0d10v5", "ss_cold")
    print(f"metadata: {table.meta}")
    assert table.meta["kit"] == "sky130"
    assert table.meta["process"] == "ss" and table.meta["temperature"] == -40
    assert table.meta["model_file"].endswith("sky130.lib.spice")
    assert table.meta["ngspice"].startswith("ngspice-")
    assert table.axes["vgs"][0] == 0 and table.axes["vgs"][-1] == pytest.approx(3.6)
    assert np.max(np.diff(table.axes["vgs"])) <= 0.025 + 1e-9
    assert table.axes["vds"][-1] == pytest.approx(3.6)
    assert len(table.axes["vsb"]) >= 4 and table.axes["vsb"][-1] == pytest.approx(1.5)
    assert table.axes["length"][0] == pytest.approx(0.5e-6) and table.axes["length"][-1] == pytest.approx(8e-6)


# Limits of the grid: the edge itself answers, a step past it stops
EDGES = [
    ("vgs", 3.6, 3.601),
    ("vgs", 0.0, -0.001),
    ("vds", 3.6, 3.601),
    ("vsb", 1.5, 1.501),
    ("vsb", 0.0, -0.001),
    ("length", 0.5e-6, 0.495e-6),
    ("length", 8e-6, 8.01e-6),
]


@pytest.mark.parametrize("name,edge,past", EDGES, ids=[f"{name}-{past}" for name, _, past in EDGES])
def test_grid_edges(name, edge, past):
    table = built_table("sky130", "nfet_g5v0d10v5", "tt")
    bias = {"length": 1e-6, "width": table.width, "vgs": 1.2, "vds": 1.5, "vsb": 0.0}
    print(f"{name} = {edge:g} answers, {name} = {past:g} stops")
    assert np.isfinite(table.at(**{**bias, name: edge})["id"])
    with pytest.raises(TableError, match=rf"{name} = {past:g} .*outside the swept grid"):
        table.at(**{**bias, name: past})


def test_width_must_be_whole_fingers():
    table = built_table("sky130", "pfet_g5v0d10v5", "tt")
    print("a single 2.6 um device is refused, three 2 um fingers answer")
    with pytest.raises(TableError, match="not a whole number of fingers"):
        table.at(1e-6, 2.6e-6, 1.5, 1.5)
    single = table.at(1e-6, table.width, 1.5, 1.5)["id"]
    assert table.at(1e-6, 3 * table.width, 1.5, 1.5)["id"] == pytest.approx(3 * single)


def test_gm_id_outside_the_swept_range_stops():
    table = built_table("sky130", "nfet_g5v0d10v5", "tt")
    print("gm/ID = 60 1/V is beyond weak inversion and stops")
    with pytest.raises(TableError, match="gm_id = 60 1/V is outside the swept range"):
        table.vgs_for_gm_id(60, 1e-6, 1.5)


LOOKUP = ["lookup", "--kit", "sky130", "--device", "nfet_g5v0d10v5", "--corner", "tt", "--length", "1u",
          "--width", "2u", "--vgs", "1.2", "--vds", "1.5"]


def test_lookup_command_prints_si_values():
    built_table("sky130", "nfet_g5v0d10v5", "tt")
    result = run_bigcopier(*LOOKUP, "--vsb", "0.3", "--tables", TABLES)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    for name in ("id", "gm", "gds", "vth", "vdsat", "cgg"):
        assert float(printed[name]) > 0
    assert 0.5 < float(printed["vth"]) < 1.2
    assert 1e-16 < float(printed["cgg"]) < 1e-13


def replace(arguments, option, value):
    arguments = list(arguments)
    arguments[arguments.index(option) + 1] = value
    return arguments


def test_lookup_command_errors(tmp_path):
    built_table("sky130", "nfet_g5v0d10v5", "tt")
    only_tt = tmp_path / "only_tt"
    (only_tt / "sky130").mkdir(parents=True)
    shutil.copy(TABLES / "sky130" / "nfet_g5v0d10v5-tt.npz", only_tt / "sky130")
    truncated = tmp_path / "truncated"
    (truncated / "sky130").mkdir(parents=True)
    whole = (TABLES / "sky130" / "nfet_g5v0d10v5-tt.npz").read_bytes()
    (truncated / "sky130" / "nfet_g5v0d10v5-tt.npz").write_bytes(whole[: len(whole) // 2])

    cases = [
        (replace(LOOKUP, "--kit", "nokit") + ["--tables", TABLES], "unknown kit 'nokit'"),
        (replace(LOOKUP, "--corner", "nocorner") + ["--tables", TABLES], "unknown corner 'nocorner'"),
        (replace(LOOKUP, "--corner", "ss_cold") + ["--tables", only_tt], "nfet_g5v0d10v5-ss_cold.npz: no table for corner ss_cold"),
        (replace(LOOKUP, "--vgs", "3.7") + ["--tables", TABLES], "nfet_g5v0d10v5-tt.npz: vgs = 3.7 V is outside the swept grid"),
        (LOOKUP + ["--tables", truncated], "nfet_g5v0d10v5-tt.npz: unreadable table"),
        (replace(LOOKUP, "--device", "nodevice") + ["--tables", TABLES], "unknown device 'nodevice' on kit sky130"),
        (replace(LOOKUP, "--vds", "1.5x") + ["--tables", TABLES], "not a number"),
    ]
    for arguments, message in cases:
        result = run_bigcopier(*arguments)
        print(f"{message}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
        assert result.returncode != 0
        assert message in result.stderr
        assert "Traceback" not in result.stderr


@pytest.mark.parametrize("kit,device", TABLE_DEVICES, ids=[device for _, device in TABLE_DEVICES])
def test_every_corner_and_crossing_reads_its_own_table(kit, device):
    from bigcopier.corners import CORNERS

    for corner in CORNERS.values():
        table = built_table(kit, device, corner.name)
        print(f"{device} at {corner.name}: {table.meta['process']}, {table.meta['temperature']} C")
        assert (table.meta["process"], table.meta["temperature"]) == (corner.process, corner.temp)
        assert np.isfinite(table.at(1e-6, table.width, 1.5, 1.5, 0.0)["id"])


# Saturated grid points of the noise part; the lone run reads its whole output at 1 GHz, where flicker noise
# of a 2 um long device is below 1 % of its thermal noise
NOISE_POINTS = [
    ("sky130", "nfet_g5v0d10v5", {"fingers": 1, "l": 2.0, "vgs": 1.4, "vds": 1.0, "vsb": 0.0}),
    ("sky130", "pfet_g5v0d10v5", {"fingers": 2, "l": 2.0, "vgs": 1.5, "vds": 2.0, "vsb": 0.0}),
]


@pytest.mark.parametrize("kit,device,point", NOISE_POINTS, ids=[device for _, device, _ in NOISE_POINTS])
def test_sid_agrees_with_a_lone_noise_run(tmp_path, kit, device, point):
    table = built_table(kit, device, "tt")
    width = point["fingers"] * table.width
    looked_up = table.noise_at(point["l"] * 1e-6, width, point["vgs"], point["vds"], point["vsb"])
    deck = noise_deck(kit, device, "tt", 27, point["fingers"], point["l"], point["vgs"], point["vds"], point["vsb"],
                      1e9)
    simulated = run_deck(tmp_path, kit, deck)["onoise_spectrum"] ** 2
    print(f"{device}: sid {looked_up['sid']:.4e} A^2/Hz from the table, {simulated:.4e} A^2/Hz from a lone run "
          f"at 1 GHz, gamma {looked_up['gamma']:.3f}")
    assert looked_up["sid"] == pytest.approx(simulated, rel=0.05)


# The kit's channel noise against eq 9.1's 2/3: a saturated nfet_g5v0d10v5 of W/L = 2/2 um at 14.5 uA and a
# pfet_g5v0d10v5 of 4/2 um at 6 uA
GAMMA_RANGES = [
    ("nfet_g5v0d10v5", 1, 14.5e-6, (1.2, 1.5)),
    ("pfet_g5v0d10v5", 2, 6e-6, (0.45, 0.7)),
]


@pytest.mark.parametrize("device,fingers,current,limits", GAMMA_RANGES, ids=[row[0] for row in GAMMA_RANGES])
def test_gamma_of_a_saturated_device(device, fingers, current, limits):
    table = built_table("sky130", device, "tt")
    width = fingers * table.width
    for vds in (1.0, 2.0):
        vgs = gate_voltage(table, 2e-6, width, current, vds, 0.0)
        point = table.at(2e-6, width, vgs, vds, 0.0)
        assert vds > point["vdsat"] + 0.1
        gamma = table.noise_at(2e-6, width, vgs, vds, 0.0)["gamma"]
        print(f"{device} at {current * 1e6:g} uA, VDS = {vds:g} V: VGS {vgs:.3f} V, gamma {gamma:.3f}")
        assert limits[0] < gamma < limits[1]


def test_gamma_is_sid_over_4ktgm_at_a_grid_point():
    table = built_table("sky130", "nfet_g5v0d10v5", "tt")
    grid = table.noise_axes
    length, bulk, gate, drain = (int(np.flatnonzero(np.isclose(grid[axis], value))[0])
                                 for axis, value in (("length", 2e-6), ("vsb", 0.25), ("vgs", 1.3), ("vds", 1.0)))
    stored = table.noise["sid"][length, bulk, gate, drain], table.noise["gamma"][length, bulk, gate, drain]
    looked_up = table.noise_at(2e-6, table.width, 1.3, 1.0, 0.25)
    gm = table.at(2e-6, table.width, 1.3, 1.0, 0.25)["gm"]
    written_out = stored[0] / (4 * 1.380649e-23 * (27 + 273.15) * gm)
    print(f"sid {stored[0]:.4e} stored, {looked_up['sid']:.4e} looked up; gamma {stored[1]:.4f} stored, "
          f"{looked_up['gamma']:.4f} looked up, {written_out:.4f} written out")
    assert looked_up["sid"] == pytest.approx(stored[0], rel=1e-6)
    assert stored[1] == pytest.approx(written_out, rel=1e-3)
    assert looked_up["gamma"] == pytest.approx(written_out, rel=1e-3)
    assert table.noise_frequency == pytest.approx(1e5)


def test_gamma_floor_just_past_and_just_inside(monkeypatch):
    table = built_table("sky130", "nfet_g5v0d10v5", "tt")
    gm = table.at(2e-6, table.width, 0.6, 1.0, 0.0)["gm"]
    for factor, defined in ((0.999, True), (1.001, False)):
        monkeypatch.setattr(lookup, "LEAST_GM_DENSITY", factor * gm / table.width)
        gamma = table.noise_at(2e-6, table.width, 0.6, 1.0, 0.0)["gamma"]
        print(f"floor at {factor:g} of gm = {gm:.3e} S: gamma {gamma:.4f}")
        assert bool(np.isfinite(gamma)) is defined
    stored = table.noise["gamma"][:, :, 0, :]
    print(f"at VGS = 0 every stored gamma is nan: {bool(np.all(np.isnan(stored)))}")
    assert np.all(np.isnan(stored))


# Limits of the noise grid, which is narrower than the DC grid in VDS and VSB
NOISE_EDGES = [
    ("vds", 0.5, 0.499),
    ("vds", 3.0, 3.001),
    ("vsb", 1.0, 1.001),
    ("vsb", 0.0, -0.001),
]


@pytest.mark.parametrize("name,edge,past", NOISE_EDGES, ids=[f"{name}-{past}" for name, _, past in NOISE_EDGES])
def test_noise_grid_edges(name, edge, past):
    table = built_table("sky130", "nfet_g5v0d10v5", "tt")
    bias = {"length": 1e-6, "width": table.width, "vgs": 1.2, "vds": 1.5, "vsb": 0.0}
    print(f"noise at {name} = {edge:g} answers, {name} = {past:g} stops")
    assert np.isfinite(table.noise_at(**{**bias, name: edge})["sid"])
    with pytest.raises(TableError, match=rf"nfet_g5v0d10v5-tt.npz: {name} = {past:g} .*outside the noise grid"):
        table.noise_at(**{**bias, name: past})


def test_noise_where_the_model_gives_none_stops():
    # the kit's BSIM4 noise is not a number in deep triode at VDS = 0.5 V and VGS above 3 V for the short lengths
    table = built_table("sky130", "nfet_g5v0d10v5", "tt")
    print(f"{table.meta['noise_undefined']} grid points without noise")
    assert table.meta["noise_undefined"] > 0
    with pytest.raises(TableError, match="sid is not defined at vgs = 3.5 V"):
        table.noise_at(0.5e-6, table.width, 3.5, 0.5, 0.0)


def test_lookup_command_prints_the_noise():
    built_table("sky130", "nfet_g5v0d10v5", "tt")
    result = run_bigcopier(*LOOKUP, "--tables", TABLES)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert 1e-26 < float(printed["sid"]) < 1e-22
    assert 0.5 < float(printed["gamma"]) < 2.0

    result = run_bigcopier(*replace(LOOKUP, "--vds", "0.4"), "--tables", TABLES)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "nfet_g5v0d10v5-tt.npz: vds = 0.4 V is outside the noise grid" in result.stderr
    assert "Traceback" not in result.stderr


def rewritten(tmp_path, source, change):
    """A copy of a table with some arrays changed or left out, under the table layout load_table expects."""
    with np.load(source) as archive:
        arrays = {name: archive[name] for name in archive.files}
    change(arrays)
    target = tmp_path / "sky130" / source.name
    target.parent.mkdir(parents=True, exist_ok=True)
    np.savez(target, **arrays)
    return target


def test_table_without_the_noise_part_stops(tmp_path):
    built_table("sky130", "nfet_g5v0d10v5", "tt")
    source = TABLES / "sky130" / "nfet_g5v0d10v5-tt.npz"
    cases = [
        ("no_sid", lambda arrays: arrays.pop("sid"), "no noise part (no sid); rebuild with make tables"),
        ("no_axes", lambda arrays: [arrays.pop(name) for name in ("noise_vds", "noise_vsb")],
         "no noise part (no noise_vsb, noise_vds); rebuild with make tables"),
        ("short_sid", lambda arrays: arrays.update(sid=arrays["sid"][:, :, :-1]), "sid has shape"),
        ("garbled_axis", lambda arrays: arrays.update(noise_vds=np.array([0.5, np.nan, 2.0, 3.0])),
         "noise_vds axis is not rising"),
        ("garbled_frequency", lambda arrays: arrays.update(noise_frequency=np.array([1e4, 1e5])),
         "noise_frequency is not one number"),
    ]
    for name, change, message in cases:
        path = rewritten(tmp_path / name, source, change)
        print(f"{name}: refused with {message!r}")
        with pytest.raises(TableError, match=re.escape(message)):
            lookup.Table(path)
        result = run_bigcopier(*LOOKUP, "--tables", tmp_path / name)
        assert result.returncode != 0 and message in result.stderr


# Native tables: the single finger down to a negative gate voltage, and stacks of 0.9 um fingers read at
# their total length
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"


def native_deck(process, temperature, fingers, count, length, vgs, vds, vsb, control, extra=(), drain="d"):
    """fingers parallel stacks of count native fingers, 2 um wide, written out apart from the sweep decks; the
    bottom finger of each stack sits on the source s and the top one on drain."""
    kit = load_kit("sky130")
    lines = [f"* second simulation of {count}-finger native stacks",
             f".lib {PDK_ROOT}/{kit.MODEL_LIBRARY} {kit.MODEL_SECTIONS[process]}",
             f".temp {temperature}",
             f"vg g 0 dc {vgs} ac 0",
             f"vd d 0 dc {vds} ac 0",
             "vs s 0 dc 0 ac 0",
             f"vb b 0 dc {-vsb} ac 0",
             *extra]
    for stack in range(fingers):
        nodes = ["s", *(f"n{stack}_{finger}" for finger in range(1, count)), drain]
        lines += [f"x{stack}_{finger} {nodes[finger + 1]} g {nodes[finger]} b {NATIVE} w=2 l={length}"
                  for finger in range(count)]
    return "\n".join(lines + [".control", "set num_threads=1", *control, ".endc", ".end", ""])


def native_inner(stack, finger, quantity):
    return f"@m.x{stack}_{finger}.m{NATIVE}[{quantity}]"


@pytest.mark.parametrize("device", ["nfet_03v3_nvt", "nfet_03v3_nvt_stack"])
def test_native_tables_at_every_corner(device):
    from bigcopier.corners import CORNERS

    for corner in CORNERS.values():
        table = built_table("sky130", device, corner.name)
        print(f"{device} at {corner.name}: {table.meta['process']}, {table.meta['temperature']} C, "
              f"lengths {np.round(table.axes['length'] * 1e6, 3).tolist()} um")
        assert (table.meta["process"], table.meta["temperature"]) == (corner.process, corner.temp)
        assert table.axes["vgs"][0] == pytest.approx(-0.5) and table.axes["vgs"][-1] == pytest.approx(3.6)
        assert np.allclose(table.axes["vsb"], [0, 0.25, 0.5, 0.75])
        assert table.noise_axes["vgs"][0] == pytest.approx(-0.5)
        assert np.allclose(table.noise_axes["vsb"], [0, 0.25, 0.5, 0.75])
        assert np.isfinite(table.at(table.axes["length"][-1], table.width, -0.5, 1.5, 0.75)["id"])
    lengths = {"nfet_03v3_nvt": [0.5, 0.6, 0.7, 0.8, 0.9], "nfet_03v3_nvt_stack": [0.9, 1.8, 2.7, 3.6, 5.4, 7.2]}
    assert np.allclose(table.axes["length"] * 1e6, lengths[device])


def test_native_lookup_below_zero_gate_voltage(tmp_path):
    # eight 2 um fingers at L = 0.5 um need VGS below 0 for 20 uA
    table = built_table("sky130", "nfet_03v3_nvt", "tt")
    fingers, length, current, vds = 8, 0.5, 20e-6, 1.5
    vgs = gate_voltage(table, length * 1e-6, fingers * table.width, current, vds, 0.0)
    looked_up = table.at(length * 1e-6, fingers * table.width, vgs, vds, 0.0)
    control = ["op", "print i(vd) " + " ".join(native_inner(stack, 0, "gm") for stack in range(fingers))]
    simulated = run_deck(tmp_path, "sky130", native_deck("tt", 27, fingers, 1, length, vgs, vds, 0.0, control))
    simulated_current = -simulated["i(vd)"]
    gm = sum(value for name, value in simulated.items() if name.endswith("[gm]"))
    print(f"nfet_03v3_nvt, 8 x 2/0.5 um: {current * 1e6:g} uA at VGS = {vgs:.4f} V from the table; .op gives "
          f"{simulated_current * 1e6:.3f} uA, gm {looked_up['gm']:.4e} against {gm:.4e} S")
    assert table.axes["vgs"][0] == pytest.approx(-0.5)
    assert vgs < 0
    assert looked_up["id"] == pytest.approx(simulated_current, rel=0.01)
    assert looked_up["gm"] == pytest.approx(gm, rel=0.02)


NATIVE_RANGE = "outside the modelled range of sky130_fd_pr__nfet_03v3_nvt (5e-07 to 9e-07 m per finger)"
NATIVE_LENGTHS = [
    ("nfet_03v3_nvt", 1.0e-6, NATIVE_RANGE),
    ("nfet_03v3_nvt", 0.45e-6, NATIVE_RANGE),
    ("nfet_03v3_nvt_stack", 2.0e-6, "is not a modelled stack length (S x 9e-07 m for S = 1, 2, 3, 4, 6, 8, "
                                    "9e-07 to 7.2e-06 m)"),
    ("nfet_03v3_nvt_stack", 4.5e-6, "is not a modelled stack length"),
    ("nfet_03v3_nvt_stack", 0.5e-6, "is not a modelled stack length"),
]


@pytest.mark.parametrize("device,length,message", NATIVE_LENGTHS,
                         ids=[f"{device}-{length * 1e6:g}um" for device, length, _ in NATIVE_LENGTHS])
def test_native_length_outside_the_model_stops(device, length, message):
    from bigcopier.sizing.devices import DeviceModel

    table = built_table("sky130", device, "tt")
    expected = rf"{device}-tt\.npz: length = {length:g} m .*" + re.escape(message)
    print(f"{device} at L = {length * 1e6:g} um stops with {message!r}")
    with pytest.raises(TableError, match=expected):
        table.at(length, table.width, 0.3, 1.0, 0.25)
    with pytest.raises(TableError, match=expected):
        table.noise_at(length, table.width, 0.3, 1.0, 0.25)
    with pytest.raises(TableError, match=expected):
        table.vgs_for_gm_id(10, length, 1.0, 0.25)
    with pytest.raises(TableError, match=expected):
        DeviceModel("sky130", device, "tt", 1.0, 0.25, TABLES).point(length, 1, 5e-6)


def test_native_lengths_inside_the_model_answer():
    single = built_table("sky130", "nfet_03v3_nvt", "tt")
    stack = built_table("sky130", "nfet_03v3_nvt_stack", "tt")
    lengths = {"nfet_03v3_nvt": [0.5e-6, 0.65e-6, 0.9e-6],
               "nfet_03v3_nvt_stack": [count * 0.9e-6 for count in (1, 2, 3, 4, 6, 8)]}
    for table, device in ((single, "nfet_03v3_nvt"), (stack, "nfet_03v3_nvt_stack")):
        currents = [table.at(length, table.width, 0.3, 1.0, 0.25)["id"] for length in lengths[device]]
        print(f"{device}: " + ", ".join(f"L = {length * 1e6:g} um {value * 1e6:.2f} uA"
                                        for length, value in zip(lengths[device], currents)))
        assert np.all(np.isfinite(currents)) and np.all(np.diff(currents) < 0)

    # a stack of one is the single finger at 0.9 um, within the sweeps' convergence tolerance
    assert stack.at(0.9e-6, 2e-6, 0.3, 1.0, 0.25)["id"] == pytest.approx(
        single.at(0.9e-6, 2e-6, 0.3, 1.0, 0.25)["id"], rel=2e-3)


# Off-grid bias of the four-finger stack; sid is read at a point of the noise grid
STACK_POINT = {"count": 4, "fingers": 2, "vgs": 0.413, "vds": 1.234, "vsb": 0.37}
STACK_NOISE_POINT = {"count": 4, "fingers": 1, "vgs": 0.4, "vds": 1.0, "vsb": 0.25}


def test_stack_agrees_with_a_direct_simulation(tmp_path):
    table = built_table("sky130", "nfet_03v3_nvt_stack", "tt")
    point = STACK_POINT
    count, fingers = point["count"], point["fingers"]
    looked_up = table.at(count * 0.9e-6, fingers * table.width, point["vgs"], point["vds"], point["vsb"])

    # the .op gives the current and the fingers' own values, an AC run at 1 kHz from each terminal the rest
    omega = 2 * np.pi * 1e3
    control = ["op", f"print i(vd) v(n0_{count - 1}) {native_inner(0, 0, 'vth')} "
                     f"{native_inner(0, count - 1, 'vdsat')}"]
    for source in ("vg", "vd", "vb", "vs"):
        control += [f"alter {source} acmag = 1", "ac lin 1 1e3 1e3",
                    f"let {source}_current = real(i(vd))", f"let {source}_gate = imag(i(vg))",
                    f"print {source}_current {source}_gate", f"alter {source} acmag = 0"]
    deck = native_deck("tt", 27, fingers, count, 0.9, point["vgs"], point["vds"], point["vsb"], control)
    simulated = run_deck(tmp_path, "sky130", deck)
    direct = {
        "id": -simulated["i(vd)"],
        "gm": -simulated["vg_current"],
        "gds": -simulated["vd_current"],
        "gmb": -simulated["vb_current"],
        "cgg": -simulated["vg_gate"] / omega,
        "cgd": simulated["vd_gate"] / omega,
        "cgs": simulated["vs_gate"] / omega,
        "vth": simulated[native_inner(0, 0, "vth").lower()],
        "vdsat": simulated[f"v(n0_{count - 1})"] + simulated[native_inner(0, count - 1, "vdsat").lower()],
    }
    limits = {"id": 0.02, "gm": 0.02, "gds": 0.05, "gmb": 0.05, "cgg": 0.05, "cgd": 0.05, "cgs": 0.05,
              "vth": 0.05, "vdsat": 0.05}
    for name in limits:
        print(f"stack of {count}, {fingers} in parallel: {name} {looked_up[name]:.4e} from the table, "
              f"{direct[name]:.4e} simulated ({100 * (looked_up[name] / direct[name] - 1):+.2f} %)")
    for name, limit in limits.items():
        assert looked_up[name] == pytest.approx(direct[name], rel=limit), name


def test_stack_sid_agrees_with_a_lone_noise_run(tmp_path):
    table = built_table("sky130", "nfet_03v3_nvt_stack", "tt")
    point = STACK_NOISE_POINT
    count = point["count"]
    looked_up = table.noise_at(count * 0.9e-6, table.width, point["vgs"], point["vds"], point["vsb"])

    # whole output noise less the flicker generators of every finger, read at the table's 100 kHz
    control = ["alter vg acmag = 1", "ac lin 1 1e3 1e3", "let gate_driven = real(i(vd))", "print gate_driven",
               "noise v(out) vg lin 1 1e5 1e5 1", "setplot noise1", "set filetype=binary", "write noise.raw"]
    deck = native_deck("tt", 27, 1, count, 0.9, point["vgs"], point["vds"], point["vsb"], control,
                       extra=["vam d sensed 0", "hout out 0 vam 1"], drain="sensed")
    gm = -run_deck(tmp_path, "sky130", deck)["gate_driven"]
    vectors = read_raw(tmp_path / "noise.raw")
    flicker = [name for name in vectors if name.endswith(".1overf")]
    fingers_seen = {name.split(".")[2] for name in flicker}
    whole = float(vectors["onoise_spectrum"][0] ** 2)
    sid = whole - float(sum(vectors[name][0] ** 2 for name in flicker))
    gamma = sid / (4 * 1.380649e-23 * (27 + 273.15) * gm)
    print(f"stack of {count}: sid {looked_up['sid']:.4e} A^2/Hz from the table, {sid:.4e} A^2/Hz from a lone run "
          f"without the flicker of {len(fingers_seen)} fingers ({100 * (1 - sid / whole):.1f} % of the whole); "
          f"gamma {looked_up['gamma']:.3f} against {gamma:.3f}")
    assert len(fingers_seen) == count
    assert looked_up["sid"] == pytest.approx(sid, rel=0.05)
    assert looked_up["gamma"] == pytest.approx(gamma, rel=0.05)


def test_stack_reads_as_one_device_in_the_sizing_model():
    from bigcopier.sizing.devices import DeviceModel

    table = built_table("sky130", "nfet_03v3_nvt_stack", "tt")
    model = DeviceModel("sky130", "nfet_03v3_nvt_stack", "tt", 1.0, 0.25, TABLES)
    point = model.point(3.6e-6, 2, 10e-6)
    looked_up = table.at(3.6e-6, 2 * table.width, float(point["vgs"]), 1.0, 0.25)
    print(f"two 4-finger stacks at 10 uA: VGS {float(point['vgs']):.4f} V, gm {float(point['gm']):.4e} S, "
          f"lookup at that VGS {looked_up['id'] * 1e6:.3f} uA, gm {looked_up['gm']:.4e} S")
    assert looked_up["id"] == pytest.approx(10e-6, rel=0.01)
    assert float(point["gm"]) == pytest.approx(looked_up["gm"], rel=0.01)


NATIVE_LOOKUP = ["lookup", "--kit", "sky130", "--device", "nfet_03v3_nvt", "--corner", "tt", "--length", "0.5u",
                 "--width", "16u", "--vgs", "-0.2", "--vds", "1.5"]
STACK_LOOKUP = ["lookup", "--kit", "sky130", "--device", "nfet_03v3_nvt_stack", "--corner", "ss_hot", "--length",
                "3.6u", "--width", "2u", "--vgs", "0.4", "--vds", "1", "--vsb", "0.25"]


def test_lookup_command_reads_the_native_tables():
    for arguments in (NATIVE_LOOKUP, STACK_LOOKUP):
        built_table("sky130", arguments[4], arguments[6])
        result = run_bigcopier(*arguments, "--tables", TABLES)
        print(" ".join(arguments[1:]) + "\n" + result.stdout)
        assert result.returncode == 0, result.stderr
        printed = dict(line.split(" = ") for line in result.stdout.splitlines())
        for name in ("id", "gm", "gds", "cgg", "sid"):
            assert float(printed[name]) > 0


def test_native_lookup_command_errors(tmp_path):
    built_table("sky130", "nfet_03v3_nvt", "tt")
    built_table("sky130", "nfet_03v3_nvt_stack", "ss_hot")
    truncated = tmp_path / "truncated"
    (truncated / "sky130").mkdir(parents=True)
    whole = (TABLES / "sky130" / "nfet_03v3_nvt-tt.npz").read_bytes()
    (truncated / "sky130" / "nfet_03v3_nvt-tt.npz").write_bytes(whole[: len(whole) // 3])
    garbled = tmp_path / "garbled"
    (garbled / "sky130").mkdir(parents=True)
    stack = (TABLES / "sky130" / "nfet_03v3_nvt_stack-ss_hot.npz").read_bytes()
    middle = len(stack) // 2
    (garbled / "sky130" / "nfet_03v3_nvt_stack-ss_hot.npz").write_bytes(
        stack[:middle] + bytes(255 - byte for byte in stack[middle:middle + 4096]) + stack[middle + 4096:])
    missing = tmp_path / "missing"
    (missing / "sky130").mkdir(parents=True)

    def without_finger_length(arrays):
        meta = json.loads(str(arrays["meta"]))
        del meta["stack"]["finger_length"]
        arrays["meta"] = np.array(json.dumps(meta))

    def other_counts(arrays):
        meta = json.loads(str(arrays["meta"]))
        meta["stack"]["fingers"] = [1, 2, 3, 4, 5, 6]
        arrays["meta"] = np.array(json.dumps(meta))

    source = TABLES / "sky130" / "nfet_03v3_nvt_stack-ss_hot.npz"
    rewritten(tmp_path / "no_finger_length", source, without_finger_length)
    rewritten(tmp_path / "other_counts", source, other_counts)

    cases = [
        (replace(NATIVE_LOOKUP, "--length", "1u") + ["--tables", TABLES],
         "nfet_03v3_nvt-tt.npz: length = 1e-06 m is outside the modelled range of sky130_fd_pr__nfet_03v3_nvt "
         "(5e-07 to 9e-07 m per finger)"),
        (replace(NATIVE_LOOKUP, "--length", "0.45u") + ["--tables", TABLES],
         "nfet_03v3_nvt-tt.npz: length = 4.5e-07 m is outside the modelled range"),
        (replace(STACK_LOOKUP, "--length", "2u") + ["--tables", TABLES],
         "nfet_03v3_nvt_stack-ss_hot.npz: length = 2e-06 m is not a modelled stack length"),
        (replace(NATIVE_LOOKUP, "--vgs", "-0.6") + ["--tables", TABLES],
         "nfet_03v3_nvt-tt.npz: vgs = -0.6 V is outside the swept grid (-0.5 to 3.6 V)"),
        (replace(NATIVE_LOOKUP, "--vds", "1") + ["--vsb", "1", "--tables", TABLES],
         "nfet_03v3_nvt-tt.npz: vsb = 1 V is outside the swept grid (0 to 0.75 V)"),
        (NATIVE_LOOKUP + ["--tables", truncated], "nfet_03v3_nvt-tt.npz: unreadable table"),
        (STACK_LOOKUP + ["--tables", garbled], "nfet_03v3_nvt_stack-ss_hot.npz: unreadable table"),
        (NATIVE_LOOKUP + ["--tables", missing], "nfet_03v3_nvt-tt.npz: no table for corner tt"),
        (STACK_LOOKUP + ["--tables", tmp_path / "no_finger_length"],
         "nfet_03v3_nvt_stack-ss_hot.npz: unreadable table (length limits in the metadata)"),
        (STACK_LOOKUP + ["--tables", tmp_path / "other_counts"],
         "nfet_03v3_nvt_stack-ss_hot.npz: unreadable table (the stack lengths are not its length axis)"),
    ]
    for arguments, message in cases:
        result = run_bigcopier(*arguments)
        print(f"{message}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
        assert result.returncode != 0
        assert message in result.stderr
        assert "Traceback" not in result.stderr
