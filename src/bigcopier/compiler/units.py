# Unit cells

import klayout.db as kdb

from bigcopier.compiler.primitives import Drawing, grown, guard_ring, mosfet

PORTS = ("d", "g", "s", "b")

# Space from the device's outline to the inside of its ring, clear of rule diff/tap.15b with margin
RING_CLEARANCE = 500


def nm(value_um):
    return int(round(value_um * 1000))


def fingers(unit):
    """One row a finger: (instance, width um, length um); the netlist and the layout share this list."""
    return [(f"M{index + 1}", unit.w, unit.l) for index in range(unit.fingers)]


def unit_netlist(unit, kit):
    model = kit.DEVICES[unit.device]["model"]
    lines = [f"* {unit.cell}: {unit.role} unit, {unit.device}, {unit.fingers} x {unit.w} / {unit.l} um",
             f".subckt {unit.cell} {' '.join(PORTS)}"]
    for name, width, length in fingers(unit):
        lines.append(f"X{name} d g s b {model} w={width:g} l={length:g}")
    lines.append(f".ends {unit.cell}")
    return "\n".join(lines) + "\n"


def unit_drawing(unit, kit):
    drawing = Drawing(kit)
    device = kit.DEVICES[unit.device]
    rows = fingers(unit)
    terminals = mosfet(drawing, device, nm(rows[0][1]), nm(rows[0][2]), len(rows))

    # ring, then the well and the thick-oxide marker around everything
    inner = grown(drawing.bbox(), RING_CLEARANCE)
    outer, ring_metal = guard_ring(drawing, inner, device["well"])
    rules = kit.RULES
    if device["well"] == "n":
        well = drawing.add("nwell", grown(outer, rules["diff/tap.19"]))
        drawing.add("hvi", well)
    else:
        drawing.add("hvi", grown(outer, rules["hvi.enclosure"]))

    for port in ("d", "g", "s"):
        drawing.label(port, terminals[port])
    drawing.label("b", ring_metal)
    return drawing


def unit_layout(unit, kit):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(unit.cell)
    unit_drawing(unit, kit).write(layout, cell)
    return layout
