# Block netlist

import math
import re

import jinja2

from bigcopier.compiler.units import unit_netlist, unit_ports
from bigcopier.design import DesignError

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("bigcopier", "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)

# Element letters of ideal devices and sources, which the block must not hold
IDEAL = set("RCLVIEFGHB")


class NetlistError(DesignError):
    pass


class Table(dict):
    """A context table that stops on a key it does not hold and names it, where jinja2 would only say that
    an undefined value is not an integer."""

    def __init__(self, label, topology, items):
        super().__init__(items)
        self._label = label
        self._topology = topology

    def __missing__(self, key):
        raise NetlistError(f"{self._topology.template}: asks for {self._label}.{key}, which topology "
                           f"{self._topology.name} does not have")


def mim_side(capacitance_pf, mim, grid_nm):
    """Side in nm, on the grid, of the square MIM of a capacitance in pF."""
    area = capacitance_pf * 1e-12 / mim["area_capacitance"]
    side_um = math.sqrt(area) - mim["growth"] if area > 0 else 0.0
    return math.floor(side_um * 1000 / grid_nm + 0.5) * grid_nm


def um_text(value_nm):
    """A length in nm as um text with no trailing zeros, such as 29.95."""
    return f"{value_nm // 1000}.{value_nm % 1000:03d}".rstrip("0").rstrip(".")


def mim_context(design):
    mim = design.kit.MIM
    if design.sizing is None:
        raise DesignError(f"{design.path}: sizing: missing key, the block's MIM storage is sized from "
                          "c_mim_pf and c_mim_ota2_pf")
    context = {"model": mim["model"]}
    for ota, key in (("ota1", "c_mim_pf"), ("ota2", "c_mim_ota2_pf")):
        side = mim_side(design.sizing[key], mim, design.kit.GRID)
        if side < mim["least_side"] * 1000:
            raise DesignError(f"{design.path}: sizing.{key} = {design.sizing[key]!r}: a square MIM of "
                              f"{um_text(max(side, 0))} um is below the kit's least side of {mim['least_side']:g} um")
        context[ota] = {"w": um_text(side), "l": um_text(side)}
    return context


def block_netlist(design, generator):
    """The block's SPICE file, with every unit cell it instantiates."""
    topology = design.topology
    template = topology.template
    context = {
        "block": design.block,
        "topology": design.topology.name,
        "generator": generator,
        "source": str(design.path),
        "units": [unit_netlist(unit, design.kit).strip() for unit in design.units],
        "cell": Table("cell", topology, {unit.name: unit.cell for unit in design.units}),
        "count": Table("count", topology, design.counts),
        "mim": mim_context(design),
    }
    try:
        source = TEMPLATES.loader.get_source(TEMPLATES, template)[0]
    except jinja2.TemplateNotFound:
        raise NetlistError(f"topology {topology.name}: no template {template}") from None

    # name every unit and count the template asks for and the topology lacks, not only the first
    asked = sorted(set(re.findall(r"\b(cell|count)\.(\w+)", source)))
    lacking = [f"{table}.{key}" for table, key in asked if key not in context[table]]
    if lacking:
        raise NetlistError(f"{template}: asks for {', '.join(lacking)}, which topology {topology.name} does not have")
    try:
        text = TEMPLATES.get_template(template).render(**context)
    except jinja2.TemplateError as error:
        raise NetlistError(f"{template}: {error}") from None
    text = text.rstrip("\n") + "\n"
    cells = {unit.cell: unit_ports(unit, design.kit) for unit in design.units}
    check_block(text, design.block, topology.ports, cells, context["mim"]["model"])
    return text


def check_block(text, block, ports, cells, mim_model):
    """Stop unless every element of the block is an X instance of a unit cell or of the kit's MIM with the
    right number of nodes, and no line anywhere holds an ideal element or a multiplier. cells maps each unit
    cell to its ports."""
    inside = None
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue

        # no multiplier and no ideal element anywhere
        if re.search(r"(^|\s)m\s*=", line, re.IGNORECASE):
            raise NetlistError(f"{block}: line {number}: a multiplier m= in {line.strip()!r}")
        if words[0][0].upper() in IDEAL:
            raise NetlistError(f"{block}: line {number}: an ideal element in {line.strip()!r}")

        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] if len(words) > 1 else ""
            if inside == block:
                found = True
                if tuple(words[2:]) != tuple(ports):
                    raise NetlistError(f"{block}: line {number}: ports {' '.join(words[2:])}, the topology has "
                                       f"{' '.join(ports)}")
            continue
        if keyword == ".ends":
            inside = None
            continue
        if inside != block:
            continue

        # instances of the block
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].upper() != "X" or not nodes:
            raise NetlistError(f"{block}: line {number}: not an instance: {line.strip()!r}")
        cell = nodes[-1]
        expected = len(cells[cell]) if cell in cells else 2 if cell == mim_model else None
        if expected is None:
            raise NetlistError(f"{block}: line {number}: {cell} is neither a unit cell nor the kit's MIM")
        if len(nodes) - 1 != expected:
            raise NetlistError(f"{block}: line {number}: {cell} takes {expected} nodes, {len(nodes) - 1} given")
    if not found:
        raise NetlistError(f"{block}: no .subckt {block} in the netlist")
