# Guard ring and transistor primitives at awkward sizes

import klayout.db as kdb
import pytest

from bigcopier.compiler.primitives import Drawing, guard_ring, mosfet, poly_resistor
from bigcopier.kits import load_kit

KIT = load_kit("sky130")


def hole_count(region):
    return sum(polygon.holes() for polygon in region.merged().each())


RECTANGLES = [(0, 0, 1000, 1000), (-2345, 15, 7890, 1205), (5, 5, 805, 12345), (0, 0, 3335, 3335)]


@pytest.mark.parametrize("well", ["p", "n"])
@pytest.mark.parametrize("corners", RECTANGLES)
def test_guard_ring_closes_around_any_rectangle(corners, well):
    inner = kdb.Box(*corners)
    print(f"checking a {well}-type guard ring around {inner}")
    drawing = Drawing(KIT)
    outer, metal = guard_ring(drawing, inner, well)
    tap = drawing.region("tap").merged()
    assert tap.count() == 1
    assert hole_count(tap) == 1
    assert tap.bbox() == outer
    hole = kdb.Region(outer) - tap
    assert hole.bbox() == inner
    for layer in ("li", "met1"):
        assert hole_count(drawing.region(layer)) == 1
    licons = drawing.region("licon")
    assert licons.count() >= 4
    assert (licons - tap).is_empty()
    assert (drawing.region("mcon") - drawing.region("met1")).is_empty()
    assert (kdb.Region(metal) - drawing.region("met1")).is_empty()


def test_drawing_refuses_an_off_grid_shape():
    print("checking that a shape off the 5 nm grid is refused")
    drawing = Drawing(KIT)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        drawing.add("diff", kdb.Box(0, 0, 1002, 500))


@pytest.mark.parametrize("stack", [1, 3])
@pytest.mark.parametrize("fingers", [1, 2, 5])
@pytest.mark.parametrize("width,length", [(420, 500), (735, 855), (6000, 10000)])
def test_mosfet_gates(width, length, fingers, stack):
    print(f"checking a {fingers}-finger {width} x {length} nm NMOS, {stack} in series: gate count, area and "
          "terminal pads")
    drawing = Drawing(KIT)
    terminals = mosfet(drawing, KIT.DEVICES["nfet"], width, length, fingers, stack)
    gates = (drawing.region("poly") & drawing.region("diff")).merged()
    assert gates.count() == fingers * stack
    assert gates.area() == fingers * stack * width * length
    metal = drawing.region("met1").merged()
    for name in ("d", "g", "s"):
        assert (kdb.Region(terminals[name]) - metal).is_empty()
    assert metal.count() == 3
    owners = set()
    for name in "dgs":
        touching = [piece.bbox() for piece in metal.each() if piece.bbox().overlaps(terminals[name])]
        assert len(touching) == 1
        owners.add(touching[0])
    assert len(owners) == 3


@pytest.mark.parametrize("segments", [1, 2, 5])
@pytest.mark.parametrize("width", sorted(KIT.DEVICES["rhigh"]["widths"]))
def test_poly_resistor_segments(width, segments):
    print(f"checking {segments} P+ poly resistor segments of {width} um: bodies, slots and end pads")
    drawing = Drawing(KIT)
    width_nm = round(width * 1000)
    terminals = poly_resistor(drawing, width_nm, 2000, segments, 500)
    poly, body = drawing.region("poly").merged(), drawing.region("polyres").merged()
    assert poly.count() == body.count() == len(terminals["bodies"]) == segments
    assert body.area() == segments * width_nm * 2000
    slots = drawing.region("licon").merged()
    assert (slots - poly).is_empty() and (slots & body).is_empty()
    assert (slots - drawing.region("li")).is_empty()

    # the metal 1 joints leave the ends apart and every segment on the chain
    metal = drawing.region("met1").merged()
    ends = [metal.interacting(kdb.Region(terminals[name])) for name in ("p", "n")]
    assert all(piece.count() == 1 for piece in ends)
    assert ends[0].interacting(ends[1]).is_empty()
    assert metal.count() == segments + 1
