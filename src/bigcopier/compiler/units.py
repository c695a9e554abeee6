# Unit cells

import klayout.db as kdb

from bigcopier.compiler.primitives import Drawing, grown, guard_ring, mosfet, poly_resistor

PORTS = ("d", "g", "s", "b")
RESISTOR_PORTS = ("p", "n", "b")

# Space from the device's outline to the inside of its ring, clear of rule diff/tap.15b with margin
RING_CLEARANCE = 500

# Poly space between resistor segments, 330 nm above li.3 between their heads
SEGMENT_SPACE = 500


def nm(value_um):
    return int(round(value_um * 1000))


def fingers(unit):
    """One row a device: (instance, drain node, source node, width um, length um); the netlist and the layout
    share this list. The devices of a stacked finger run in series from s through its inner nodes to d."""
    rows = []
    for finger in range(1, unit.fingers + 1):
        if unit.stack == 1:
            rows.append((f"M{finger}", "d", "s", unit.w, unit.l))
            continue
        nodes = ["s", *(f"n{finger}_{position}" for position in range(1, unit.stack)), "d"]
        for position in range(1, unit.stack + 1):
            rows.append((f"M{finger}_{position}", nodes[position], nodes[position - 1], unit.w, unit.l))
    return rows


def is_resistor(unit, kit):
    return kit.DEVICES[unit.device].get("kind") == "resistor"


def unit_ports(unit, kit):
    return RESISTOR_PORTS if is_resistor(unit, kit) else PORTS


def segments(unit):
    """One row a resistor segment: (instance, upper node, lower node), in series from p through named inner
    nodes to n."""
    nodes = ["p", *(f"mid{index}" for index in range(1, unit.fingers)), "n"]
    return [(f"R{index}", nodes[index - 1], nodes[index]) for index in range(1, unit.fingers + 1)]


def resistor_netlist(unit, kit):
    model = kit.DEVICES[unit.device]["widths"][unit.w]
    lines = [f"* {unit.cell}: {unit.role} unit, {unit.device}, {unit.fingers} x {unit.w} / {unit.l} um in series",
             f".subckt {unit.cell} {' '.join(RESISTOR_PORTS)}"]
    for name, upper, lower in segments(unit):
        lines.append(f"X{name} {upper} {lower} b {model} l={unit.l:g}")
    lines.append(f".ends {unit.cell}")
    return "\n".join(lines) + "\n"


def unit_netlist(unit, kit):
    if is_resistor(unit, kit):
        return resistor_netlist(unit, kit)
    model = kit.DEVICES[unit.device]["model"]
    shape = f"{unit.fingers} x {unit.w} / {unit.l} um"
    if unit.stack > 1:
        shape += f", {unit.stack} in series"
    lines = [f"* {unit.cell}: {unit.role} unit, {unit.device}, {shape}", f".subckt {unit.cell} {' '.join(PORTS)}"]
    for name, drain, source, width, length in fingers(unit):
        lines.append(f"X{name} {drain} g {source} b {model} w={width:g} l={length:g}")
    lines.append(f".ends {unit.cell}")
    return "\n".join(lines) + "\n"


def unit_drawing(unit, kit):
    drawing = Drawing(kit)
    device = kit.DEVICES[unit.device]
    if is_resistor(unit, kit):
        terminals = poly_resistor(drawing, nm(unit.w), nm(unit.l), unit.fingers, SEGMENT_SPACE)
    else:
        rows = fingers(unit)

        # count the columns, one for each device that starts at the source
        columns = sum(1 for row in rows if row[2] == "s")
        _, _, _, width, length = rows[0]
        terminals = mosfet(drawing, device, nm(width), nm(length), columns, len(rows) // columns)

    # ring, then the well and the thick-oxide marker around everything
    inner = grown(drawing.bbox(), RING_CLEARANCE)
    outer, ring_metal = guard_ring(drawing, inner, device["well"])
    rules = kit.RULES
    if device["well"] == "n":
        well = drawing.add("nwell", grown(outer, rules["diff/tap.19"]))
        drawing.add("hvi", well)
    else:
        drawing.add("hvi", grown(outer, rules["hvi.enclosure"]))

    for port in unit_ports(unit, kit)[:-1]:
        drawing.label(port, terminals[port])
    drawing.label("b", ring_metal)
    return drawing


def unit_layout(unit, kit):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(unit.cell)
    unit_drawing(unit, kit).write(layout, cell)
    return layout
