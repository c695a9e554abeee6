# Unit cells: gate area in the layout against the netlist

import re

import klayout.db as kdb
import pytest

from bigcopier.design import load_design
from helpers import DESIGN, run_bigcopier

DESIGN_UNITS = load_design(DESIGN).units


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
    expected = unit.w * unit.l * unit.fingers
    print(f"  netlist {from_netlist:.4f} um2 in {devices} devices, drawn {drawn:.4f} um2 in {gates} gates, "
          f"design {expected:.4f} um2")
    assert devices == unit.fingers
    assert gates == unit.fingers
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
