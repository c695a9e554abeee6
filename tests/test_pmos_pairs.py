# PMOS memory pairs: the model's polarity swap, the pmos_sinks netlist and the benches' output hold

import dataclasses

import pytest

from bigcopier.benches import HOLD_LINE, output_hold, with_hold
from bigcopier.design import load_design
from bigcopier.sizing import int1
from bigcopier.sizing.report import design_from_file, unit_resistance
from bigcopier.spice import SimulationError
from helpers import ROOT, TABLES, built_table, run_bigcopier

PMOS_DESIGN = ROOT / "designs" / "attempts" / "pmos_sinks.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")


@pytest.fixture(scope="module")
def pmos():
    for corner in CORNERS:
        built_table("sky130", "nfet_g5v0d10v5", corner)
        built_table("sky130", "pfet_g5v0d10v5", corner)
    return load_design(PMOS_DESIGN)


@pytest.fixture(scope="module")
def sized(pmos):
    return design_from_file(pmos)


def test_variant_and_corner_polarity(sized):
    print("checking that pmos_sinks is read as PMOS pairs and evaluated only on swapped tables")
    assert sized.variant.pairs == "pmos"
    swapped = int1.model_corner("tt", sized.variant, tables=str(TABLES))
    plain = int1.Corner("tt", "sky130", str(TABLES))
    assert swapped.swap and swapped.vsb["memory"] == 0.0
    figures = int1.evaluate(sized, swapped)
    print(f"  tt: G {figures['gm_pair'] * 1e6:.2f} uS, SNR {figures['snr_db']:.2f} dB")
    with pytest.raises(ValueError, match="tables of the other polarity"):
        int1.evaluate(sized, plain)

    # the other order: an NMOS design on swapped tables
    nmos = dataclasses.replace(sized, variant=int1.Variant())
    with pytest.raises(ValueError, match="tables of the other polarity"):
        int1.evaluate(nmos, swapped)
    with pytest.raises(ValueError, match="unknown pair polarity"):
        int1.model_corner("tt", int1.Variant(pairs="nokind"), tables=str(TABLES))


def test_bus_from_the_design_file(pmos, sized):
    print("checking the PMOS bus against the design file's counts written out")
    units = {unit.name: unit for unit in pmos.units}
    each = unit_resistance(units["res_sink"], pmos.kit)
    counts = pmos.counts
    bus = sized.bus
    print(f"  res_sink {each:.0f} ohm, sources {bus.source_ohm:.0f}, bus sources {bus.sink_ohm:.0f} ohm")
    assert bus.source_ohm == pytest.approx(counts["src_res"] * each)
    assert bus.sink_ohm == pytest.approx(counts["sink_res"] * each)
    assert bus.trim_ohm == pytest.approx(counts["trim_res"] * each)
    assert bus.sink == int1.Size(units["bias_p"].l * 1e-6, units["bias_p"].fingers)

    # gates on ibias: five source units a side, DAC1, OTA3's loads and the reference; the vbp and vbt fingers,
    # the common-mode reference's two and the twin's two
    fingers = units["bias_n"].fingers * (2 * 5 + 1 + 2 + 1) + units["ref_n"].fingers * (4 + 2)
    assert bus.vbp_fingers == fingers


@pytest.mark.parametrize("corner", ["ss_hot", "ss_cold"])
def test_source_resistor_in_the_stack(sized, corner):
    print(f"checking the summing-node sources' resistor drop in the storage node's stack at {corner}")
    model = int1.model_corner(corner, sized.variant, tables=str(TABLES))
    with_resistor = int1.evaluate(sized, model)["stacks"]["storage node"]
    bare = int1.evaluate(dataclasses.replace(sized, bus=dataclasses.replace(sized.bus, source_ohm=0.0)), model)
    terms = dict(with_resistor["terms"])
    drop = int1.resistance(sized.bus.source_ohm, model.corner) * 2 / sized.bus.loads * int1.I
    print(f"  drop {terms['source resistor'] * 1e3:.1f} mV, written out {drop * 1e3:.1f} mV")
    assert terms["source resistor"] == pytest.approx(drop, rel=1e-9)
    assert "source resistor" not in dict(bare["stacks"]["storage node"]["terms"])

    # the high corner's resistor is above nominal at both corners of the headroom rule
    assert drop > sized.bus.source_ohm * 2 / sized.bus.loads * int1.I


def test_source_resistors_lower_the_sources_noise(sized):
    print("checking that resistors under the NMOS sources lower their share and nothing else")
    model = int1.model_corner("ff_cold", sized.variant, tables=str(TABLES))
    parts = {}
    for ohm in (0.0, sized.bus.source_ohm, 2 * sized.bus.source_ohm):
        design = dataclasses.replace(sized, bus=dataclasses.replace(sized.bus, source_ohm=ohm))
        noise = int1.evaluate(design, model)["noise"]["OTA1"]
        parts[ohm] = noise
        print(f"  {ohm / 1e3:6.1f} kohm: source {noise['source'] * 1e18:.4f}, pair {noise['pair'] * 1e18:.4f} aA^2")
    levels = sorted(parts)
    assert parts[levels[0]]["source"] > parts[levels[1]]["source"] > parts[levels[2]]["source"]
    assert parts[levels[0]]["pair"] == pytest.approx(parts[levels[2]]["pair"])


def test_pmos_netlist_switch_polarities(tmp_path):
    print("checking that pmos_sinks compiles with NMOS DAC1 and input switches on phi1")
    result = run_bigcopier("compile", PMOS_DESIGN, "--build", tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "sky130" / "spice" / "int1.spice").read_text()
    for line in ("Xdac_gate_p xp phi1 dac_p vss int1_sw_dac", "Xdac_dump dump phi1b dac_d vss int1_sw_dac",
                 "Xtwin_gate_p xp phi1b twin_dp vss int1_sw_dac", "Xin_gate_p xp phi1 inp vss int1_sw_n",
                 "Xpair1_p0 d1p g1p tail1 tail1 int1_mem_p", "Xconv_p0 zp vcc xp vss int1_conv_n"):
        assert line in text.splitlines(), line
    assert output_hold(text) == "1.0"


def test_output_hold_of_a_deck():
    print("checking the output hold for each topology and a deck that cannot take it")
    deck = f"title\n{HOLD_LINE}\nvop outp 0 {{vhold}}\n"
    assert with_hold(deck, "vdd - 1.1") == deck
    assert ".param vhold={1.0}" in with_hold(deck, "1.0").splitlines()
    assert output_hold("* int1: INT1 and DAC1, topology native_sinks\n") == "vdd - 1.1"
    assert output_hold("* an extracted netlist\n") == "vdd - 1.1"
    with pytest.raises(SimulationError, match="topology 'notopology'"):
        output_hold("* int1: INT1 and DAC1, topology notopology\n")
    for spoiled in ("title\nvop outp 0 {vhold}\n", deck + HOLD_LINE + "\n"):
        with pytest.raises(SimulationError, match="cannot be moved"):
            with_hold(spoiled, "1.0")


@pytest.mark.parametrize("bench", ["settling", "noise", "supply", "mirror", "startup", "headroom"])
def test_every_deck_holds_its_outputs_at_vhold(bench):
    print(f"checking that the {bench} deck holds its outputs from one vhold line")
    text = (ROOT / "benches" / "sky130" / f"{bench}.spice").read_text()
    assert text.splitlines().count(HOLD_LINE) == 1
    assert "vop outp 0 {vhold}" in text and "von outn 0 {vhold}" in text
