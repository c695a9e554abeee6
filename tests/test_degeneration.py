# Degenerated memory pairs: the sizing table's leg resistance and the pair's G on the noise bench

import re

import pytest

from bigcopier.benches import run_bench
from bigcopier.design import DesignError, load_design
from bigcopier.sizing.int1 import Corner, Size, resistance
from bigcopier.sizing.report import design_from_file
from helpers import CASES, ROOT, TABLES, run_bigcopier

LEGS = ROOT / "designs" / "attempts" / "sinks_legs_1.toml"
SPLIT = ROOT / "designs" / "attempts" / "sinks_split_1.toml"
SINKS = ROOT / "designs" / "attempts" / "native_sinks_60k.toml"

# four segments of 0.35 x 10.16 um at 994.96 ohm/um and 963 ohm of heads, over the two legs of a side
PER_SIDE = 4 * (994.96 * 10.16 + 963) / 2
G_AGREEMENT = 0.05


def with_degeneration(source, tmp_path, value):
    text = re.sub(r"^degeneration_ohm = .*$", f"degeneration_ohm = {value}", source.read_text(), flags=re.M)
    path = tmp_path / source.name
    path.write_text(text)
    return path


@pytest.mark.parametrize("source", [LEGS, SPLIT], ids=["legs", "split"])
@pytest.mark.parametrize("factor", [0.981, 1.019])
def test_degeneration_just_inside_the_tolerance_is_read(tmp_path, source, factor):
    print(f"checking that {source.stem} reads degeneration_ohm at {factor} of its res_leg units")
    design = design_from_file(load_design(with_degeneration(source, tmp_path, PER_SIDE * factor)))
    assert design.degeneration == pytest.approx(PER_SIDE * factor, rel=1e-6)


@pytest.mark.parametrize("source", [LEGS, SPLIT], ids=["legs", "split"])
@pytest.mark.parametrize("factor", [0.979, 1.021, 0.0])
def test_degeneration_past_the_tolerance_stops(tmp_path, source, factor):
    print(f"checking that {source.stem} stops on degeneration_ohm at {factor} of its res_leg units")
    with pytest.raises(DesignError, match="res_leg units give"):
        design_from_file(load_design(with_degeneration(source, tmp_path, PER_SIDE * factor)))


def test_degeneration_without_legs_stops(tmp_path):
    print("checking that a topology without res_leg units stops on a nonzero degeneration_ohm")
    with pytest.raises(DesignError, match="has no res_leg unit"):
        design_from_file(load_design(with_degeneration(SINKS, tmp_path, 1000)))


def test_degeneration_fixture_apart_stops():
    print("checking the committed case with degeneration_ohm 3.9 % above its units")
    with pytest.raises(DesignError, match="more than 2 % apart"):
        design_from_file(load_design(CASES / "degeneration_apart.toml"))


def test_garbled_degeneration_stops(tmp_path):
    print("checking that a degeneration_ohm in text stops")
    with pytest.raises(DesignError):
        load_design(with_degeneration(LEGS, tmp_path, '"22k"'))


def test_degenerated_pair_transconductance_against_the_tables(tmp_path):
    print("running the noise bench at tt on A16 (sinks_legs_1)")
    result = run_bigcopier("compile", LEGS, "--build", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = run_bench("noise", "tt", tmp_path, tmp_path / "sky130" / "spice" / "int1.spice", LEGS)
    bench = figures["transconductance1_us"] * 1e-6

    # each side's device is the stack of 8 fingers of 0.9 um, 2 units, at N I / 2, over the leg of its side
    design = design_from_file(load_design(LEGS))
    corner = Corner("tt", "sky130", str(TABLES), memory="native")
    point = corner.point("memory", Size(7.2e-6, 2), 2.0)
    gm, gmb = float(point["gm"]), float(point["gmb"])
    leg = resistance(design.degeneration, corner.corner)
    hand = gm / (1 + (gm + gmb) * leg)
    print(f"  bench G {bench * 1e6:.3f} uS; tables gm {gm * 1e6:.3f} uS, gmb {gmb * 1e6:.3f} uS, R {leg:.0f} ohm, "
          f"gm / (1 + (gm + gmb) R) {hand * 1e6:.3f} uS, ratio {bench / hand:.4f}")
    assert design.sizes["memory"] == Size(7.2e-6, 2)
    assert bench == pytest.approx(hand, rel=G_AGREEMENT)
