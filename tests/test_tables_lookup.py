# Device table lookups against second simulations and closed-form checks

import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from bigcopier.kits import load_kit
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
