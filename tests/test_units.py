# Unit cells: gate area in the layout against the netlist

import re

import klayout.db as kdb
import pytest

from bigcopier.design import load_design, load_units
from helpers import CASES, DESIGN, run_bigcopier

# resistor units have no gate; LVS and extraction in signoff run read their segments
DESIGN_UNITS = [unit for unit in load_design(DESIGN).units if unit.role != "resistor"]
NATIVE = CASES / "native_units.toml"
NATIVE_UNITS = load_units(NATIVE).units


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    result = run_bigcopier("compile", DESIGN, "--build", folder)
    assert result.returncode == 0, result.stderr
    return folder / "sky130"


def netlist_gate_area(path):
    """Sum of w times l over the device lines of a unit netlist, in um2."""
    total = 0.0
    devices = 0
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        width = float(re.search(r"\bw=([0-9.eE+-]+)", line).group(1))
        length = float(re.search(r"\bl=([0-9.eE+-]+)", line).group(1))
        total += width * length
        devices += 1
    return total, devices


def drawn_gate_area(path):
    """Poly over diffusion in the GDS, in um2, and the number of separate gates."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(66, 20)))
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    gates = (poly & diff).merged()
    return gates.area() * layout.dbu ** 2, gates.count()


@pytest.mark.parametrize("unit", DESIGN_UNITS, ids=[unit.cell for unit in DESIGN_UNITS])
def test_gate_area_matches_netlist(build, unit):
    print(f"checking drawn gate area of {unit.cell} against its netlist")
    from_netlist, devices = netlist_gate_area(build / "spice" / f"{unit.cell}.spice")
    drawn, gates = drawn_gate_area(build / "gds" / f"{unit.cell}.gds")
    expected = unit.w * unit.l * unit.fingers * unit.stack
    print(f"  netlist {from_netlist:.4f} um2 in {devices} devices, drawn {drawn:.4f} um2 in {gates} gates, "
          f"design {expected:.4f} um2")
    assert devices == gates == unit.fingers * unit.stack
    assert from_netlist == pytest.approx(expected, rel=1e-9)
    assert drawn == pytest.approx(from_netlist, rel=0.01)


def test_gate_area_measure_sees_a_missing_finger(tmp_path):
    print("checking that the gate area measure tells 2 fingers from 3 in a drawn layout")
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("two_gates")
    cell.shapes(layout.layer(65, 20)).insert(kdb.Box(0, 0, 5000, 1000))
    for left in (500, 2000):
        cell.shapes(layout.layer(66, 20)).insert(kdb.Box(left, -200, left + 500, 1200))
    layout.write(str(tmp_path / "two.gds"))
    area, gates = drawn_gate_area(tmp_path / "two.gds")
    assert gates == 2
    assert area == pytest.approx(2 * 1.0 * 0.5, rel=1e-9)
    assert area != pytest.approx(3 * 1.0 * 0.5, rel=0.01)


@pytest.fixture(scope="module")
def native(tmp_path_factory):
    folder = tmp_path_factory.mktemp("native")
    result = run_bigcopier("units", NATIVE, "--build", folder)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    return folder / "sky130"


def device_lines(path):
    """(name, drain, gate, source, bulk, model) of every device line of a unit netlist."""
    return [tuple(line.split()[:6]) for line in path.read_text().splitlines() if line.startswith("X")]


@pytest.mark.parametrize("unit", NATIVE_UNITS, ids=[unit.cell for unit in NATIVE_UNITS])
def test_stack_runs_in_series_through_named_inner_nodes(native, unit):
    print(f"checking the series chains of {unit.cell}: {unit.fingers} x {unit.stack} in series")
    rows = device_lines(native / "spice" / f"{unit.cell}.spice")
    assert len(rows) == unit.fingers * unit.stack
    assert {row[2] for row in rows} == {"g"}
    assert {row[4] for row in rows} == {"b"}
    assert {row[5] for row in rows} == {"sky130_fd_pr__nfet_03v3_nvt"}

    # walk each chain from s to d
    for finger in range(unit.fingers):
        chain = rows[finger * unit.stack:(finger + 1) * unit.stack]
        node = "s"
        for name, drain, _, source, _, _ in chain:
            assert source == node, f"{name} starts at {source}, not at {node}"
            node = drain
        assert node == "d"
        inner = [row[1] for row in chain[:-1]]
        print(f"  finger {finger + 1}: s, {', '.join(inner) or 'no inner node'}, d")
        assert inner == [f"n{finger + 1}_{position}" for position in range(1, unit.stack)]
    inner_nodes = [row[1] for row in rows if row[1] != "d"]
    assert len(set(inner_nodes)) == len(inner_nodes)


@pytest.mark.parametrize("unit", NATIVE_UNITS, ids=[unit.cell for unit in NATIVE_UNITS])
def test_native_markers_cover_every_gate(native, unit):
    print(f"checking gates, LVTN and LVID of {unit.cell}")
    layout = kdb.Layout()
    layout.read(str(native / "gds" / f"{unit.cell}.gds"))
    top = layout.top_cell()

    def region(number, datatype):
        return kdb.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()

    gates = (region(66, 20) & region(65, 20)).merged()
    lvtn, lvid = region(125, 44), region(81, 60)
    print(f"  {gates.count()} gates, cell {top.bbox().width() / 1000:g} x {top.bbox().height() / 1000:g} um")
    assert gates.count() == unit.fingers * unit.stack
    assert gates.area() == pytest.approx(unit.fingers * unit.stack * unit.w * unit.l * 1e6)

    # check LVTN against rule lvtn.4b (180 nm) and LVID against Magic's own growth of 100 nm
    assert (gates.sized(180) - lvtn).is_empty()
    assert (gates.sized(100) - lvid).is_empty()
    assert (region(65, 44) & (lvtn + lvid)).is_empty()

    # check that the diffusion between stacked gates carries no contact
    contacts = region(66, 44) & region(65, 20)
    bare = [piece for piece in (region(65, 20) - region(66, 20)).each()
            if contacts.interacting(kdb.Region(piece)).is_empty()]
    assert len(bare) == unit.fingers * (unit.stack - 1)


RESISTORS = CASES / "resistor_units.toml"
RESISTOR_UNITS = load_units(RESISTORS).units


@pytest.fixture(scope="module")
def resistors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistors")
    result = run_bigcopier("units", RESISTORS, "--build", folder)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    return folder / "sky130"


@pytest.mark.parametrize("unit", RESISTOR_UNITS, ids=[unit.cell for unit in RESISTOR_UNITS])
def test_resistor_segments_run_in_series(resistors, unit):
    print(f"checking the series chain of {unit.cell}: {unit.fingers} segments of {unit.w} x {unit.l} um")
    text = (resistors / "spice" / f"{unit.cell}.spice").read_text()
    assert f".subckt {unit.cell} p n b\n" in text
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(rows) == unit.fingers
    assert {tuple(row[3:]) for row in rows} == {("b", "sky130_fd_pr__res_high_po_0p35", f"l={unit.l:g}")}
    assert not re.search(r"\b[wm]=", text)

    # walk the chain from p to n
    node = "p"
    for name, upper, lower, *_ in rows:
        assert upper == node, f"{name} starts at {upper}, not at {node}"
        node = lower
    assert node == "n"
    inner = [row[2] for row in rows[:-1]]
    print(f"  p, {', '.join(inner) or 'no inner node'}, n")
    assert inner == [f"mid{index}" for index in range(1, unit.fingers)]


@pytest.mark.parametrize("unit", RESISTOR_UNITS, ids=[unit.cell for unit in RESISTOR_UNITS])
def test_resistor_markers_cover_every_body(resistors, unit):
    print(f"checking poly, poly.res, RPM, PSDM and NPC of {unit.cell}")
    layout = kdb.Layout()
    layout.read(str(resistors / "gds" / f"{unit.cell}.gds"))
    top = layout.top_cell()

    def region(number, datatype):
        return kdb.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()

    poly, body = region(66, 20), region(66, 13)
    print(f"  {poly.count()} segments, {body.count()} bodies, cell {top.bbox().width() / 1000:g} x "
          f"{top.bbox().height() / 1000:g} um")
    assert poly.count() == body.count() == unit.fingers
    assert body.area() == pytest.approx(unit.fingers * unit.w * unit.l * 1e6)
    assert all(piece.bbox().width() == round(unit.w * 1000) for piece in body.each())
    assert (body - poly).is_empty()

    # check the implants against Magic's own growth: RPM 200, PSDM 110 and NPC 95 nm
    for (number, datatype), growth in (((86, 20), 200), ((94, 20), 110), ((95, 20), 95)):
        assert (poly.sized(growth) - region(number, datatype)).is_empty(), f"{number}/{datatype}"

    # check that two contact slots of 0.19 x 2 um sit on each segment, clear of the body
    slots = region(66, 44) & poly
    assert slots.count() == 2 * unit.fingers
    assert {(piece.bbox().width(), piece.bbox().height()) for piece in slots.each()} == {(190, 2000)}
    assert (slots & body).is_empty()
    assert region(65, 20).is_empty()

    # check the pins, with b on the ring
    labels = {shape.text_string for shape in top.shapes(layout.layer(68, 5)).each() if shape.is_text()}
    assert labels == {"p", "n", "b"}
    assert not region(65, 44).is_empty()
