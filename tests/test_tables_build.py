# Table builds that fail or stop partway

import subprocess
import tomllib

import numpy as np
import pytest

from bigcopier import corners
from bigcopier.kits import load_kit
from bigcopier.spice import SimulationError, read_raw
from bigcopier.tables import TableError, build, lookup
from helpers import ROOT, built_table, run_bigcopier

RESISTOR_DECK = """* resistor sweep
v1 in 0 0
r1 in 0 1k
.control
set filetype=binary
save v(in) i(v1)
dc v1 0 1 0.25
write sweep.raw
.endc
.end
"""


@pytest.fixture
def raw_file(tmp_path):
    (tmp_path / "deck.spice").write_text(RESISTOR_DECK)
    subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    return tmp_path / "sweep.raw"


def test_raw_reader_reads_a_sweep(raw_file):
    vectors = read_raw(raw_file)
    print(f"vectors: {sorted(vectors)}")
    assert np.allclose(vectors["v(in)"], [0, 0.25, 0.5, 0.75, 1.0])
    assert np.allclose(vectors["i(v1)"], -vectors["v(in)"] / 1e3)


def test_raw_reader_refuses_damaged_files(raw_file, tmp_path):
    whole = raw_file.read_bytes()
    damaged = {
        "truncated.raw": (whole[:-12], "data bytes"),
        "no_binary.raw": (whole.replace(b"Binary:", b"Bin4ry:"), "not a binary raw file"),
        "no_count.raw": (whole.replace(b"No. Points:", b"No. Pints:"), "no variable or point count"),
        "garbled_variable.raw": (whole.replace(b"\t1\t", b"\tx\t", 1), "garbled variable line"),
    }
    for name, (content, message) in damaged.items():
        (tmp_path / name).write_bytes(content)
        with pytest.raises(SimulationError, match=message):
            read_raw(tmp_path / name)
        print(f"{name}: refused with {message!r}")
    with pytest.raises(SimulationError, match="no raw file"):
        read_raw(tmp_path / "missing.raw")


@pytest.fixture
def short_sweep(monkeypatch):
    """The IHP n-channel device at four lengths, which keeps a real ngspice run to a few seconds."""
    kit = load_kit("ihp-sg13g2")
    spec = dict(kit.TABLE_DEVICES["sg13_hv_nmos"], lengths=[0.45, 1.0, 2.0, 4.0])
    monkeypatch.setitem(kit.TABLE_DEVICES, "sg13_hv_nmos", spec)
    return spec


def test_failed_run_names_its_deck_and_log(tmp_path, monkeypatch, short_sweep):
    monkeypatch.setitem(short_sweep, "subckt", "sg13_hv_nmos_missing")
    with pytest.raises(SimulationError) as failure:
        build.build_tables("ihp-sg13g2", ["tt"], 1, tmp_path, ["sg13_hv_nmos"])
    message = str(failure.value)
    print(f"stopped with: {message}")
    folder = tmp_path / "ihp-sg13g2" / "runs" / "sg13_hv_nmos-tt"
    assert f"deck {folder / 'sweep.spice'}" in message
    assert f"log {folder / 'sweep.log'}" in message
    assert not list(tmp_path.rglob("*.npz"))


def test_interrupted_build_leaves_the_earlier_table(tmp_path, monkeypatch, short_sweep):
    target = tmp_path / "ihp-sg13g2" / "sg13_hv_nmos-tt.npz"
    target.parent.mkdir(parents=True)
    target.write_bytes(b"earlier table")

    def interrupted(output, **arrays):
        output.write(b"PK\x03\x04 half a table")
        raise KeyboardInterrupt

    monkeypatch.setattr(build.np, "savez", interrupted)
    with pytest.raises(KeyboardInterrupt):
        build.build_tables("ihp-sg13g2", ["tt"], 1, tmp_path, ["sg13_hv_nmos"])
    left = sorted(path.name for path in target.parent.iterdir() if path.is_file())
    print(f"files left: {left}")
    assert target.read_bytes() == b"earlier table"
    assert left == [target.name]


def test_short_build_writes_a_whole_table(tmp_path, short_sweep):
    build.build_tables("ihp-sg13g2", ["ff_hot_low"], 1, tmp_path, ["sg13_hv_nmos"])
    table_file = tmp_path / "ihp-sg13g2" / "sg13_hv_nmos-ff_hot.npz"
    with np.load(table_file) as table:
        print(f"arrays: {sorted(table.files)}, id shape {table['id'].shape}, sid shape {table['sid'].shape}")
        assert table["id"].shape == (4, len(build.BULK_POINTS), 145, 37)
        noise_shape = (4, len(build.NOISE_BULK_POINTS), 37, len(build.NOISE_DRAIN_POINTS))
        assert table["sid"].shape == table["gamma"].shape == noise_shape
        assert np.allclose(table["noise_vds"], build.NOISE_DRAIN_POINTS)
        assert np.allclose(table["noise_vsb"], build.NOISE_BULK_POINTS)
        assert table["noise_vgs"][-1] == pytest.approx(3.6) and float(table["noise_frequency"]) == 1e5
        assert np.all(table["sid"] > 0)
    assert (tmp_path / "ihp-sg13g2" / "runs" / "sg13_hv_nmos-ff_hot-noise" / "noise.spice").is_file()
    assert not list(table_file.parent.glob("runs/*/*.raw"))


@pytest.fixture
def short_stack(monkeypatch):
    """The native stack with S = 1 to 4 only, which keeps its two ngspice runs to about 15 s."""
    kit = load_kit("sky130")
    counts = [1, 2, 3, 4]
    spec = dict(kit.TABLE_DEVICES["nfet_03v3_nvt_stack"], stack=counts,
                lengths=[round(count * 0.9, 6) for count in counts])
    monkeypatch.setitem(kit.TABLE_DEVICES, "nfet_03v3_nvt_stack", spec)
    return spec


def test_short_stack_build(tmp_path, short_stack):
    build.build_tables("sky130", ["tt"], 2, tmp_path, ["nfet_03v3_nvt_stack"])
    table = lookup.Table(tmp_path / "sky130" / "nfet_03v3_nvt_stack-tt.npz")
    deck = (tmp_path / "sky130" / "runs" / "nfet_03v3_nvt_stack-tt" / "sweep.spice").read_text()
    top_fingers = [line for line in deck.splitlines() if line.startswith("x3_3_")]
    print(f"lengths {table.axes['length'].tolist()}, id shape {table.data['id'].shape}, "
          f"sid shape {table.noise['sid'].shape}, {len(top_fingers)} copies of the 4-finger stack")
    assert table.data["id"].shape == (4, 4, 165, 37)
    assert table.noise["sid"].shape == (4, 4, 42, len(build.NOISE_DRAIN_POINTS))
    assert table.meta["stack"]["fingers"] == [1, 2, 3, 4]
    assert table.meta["stack"]["finger_length"] == pytest.approx(0.9e-6)
    assert len(top_fingers) == len(build.STACK_COPIES)
    assert not list(tmp_path.rglob("*.raw"))

    # a stack of one is the native finger of the full build at 0.9 um. The two sweeps converge apart within
    # ngspice's relative tolerance of 1e-3, and the stack's gm is taken at the terminals, so it sits below the
    # model's own by the drop across the finger's source and drain resistance.
    single = built_table("sky130", "nfet_03v3_nvt", "tt")
    length = int(np.flatnonzero(np.isclose(single.axes["length"], 0.9e-6))[0])
    current, stacked = single.data["id"][length], table.data["id"][0]
    conducting = current > 1e-9
    worst = float(np.max(np.abs(stacked[conducting] / current[conducting] - 1)))
    ratio = table.data["gm"][0][conducting] / single.data["gm"][length][conducting]
    print(f"stack of one against the finger: id within {100 * worst:.1e} %, gm ratio {ratio.min():.4f} to "
          f"{ratio.max():.4f} above 1 nA")
    assert worst < 2e-3
    assert np.all((ratio > 0.93) & (ratio < 1.01))
    assert np.allclose(table.data["vth"][0], single.data["vth"][length], rtol=0, atol=1e-3)

    # the current falls as fingers are added
    point = (slice(None), 1, int(np.flatnonzero(np.isclose(table.axes["vgs"], 0.5))[0]), 15)
    assert np.all(np.diff(table.data["id"][point]) < 0)


def test_failed_noise_run_leaves_no_table(tmp_path, monkeypatch, short_sweep):
    kit = load_kit("ihp-sg13g2")
    monkeypatch.setattr(kit, "FLICKER", ("noflicker",))
    with pytest.raises(SimulationError) as failure:
        build.build_tables("ihp-sg13g2", ["tt"], 1, tmp_path, ["sg13_hv_nmos"])
    message = str(failure.value)
    print(f"stopped with: {message}")
    folder = tmp_path / "ihp-sg13g2" / "runs" / "sg13_hv_nmos-tt-noise"
    assert "no thermal and flicker generators" in message
    assert f"deck {folder / 'noise.spice'}" in message and f"log {folder / 'noise.log'}" in message
    assert not list(tmp_path.rglob("*.npz"))


def flat_noise(step, current=1e-6):
    """sid, its reading at the check frequency and the drain current of a two-point grid."""
    check = np.array([1e-24, 2e-24])
    return check * (1 + np.array([0.0, step])), check, np.array([current, current])


def test_noise_flatness_just_past_and_just_inside():
    width = 2e-6
    for step, passes in ((0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)):
        sid, check, current = flat_noise(step)
        print(f"sid {step:+.2%} off its check reading: {'passes' if passes else 'stops'}")
        if passes:
            assert build.noise_flatness(sid, check, current, width, "deck") == pytest.approx(abs(step))
        else:
            with pytest.raises(SimulationError, match="differ by 1.01 %"):
                build.noise_flatness(sid, check, current, width, "deck")

    # the worst step is found whichever point holds it
    sid, check, current = flat_noise(0.005)
    assert build.noise_flatness(sid[::-1], check[::-1], current, width, "deck") == pytest.approx(0.005)

    # a point below LEAST_DENSITY is not judged, a nan point is left to the lookup
    sid, check, current = flat_noise(0.5)
    current[1] = 0.99 * build.LEAST_DENSITY * width
    assert build.noise_flatness(sid, check, current, width, "deck") == 0.0
    sid, check, current = flat_noise(0.0)
    sid[1] = np.nan
    assert build.noise_flatness(sid, check, current, width, "deck") == 0.0


def test_noise_flatness_refuses_what_it_cannot_judge():
    width = 2e-6
    sid, check, current = flat_noise(0.0, current=1e-12)
    with pytest.raises(SimulationError, match="no conducting point"):
        build.noise_flatness(sid, check, current, width, "deck")
    sid, check, current = flat_noise(0.0)
    check[0] = sid[0] = 0.0
    with pytest.raises(SimulationError, match="sid of zero at a conducting point"):
        build.noise_flatness(sid, check, current, width, "deck")
    print("a grid without conducting points and a conducting point of zero noise both stop")


def test_tables_command_errors(tmp_path):
    for arguments, message in [
        (["--kit", "nokit"], "unknown kit 'nokit'"),
        (["--kit", "sky130", "--corner", "nocorner"], "unknown corner 'nocorner'"),
        (["--kit", "sky130", "--device", "nodevice"], "unknown device 'nodevice' on kit sky130"),
    ]:
        result = run_bigcopier("tables", *arguments, "--tables", tmp_path)
        print(f"{message}: exit {result.returncode}")
        assert result.returncode != 0
        assert message in result.stderr
        assert "Traceback" not in result.stderr
    assert not list(tmp_path.rglob("*.npz"))


def test_missing_pdk_root_stops(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TableError, match="PDK_ROOT is not set"):
        build.build_tables("sky130", ["tt"], 1, tmp_path)


def test_corners_match_the_signoff_limits():
    limits = tomllib.loads((ROOT / "signoff" / "int1_sky130.limits.toml").read_text())
    passives = {None: "typical", "high": "high", "low": "low"}
    for entry in limits["corner"]:
        corner = corners.CORNERS[entry["name"]]
        print(f"{entry['name']}: {corner}")
        assert (corner.process, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], entry["temp"])
        assert corner.passives == passives[entry.get("res")] == passives[entry.get("cap")]
    assert sorted(entry["name"] for entry in limits["corner"]) == sorted(corners.SIGNOFF_CORNERS)
    for corner in corners.CORNERS.values():
        assert corners.TABLE_PAIRS[corner.table] == (corner.process, corner.temp)
