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
        assert f"{key}: missing key" in result.stderr
    assert "Traceback" not in result.stderr
    assert snapshot(built) == before


@pytest.mark.parametrize("case", [case[0] for case in BAD])
def test_bad_design_writes_nothing_into_an_empty_build(tmp_path, case):
    print(f"checking that {case} leaves no netlist or GDS behind")
    result = run_bigcopier("compile", CASES / case, "--build", tmp_path / "build")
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
    print("checking that units at exactly the kit minimum of 0.42 by 0.5 um compile")
    result = run_bigcopier("compile", CASES / "smallest_units.toml", "--build", tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert len(list((tmp_path / "sky130" / "gds").glob("*.gds"))) == 2
