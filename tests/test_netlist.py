# Block netlist and frozen design files

import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from bigcopier.compiler.netlist import NetlistError, check_block, mim_side, um_text
from bigcopier.design import load_design
from bigcopier.kits import load_kit
from bigcopier.spice import SimulationError, run_ngspice
from helpers import CASES, DESIGN, ROOT, TABLES, run_bigcopier

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "dp", "dn", "phi1", "phi2", "ibias")
IDEAL = set("RCLVIEFGHB")
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# A count of every position, unlike the design file's, so that a count the compiler ignored shows
OTHER_COUNTS = {"reference": 2, "load": 3, "conv_load": 2, "conveyor": 2, "sink_trim": 2, "cmr_sink": 3, "tail": 6,
                "pair": 4, "ota_cascode": 2, "ota3_tail": 3, "ota3_pair": 2, "ota3_cascode": 2, "ota3_load": 2,
                "switch": 2, "dac_source": 2, "twin": 3, "dump": 2, "ref_stack_n": 4, "ref_stack_p": 3,
                "ref_diode_p": 3, "cm_stack": 2}


def instances_per_cell(count, topology="folded_pair"):
    """Instances of each unit in the template, written out from its positions. The native pair's templates
    take the common-mode reference from a ref_p stack into two native diode levels, and the cascode gate from
    two dio_cp diodes."""
    if topology == "native_sinks":
        cells = instances_per_cell(count, "native_pair")

        # the cascode gate takes one dio_cp diode on res_bias units from one ref_n finger, the trim sinks a
        # replica diode fed by one ref_p finger, the NMOS cascode gate a ref_pw mirror from a weak sink, and
        # DAC1 and its twin switch with sw_dac
        cells.update(dio_cp=1, ref_p=cells["ref_p"] - count["ref_stack_p"] + 1,
                     ref_n=cells["ref_n"] - count["ref_stack_n"] + 1 + 1 + count["ref_stack_n"],
                     ref_pw=1 + count["vcn_mirror"], sw_p=cells["sw_p"] - 9, sw_dac=9,
                     res_sink=2 * count["cmr_sink"] * count["sink_res"] + 2 * count["sink_trim"] * count["trim_res"]
                     + count["trim_res"],
                     res_bias=count["sink_res"] + count["vcp_res"])
        return cells
    if topology != "folded_pair":
        cells = instances_per_cell(count)
        del cells["dio_cm"]
        cells.update(ref_p=cells["ref_p"] + count["ref_stack_p"], dio_cp=2, dio_cmn=2 * count["cm_stack"])
        return cells
    return {
        "sw_p": 19 + 4 * count["switch"],
        "sw_n": 6 + 4 * count["switch"],
        "bias_n": count["reference"] + 2 * count["cmr_sink"] + 2 * count["tail"] + count["ota3_tail"],
        "mem_n": 4 * count["pair"] + 2 * count["ota3_pair"],
        "casc_n": 4 * count["ota_cascode"] + 2 * count["ota3_cascode"] + 1 + 2 * count["reference"],
        "bias_p": 4 * count["load"] + 2 * count["conv_load"] + 2 * count["ota3_load"] + count["dac_source"],
        "casc_p": 4 * count["load"] + 2 * count["conv_load"] + 2 * count["ota3_load"] + count["dac_source"] + 2,
        "conv_p": 2 * count["conveyor"] + count["dump"],
        "ref_n": 1 + 5 * count["ref_stack_n"] + 2 * count["sink_trim"],
        "ref_p": count["ref_diode_p"] + 3 * count["ref_stack_p"] + 2 * count["twin"],
        "ref_pc": 1, "dio_cp": 1, "dio_cc": 2, "dio_cm": 1, "dio_cmn": count["cm_stack"], "dio_cn": 2, "cmr_n": 4,
    }


def with_counts(text, counts):
    for key, value in counts.items():
        text, replaced = re.subn(rf"^{key} = \d+", f"{key} = {value}", text, flags=re.M)
        assert replaced == 1, key
    return text


def compile_block(design, build):
    result = run_bigcopier("compile", design, "--build", build)
    print(f"  {result.stdout.strip().splitlines()[-1] if result.stdout.strip() else result.stderr.strip()}")
    assert result.returncode == 0, result.stderr
    return build / "sky130" / "spice" / f"{load_design(design).block}.spice"


def block_instances(path, block="int1"):
    """(name, nodes, cell) of every line of the block's subcircuit."""
    rows, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == block
            if inside:
                assert tuple(words[2:]) == PORTS
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            nodes = [word for word in words[1:] if "=" not in word]
            rows.append((words[0], nodes[:-1], nodes[-1]))
    return rows


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    print("compiling the design file")
    return compile_block(DESIGN, tmp_path_factory.mktemp("build"))


def test_operating_point_converges(netlist, tmp_path):
    print("running an operating point of the block in phase 1 at tt")
    (tmp_path / "op.spice").write_text(operating_point_deck(netlist))
    log = run_ngspice(tmp_path / "op.spice", timeout=300)
    values = printed(log)
    for name, value in values.items():
        print(f"  {name} = {value:.4g}")
    assert set(values) == {"v(ibias)", "v(xdut.xp)", "v(xdut.zp)", "v(xdut.g1p)", "i(vdd)"}
    assert all(math.isfinite(value) for value in values.values())
    assert 0 < values["v(ibias)"] < 3.3
    assert values["i(vdd)"] < 0


def test_operating_point_fails_on_a_broken_netlist(netlist, tmp_path):
    print("checking that a netlist with an undefined unit cell fails in ngspice")
    broken = tmp_path / "broken.spice"
    broken.write_text(netlist.read_text().replace(".subckt int1_mem_n ", ".subckt int1_nothing ", 1))
    (tmp_path / "op.spice").write_text(operating_point_deck(broken))
    with pytest.raises(SimulationError):
        printed(run_ngspice(tmp_path / "op.spice", timeout=300))


def operating_point_deck(path):
    return "\n".join([
        "INT1 operating point in phase 1",
        f".lib {MODELS} tt",
        f".include {path}",
        "Vdd vdd 0 3.3",
        "Vss vss 0 0",
        "Ibias vdd ibias 5u",
        "Voutp outp 0 2.0",
        "Voutn outn 0 2.0",
        "Vphi1 phi1 0 3.3",
        "Vphi2 phi2 0 0",
        "Vdp dp 0 3.3",
        "Vdn dn 0 0",
        "Iin inp inn 0",
        f"Xdut {' '.join(PORTS)} int1",
        ".control",
        "set num_threads=1",
        "op",
        "print v(ibias) v(xdut.xp) v(xdut.zp) v(xdut.g1p) i(vdd)",
        ".endc",
        ".end",
        "",
    ])


def printed(log):
    """name = value lines of the print statement; no line means the operating point did not converge."""
    text = log.read_text(errors="replace")
    if re.search(r"aborted|no convergence|singular matrix", text, re.IGNORECASE):
        raise SimulationError(f"operating point did not converge: {log}")
    values = {match.group(1).lower(): float(match.group(2))
              for match in re.finditer(r"^(v\([^)]+\)|i\([^)]+\)) = (\S+)", text, re.MULTILINE)}
    if not values:
        raise SimulationError(f"no printed values in {log}")
    return values


@pytest.mark.parametrize("source", [DESIGN, CASES / "folded_pair.toml"], ids=["frozen", "folded_pair"])
@pytest.mark.parametrize("counts", [None, OTHER_COUNTS], ids=["design", "other_counts"])
def test_instances_follow_the_counts(tmp_path, counts, source):
    design = source
    if counts:
        design = tmp_path / "other.toml"
        design.write_text(with_counts(source.read_text(), counts))
    print(f"checking the instance count of every unit in the netlist of {design.name}")
    count = load_design(design).counts
    rows = block_instances(compile_block(design, tmp_path / "build"))
    found = {}
    for _, _, cell in rows:
        found[cell] = found.get(cell, 0) + 1
    expected = {f"int1_{name}": value
                for name, value in instances_per_cell(count, load_design(design).topology.name).items()}
    for cell, value in expected.items():
        print(f"  {cell}: {found.get(cell, 0)} instances, {value} expected")
    assert {cell: value for cell, value in found.items() if cell in expected} == expected

    # OTA2 and OTA3 share the storage of copier 2, 2k and k a side
    for side in ("p", "n"):
        memory = [nodes for _, nodes, cell in rows if cell == "int1_mem_n" and nodes[1] == f"g2{side}"]
        ota2 = sum(1 for nodes in memory if nodes[2] == "tail2")
        ota3 = sum(1 for nodes in memory if nodes[2] == "tail3")
        print(f"  g2{side}: OTA2 {ota2}, OTA3 {ota3} memory instances")
        assert (ota2, ota3) == (count["pair"], count["ota3_pair"])
        assert ota2 == 2 * ota3


def test_no_multiplier_and_no_ideal_element(netlist):
    print("checking that every element is an X instance, with no m= anywhere")
    kit = load_kit("sky130")
    cells = {f"int1_{unit.name}" for unit in load_design(DESIGN).units}
    lines = [line for line in netlist.read_text().splitlines() if line.strip() and not line.startswith(("*", "."))]
    assert not [line for line in lines if re.search(r"(^|\s)m\s*=", line, re.IGNORECASE)]
    assert not [line for line in lines if line[0].upper() in IDEAL]
    rows = block_instances(netlist)
    print(f"  {len(rows)} instances in the block, {len(lines)} element lines in the file")
    assert rows and all(name[0].upper() == "X" and cell in cells | {kit.MIM["model"]} for name, _, cell in rows)


@pytest.mark.parametrize("line,reason", [
    ("R1 g1p vss 1k", "an ideal element"),
    ("Cs g1p vss 1p", "an ideal element"),
    ("Xa d g s b int1_mem_n m=2", "a multiplier"),
    ("Xa d g s int1_mem_n", "takes 4 nodes"),
    ("Xa d g s b int1_nothing", "neither a unit cell"),
])
def test_netlist_rules_stop_a_bad_line(line, reason):
    print(f"checking that {line!r} stops the compiler with {reason!r}")
    text = "\n".join([".subckt int1 " + " ".join(PORTS), "Xgood d g s b int1_mem_n", line, ".ends int1", ""])
    cells = {"int1_mem_n": ("d", "g", "s", "b")}
    check_block(text.replace(line + "\n", ""), "int1", PORTS, cells, "sky130_fd_pr__cap_mim_m3_1")
    with pytest.raises(NetlistError, match=reason):
        check_block(text, "int1", PORTS, cells, "sky130_fd_pr__cap_mim_m3_1")


@pytest.mark.parametrize("line,reason", [
    ("Xr ra rb vss res_triple", None),
    ("Xr ra rb res_triple", "takes 3 nodes, 2 given"),
    ("Xr ra rb vss vdd res_triple", "takes 3 nodes, 4 given"),
    ("Xa d g s res_triple b int1_mem_n", "takes 4 nodes, 5 given"),
])
def test_resistor_instance_takes_its_own_ports(line, reason):
    print(f"checking {line!r} against a block of a memory unit and a resistor unit")
    cells = {"int1_mem_n": ("d", "g", "s", "b"), "res_triple": ("p", "n", "b")}
    text = "\n".join([".subckt int1 " + " ".join(PORTS), "Xgood d g s b int1_mem_n", line, ".ends int1", ""])
    if reason is None:
        check_block(text, "int1", PORTS, cells, "sky130_fd_pr__cap_mim_m3_1")
        return
    with pytest.raises(NetlistError, match=reason):
        check_block(text, "int1", PORTS, cells, "sky130_fd_pr__cap_mim_m3_1")


def test_mim_side_against_a_hand_calculation(netlist):
    mim = load_kit("sky130").MIM

    # 1.81215 pF at 2 fF/um2 is 906.075 um2, a square of 30.1011 um drawn 0.15 um smaller: 29.9511 um
    print(f"1.81215 pF: side {um_text(mim_side(1.81215, mim, 5))} um, 29.95 written out")
    assert um_text(mim_side(1.81215, mim, 5)) == "29.95"

    # sides just either side of the midpoint between two grid points
    for side, grid in ((10.0026, "10.005"), (10.0024, "10")):
        capacitance = 2e-15 * (side + 0.15) ** 2 * 1e12
        print(f"{capacitance:.7f} pF: side {um_text(mim_side(capacitance, mim, 5))} um, {grid} written out")
        assert um_text(mim_side(capacitance, mim, 5)) == grid

    # the netlist's MIMs against the same formula
    sizing = load_design(DESIGN).sizing
    drawn = {}
    for line in netlist.read_text().splitlines():
        if line.startswith(("Xcs1_", "Xcs2_")):
            width = float(re.search(r"\bw=(\S+)", line).group(1))
            length = float(re.search(r"\bl=(\S+)", line).group(1))
            drawn.setdefault(line[:4], set()).add((width, length))
    for name, key in (("Xcs1", "c_mim_pf"), ("Xcs2", "c_mim_ota2_pf")):
        side = round((math.sqrt(sizing[key] * 1e-12 / 2e-15) - 0.15) / 0.005) * 0.005
        print(f"  {name}: {sorted(drawn[name])} um for {sizing[key]} pF, {side:.3f} um written out")
        assert len(drawn[name]) == 1
        width, length = drawn[name].pop()
        assert width == pytest.approx(side, abs=1e-9) and length == pytest.approx(side, abs=1e-9)


def test_half_rule_stops_the_compiler(tmp_path):
    print("checking that OTA3 with as many memory instances as OTA2 stops the compiler")
    count = load_design(DESIGN).counts
    design = tmp_path / "ota3_pair.toml"
    design.write_text(with_counts(DESIGN.read_text(), {"ota3_pair": count["ota3_pair"] + 1}))
    result = run_bigcopier("compile", design, "--build", tmp_path / "build")
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert f"count.ota3_pair = {count['ota3_pair'] + 1}: must be half of count.pair" in result.stderr
    assert not (tmp_path / "build" / "sky130" / "spice").exists()


def test_frozen_file_keeps_counts_and_drafts_and_compiles(tmp_path):
    print("freezing over a design file with other counts and a changed draft, then compiling it")
    current = with_counts(DESIGN.read_text(), {"load": 3})
    current, replaced = re.subn(r"(\[unit\.dio_cc\]\n(?:.*\n)*?)l = .*\n", r"\g<1>l = 15.0\n", current)
    assert replaced == 1
    design = tmp_path / "frozen.toml"
    design.write_text(current)
    result = run_bigcopier("size", "--build", tmp_path, "--design", design, "--freeze", "--tables", TABLES)
    print(f"  {result.stdout.strip().splitlines()[-1] if result.stdout.strip() else result.stderr.strip()}")
    assert result.returncode == 0, result.stderr

    frozen = load_design(design)
    units = {unit.name: unit for unit in frozen.units}
    chosen = tomllib.loads((tmp_path / "sky130" / "int1" / "sizing.toml").read_text())["role"]["psource"]["fingers"]
    print(f"  psource: {chosen} fingers chosen, {units['bias_p'].fingers} a unit on 3 loads")
    assert frozen.counts == load_design(DESIGN).counts | {"load": 3}
    assert units["bias_p"].fingers == max(1, math.floor(chosen / 3 + 0.5))
    assert units["dio_cc"].l == 15.0
    header = design.read_text().split("kit =")[0]
    assert ("The psource has" in header) == (chosen % 3 != 0)
    compile_block(design, tmp_path / "build")


def test_settling_deck_holds_the_probes_of_the_frozen_design(netlist):
    from bigcopier.benches import PROBES, probe_lines

    print("checking that the settling deck's device saves are those bigcopier bench writes for the design")
    deck = (ROOT / "benches" / "sky130" / "settling.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(deck) if line.strip() == PROBES[0])
    end = next(index for index, line in enumerate(deck) if line.strip() == PROBES[1])
    committed = [line.strip() for line in deck[start:end + 1]]
    written = probe_lines(netlist.read_text())
    print(f"  {len(committed)} lines in the deck, {len(written)} written for {netlist.name}")
    assert committed == written
    assert any("nfet_03v3_nvt[gmbs]" in line for line in written)


def test_headroom_deck_holds_the_probes_of_the_frozen_design(netlist):
    from bigcopier.benches import HEADROOM_PROBES, headroom_lines

    print("checking that the headroom deck's lists and saves are those bigcopier bench writes for the design")
    deck = (ROOT / "benches" / "sky130" / "headroom.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(deck) if line.strip() == HEADROOM_PROBES[0])
    end = next(index for index, line in enumerate(deck) if line.strip() == HEADROOM_PROBES[1])
    committed = [line.strip() for line in deck[start:end + 1]]
    written = headroom_lines(netlist.read_text())
    print(f"  {len(committed)} lines in the deck, {len(written)} written for {netlist.name}")
    assert committed == written


@pytest.mark.parametrize("drop, message", [("Xpair", "no pair instances"), ("Xconv_p0", "no instance xconv_p0"),
                                           (".subckt int1_mem_n", "does not define")])
def test_probe_lines_refuse_a_netlist_without_the_devices(netlist, drop, message):
    from bigcopier.benches import probe_lines

    print(f"checking that probe lines stop on a netlist without {drop}")
    text = "\n".join(line for line in netlist.read_text().splitlines() if not line.startswith(drop))
    with pytest.raises(SimulationError, match=message):
        probe_lines(text)


@pytest.mark.parametrize("name", ["folded_pair", "native_pair", "native_legs", "native_split", "native_sinks_20k",
                                  "native_sinks_40k", "native_sinks_60k", "sinks_legs_1", "sinks_legs_2",
                                  "sinks_split_1", "native_sinks_balanced", "cascoded_tails",
                                  "native_sinks_096", "pmos_sinks"])
def test_attempt_design_files_compile(tmp_path, name):
    print(f"checking that the design file of attempt {name} compiles into its topology's netlist")
    design = ROOT / "designs" / "attempts" / f"{name}.toml"
    text = compile_block(design, tmp_path / "build").read_text()
    numbered = name.startswith(("native_sinks", "sinks_"))
    assert load_design(design).topology.name == (name.rsplit("_", 1)[0] if numbered else name)
    if numbered:
        assert "int1_res_sink" in text and "int1_res_bias" in text and "int1_sw_dac" in text
    if name in ("native_legs", "native_split") or name.startswith("sinks_"):
        assert "int1_res_leg" in text and "sky130_fd_pr__res_high_po_0p35" in text
    if name.startswith("sinks_"):
        rows = block_instances(tmp_path / "build" / "sky130" / "spice" / "int1.spice")
        legs = [row for row in rows if row[2] == "int1_res_leg"]
        lift = [row for row in legs if row[0].startswith("Xrbias_vcm")]
        counts = load_design(design).counts
        print(f"  {len(legs)} res_leg instances, {len(lift)} under the common-mode reference")
        assert len(lift) == counts["cm_res"]
        if name.startswith("sinks_legs"):
            assert len(legs) - len(lift) == 4 * counts["pair"] + 2 * counts["ota3_pair"]
        else:
            assert len(legs) - len(lift) == 4
    if name.startswith("native"):
        assert "sky130_fd_pr__nfet_03v3_nvt" in text
    if name == "cascoded_tails":
        check_cascoded_tails(tmp_path / "build" / "sky130" / "spice" / "int1.spice", load_design(design).counts)


def check_cascoded_tails(netlist, counts):
    rows = block_instances(netlist)
    print(f"  checking the tail cascodes, the tails' replica and the lifted reference of {netlist.name}")
    for ota, tails, cascodes in ((1, counts["tail"], counts["tail_cascode"]), (2, counts["tail"], counts["tail_cascode"]),
                                 (3, counts["ota3_tail"], counts["ota3_tail_cascode"])):
        # tails on the replica's gate, under cascodes on their own gate
        tail = [nodes for name, nodes, cell in rows if name.startswith(f"Xtail{ota}_")]
        cascode = [nodes for name, nodes, cell in rows if name.startswith(f"Xtail_casc{ota}_")]
        print(f"  OTA{ota}: {len(tail)} tails, {len(cascode)} cascodes")
        assert len(tail) == tails and len(cascode) == cascodes
        assert {tuple(nodes) for nodes in tail} == {(f"tail{ota}_low", "vbl", "vss", "vss")}
        assert {tuple(nodes) for nodes in cascode} == {(f"tail{ota}", "vtc", f"tail{ota}_low", "vss")}
        pairs = [nodes for name, nodes, cell in rows if name.startswith(f"Xpair{ota}_")]
        assert pairs and {nodes[2] for nodes in pairs} == {f"tail{ota}"}

    # replica and resistors by their counts
    named = {}
    for name, nodes, cell in rows:
        named.setdefault(name.rstrip("0123456789"), []).append(cell)
    print(f"  replica: {named.get('Xbias_vbl_n')}, {named.get('Xbias_vbl_c')}")
    assert named["Xbias_vbl_n"] == ["int1_ref_n"] * counts["replica_stack"]
    assert named["Xbias_vbl_c"] == ["int1_casc_n"] * counts["replica_cascode"]
    assert named["Xrbias_vtc"] == ["int1_res_sink"] * counts["vtc_res"]
    assert named["Xrbias_vcm"] == ["int1_res_sink"] * counts["cm_res"]


@pytest.mark.parametrize("line, change", [("Xtail2_0 ", ("vbl", "vbn")), ("Xtail_casc3_0 ", ("vtc", "vbl")),
                                          ("Xrbias_vcm0 ", None), ("Xbias_vbl_c1 ", None)])
def test_cascoded_tails_check_refuses_a_changed_netlist(tmp_path, line, change):
    print(f"checking that the cascoded tails' check stops on a netlist with {line.strip()} changed")
    design = ROOT / "designs" / "attempts" / "cascoded_tails.toml"
    netlist = compile_block(design, tmp_path / "build")
    lines = netlist.read_text().splitlines()
    found = [index for index, text in enumerate(lines) if text.startswith(line)]
    assert len(found) == 1
    if change is None:
        del lines[found[0]]
    else:
        lines[found[0]] = lines[found[0]].replace(f" {change[0]} ", f" {change[1]} ")
    netlist.write_text("\n".join(lines) + "\n")
    with pytest.raises(AssertionError):
        check_cascoded_tails(netlist, load_design(design).counts)
