# Bad design files stop the compiler and leave the build as it was

import pytest

from bigcopier import compiler
from bigcopier.design import load_design
from helpers import CASES, DESIGN, run_bigcopier, snapshot

BAD = [
    ("missing_key.toml", "unit.mem_n.l", None, "missing key"),
    ("negative_width.toml", "unit.sw_n.w", "-1.0", "must be positive"),
    ("narrow_width.toml", "unit.casc_n.w", "0.415", "below the kit minimum of 0.42 um"),
    ("short_length.toml", "unit.sw_p.l", "0.495", "below the kit minimum of 0.5 um"),
    ("wrong_kit.toml", "kit", "'nokit'", "unknown kit"),
    ("kit_without_cells.toml", "kit", "'ihp-sg13g2'", "no unit cells yet"),
    ("zero_fingers.toml", "unit.bias_p.fingers", "0", "at least 1"),
    ("garbled.toml", None, None, "not valid TOML"),
    ("unknown_topology.toml", "topology", "'folded_nothing'", "unknown topology"),
    ("missing_topology.toml", "topology", None, "missing key"),
    ("extra_unit.toml", "unit.spare_n", None, "not a unit of topology folded_pair"),
    ("missing_unit.toml", "unit.cmr_n", None, "missing unit of topology folded_pair"),
    ("wrong_device.toml", "unit.mem_n.device", "'pfet'", "must be nfet in topology folded_pair"),
    ("missing_count_table.toml", "count", None, "missing key"),
    ("unknown_count.toml", "count.spare", "1", "not a count of topology folded_pair"),
    ("missing_count.toml", "count.dump", None, "missing key"),
    ("zero_count.toml", "count.switch", "0", "must be at least 1"),
    ("negative_count.toml", "count.load", "-2", "must not be negative"),
    ("fractional_count.toml", "count.conveyor", "1.5", "not a whole number"),
    ("ota3_pair_above_most.toml", "count.ota3_pair", "13", "more than 12"),
    ("ota3_pair_not_half.toml", "count.ota3_pair", "2", "must be half of count.pair = 2"),
    ("ota3_tail_not_half.toml", "count.ota3_tail", "3", "must be half of count.tail = 4"),
    ("no_sizing.toml", "sizing", None, "missing key"),
    ("small_mim.toml", "sizing.c_mim_pf", "0.00263", "below the kit's least side of 1 um"),
    ("stack_above_most.toml", "unit.mem_n.stack", "9", "must be a whole number from 1 to 8"),
]

# Unit files, which the units command compiles without a block
BAD_UNITS = [
    ("native_stack_nine.toml", "unit.mem_nat.stack", "9", "must be a whole number from 1 to 8"),
    ("native_long.toml", "unit.mem_nat.l", "1.0", "outside the 0.5 to 0.9 um that sky130_fd_pr__nfet_03v3_nvt is "
     "modelled for"),
    ("native_short.toml", "unit.mem_nat.l", "0.45", "below the kit minimum of 0.5 um"),
    ("stack_fraction.toml", "unit.mem_nat.stack", "2.5", "must be a whole number from 1 to 8"),
    ("stack_text.toml", "unit.mem_nat.stack", "'4'", "must be a whole number from 1 to 8"),
    ("stack_misspelt.toml", "unit.mem_nat.stak", "4", "unknown key"),
    ("stack_without_length.toml", "unit.mem_nat.l", None, "missing key"),
    ("stack_garbled.toml", None, None, "not valid TOML"),
    ("resistor_role_memory.toml", "unit.res_r.role", "'memory'", "must be resistor for device rhigh"),
    ("mos_role_resistor.toml", "unit.res_r.role", "'resistor'", "device nfet is not a resistor"),
    ("resistor_width_text.toml", "unit.res_r.w", "'0.35u'", "not a number"),
    ("resistor_width_unlisted.toml", "unit.res_r.w", "0.5", "not one of the fixed widths of "
     "sky130_fd_pr__res_high_po (0.35, 0.69, 1.41, 2.85, 5.73 um)"),
    ("resistor_stack.toml", "unit.res_r.stack", "2", "a resistor unit takes no stack"),
    ("resistor_short.toml", "unit.res_r.l", "0.505", "below the rhigh minimum of 0.51 um"),
]


@pytest.fixture
def built(tmp_path):
    result = run_bigcopier("compile", DESIGN, "--build", tmp_path)
    assert result.returncode == 0, result.stderr
    return tmp_path


@pytest.mark.parametrize("case,key,value,reason", BAD, ids=[case[0] for case in BAD])
def test_bad_design_stops_and_keeps_the_build(built, case, key, value, reason):
    print(f"checking that {case} stops with {reason!r} and leaves the earlier build alone")
    before = snapshot(built)
    result = run_bigcopier("compile", CASES / case, "--build", built)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert str(CASES / case) in result.stderr
    assert reason in result.stderr
    if value is not None:
        assert f"{key} = {value}:" in result.stderr
    elif key is not None:
        assert f"{key}: {reason}" in result.stderr
    assert "Traceback" not in result.stderr
    assert snapshot(built) == before


@pytest.mark.parametrize("case,key,value,reason", BAD_UNITS, ids=[case[0] for case in BAD_UNITS])
def test_bad_unit_file_stops_and_keeps_the_build(built, case, key, value, reason):
    print(f"checking that unit file {case} stops with {reason!r} and leaves the earlier build alone")
    before = snapshot(built)
    result = run_bigcopier("units", CASES / case, "--build", built)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert str(CASES / case) in result.stderr
    assert reason in result.stderr
    if value is not None:
        assert f"{key} = {value}:" in result.stderr
    elif key is not None:
        assert f"{key}: {reason}" in result.stderr
    assert "Traceback" not in result.stderr
    assert snapshot(built) == before


@pytest.mark.parametrize("command,case", [("compile", case[0]) for case in BAD] +
                         [("units", case[0]) for case in BAD_UNITS])
def test_bad_design_writes_nothing_into_an_empty_build(tmp_path, command, case):
    print(f"checking that {command} {case} leaves no netlist or GDS behind")
    result = run_bigcopier(command, CASES / case, "--build", tmp_path / "build")
    assert result.returncode != 0
    written = [path for path in (tmp_path / "build").rglob("*") if path.is_file()] if (tmp_path / "build").exists() else []
    assert written == []


def test_missing_design_file(tmp_path):
    print("checking that a missing design file is named in the error")
    result = run_bigcopier("compile", tmp_path / "absent.toml", "--build", tmp_path / "build")
    assert result.returncode != 0
    assert "absent.toml: no such design file" in result.stderr


def test_failure_midway_replaces_nothing(built, monkeypatch):
    print("checking that a layout writer failing on the third unit leaves every earlier view in place")
    before = snapshot(built)
    design = load_design(DESIGN)
    real = compiler.unit_layout
    calls = []

    def failing(unit, kit):
        calls.append(unit.cell)
        if len(calls) == 3:
            raise RuntimeError("layout writer failed")
        return real(unit, kit)

    monkeypatch.setattr(compiler, "unit_layout", failing)
    with pytest.raises(RuntimeError):
        compiler.compile_design(design, built)
    assert len(calls) == 3
    assert snapshot(built) == before


def test_smallest_devices_compile(tmp_path):
    print("checking that units at exactly the kit minimum of 0.42 by 0.5 um and MIMs of 1 um compile")
    result = run_bigcopier("compile", CASES / "smallest_units.toml", "--build", tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    units = load_design(CASES / "smallest_units.toml").units
    assert len(list((tmp_path / "sky130" / "gds").glob("*.gds"))) == len(units) == 17
    block = (tmp_path / "sky130" / "spice" / "small.spice").read_text()
    assert block.count("sky130_fd_pr__cap_mim_m3_1 w=1 l=1") == 4
