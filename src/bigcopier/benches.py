# Bench runner

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bigcopier.corners import CornerError, CORNERS
from bigcopier.spice import SimulationError, run_ngspice

ROOT = Path(__file__).resolve().parents[2]
BENCHES = {
    "settling": ("benches/sky130/settling.spice", "benches/sky130/settling_post.py"),
    "noise": ("benches/sky130/noise.spice", "benches/sky130/noise_post.py"),
    "supply": ("benches/sky130/supply.spice", "benches/sky130/supply_post.py"),
    "mirror": ("benches/sky130/mirror.spice", "benches/sky130/mirror_post.py"),
    "startup": ("benches/sky130/startup.spice", "benches/sky130/startup_post.py"),
    "headroom": ("benches/sky130/headroom.spice", "benches/sky130/headroom_post.py"),
}
NETLIST = "build/sky130/spice/int1.spice"
MODELS = "sky130A/libs.tech/combined"
PASSIVE_FILES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
RUN_SECONDS = 1800

# start-up lines that signoff gives every sky130 run; without the kit's HSPICE compatibility the benches read
# the state 0.03 % apart from signoff's
SKY130_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck")

# The settling deck's device saves sit between these lines. bigcopier bench writes them afresh for the netlist
# it runs, because their names follow the memory unit's device and stack.
PROBES = ("* pair probes, written by bigcopier bench for the netlist it runs", "* end of pair probes")
PAIR_QUANTITIES = ("gm", "gds", "gmbs", "cgg")
SATURATED = ("xtail1_0", "xtail2_0", "xconv_p0", "xconv_n0", "xcsp_ota2_p0", "xcsp_ota2_n0", "xsrc_ota2_p0",
             "xsrc_ota2_n0", "xcsn2_p0", "xcsn2_n0", "xsink_trim_p0", "xsink_trim_n0", "xcmsink_p0", "xcmsink_n0")

# The headroom deck's pair current lists and device saves sit between these lines, written for the netlist it runs
HEADROOM_PROBES = ("* headroom probes, written by bigcopier bench for the netlist it runs", "* end of headroom probes")
SWITCH_UNITS = ("sw_n", "sw_p", "sw_dac")
MOS_MODEL = re.compile(r"__[np]fet_")

# Every deck holds the outputs at vhold from this line; a topology with another output_hold gets it rewritten
HOLD_LINE = ".param vhold={vdd - 1.1}"
TITLE_TOPOLOGY = re.compile(r"^\*\s*\w+: INT1 and DAC1, topology (\w+)\s*$")

# Stage groups of the headroom bench by instance prefix. The memory pairs of OTA1 and OTA2 are split into their on
# and off sides by the post script, from the sign of each copier's state.
STAGE_GROUPS = (
    ("tail", ("xtail1_", "xtail2_", "xtail_casc1_", "xtail_casc2_")),
    ("pair", ("xpair1_", "xpair2_")),
    ("nmos_cascode", ("xcsn1_", "xcsn2_")),
    ("pmos_cascode", ("xcsp_",)),
    ("pmos_source", ("xsrc_",)),
    ("conveyor", ("xconv_",)),
    ("bus_sinks", ("xsink_", "xcmsink_")),
    ("dac1", ("xdac_", "xtwin_", "xdump")),
    ("bias", ("xbias_", "xref")),
    ("common_mode", ("xcmr_",)),
    ("ota3", ("xtail3_", "xtail_casc3_", "xpair3_", "xcsn3_", "xcsp3_", "xsrc3_")),
)


def header(corner):
    """Model and corner lines in the order signoff writes them for a sky130 corner."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MODELS).is_dir():
        raise SimulationError("PDK_ROOT does not hold sky130A's combined models")
    models = Path(root) / MODELS
    parameters, rescap = PASSIVE_FILES[corner.passives]
    lines = [f"* run at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, {corner.passives} passives"]
    lines += [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                                                              ("process_mc_factor", 1), ("mismatch_factor", 1))]
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines += [f".include {models / name}" for name in files]
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def subcircuits(text):
    """Instance lines of every subcircuit of a netlist: {name: [(instance, nodes, cell or model)]}."""
    found, inside = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower()
            found[inside] = []
        elif keyword == ".ends":
            inside = None
        elif inside and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            found[inside].append((keyword, nodes[:-1], nodes[-1].lower()))
    return found


def device_paths(cells, instance, cell):
    """ngspice paths of every transistor of a unit instance in xdut."""
    if cell not in cells:
        raise SimulationError(f"instance {instance} of cell {cell}, which the netlist does not define")
    return [f"@m.xdut.{instance}.{finger}.m{model}" for finger, _, model in cells[cell]]


def probe_lines(text, block="int1"):
    """save lines for the pair devices of OTA1, OTA2 and OTA3, the storage MIMs and the saturated devices of the
    storage node and OTA output stacks."""
    cells = subcircuits(text)
    if block not in cells:
        raise SimulationError(f"no .subckt {block} in the netlist")
    instances = {instance: cell for instance, _, cell in cells[block]}
    lines = [PROBES[0]]
    pairs = [instance for instance in instances if instance.startswith(("xpair1_", "xpair2_", "xpair3_"))]
    if not pairs:
        raise SimulationError(f"{block} has no pair instances xpair1_, xpair2_ or xpair3_")
    for instance in pairs:
        quantities = ("cgg",) if instance.startswith("xpair3_") else PAIR_QUANTITIES
        paths = device_paths(cells, instance, instances[instance])
        lines.append("save " + " ".join(f"{path}[{quantity}]" for path in paths for quantity in quantities))
    for instance in SATURATED:
        if instance not in instances:
            raise SimulationError(f"{block} has no instance {instance}")
        path = device_paths(cells, instance, instances[instance])[0]
        lines.append(f"save {path}[vds] {path}[vdsat]")
    lines.append("save @c.xdut.xcs1_p.c1[capacitance] @c.xdut.xcs2_p.c1[capacitance]")
    return lines + [PROBES[1]]


def stage_group(instance):
    """Stage group of a unit instance of the block, or None where no prefix places it."""
    for group, prefixes in STAGE_GROUPS:
        if instance.startswith(prefixes):
            return group
    return None


def cell_ports(text):
    """Ports of every subcircuit of a netlist: {name: [port]}."""
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def block_transistors(text, block="int1"):
    """Every transistor of the block's unit instances with its drain, gate and source on block nodes, and the
    terminals on each node as (terminal, gate) pairs: d and s of a transistor carry its gate, others None."""
    cells = subcircuits(text)
    ports = cell_ports(text)
    if block not in cells:
        raise SimulationError(f"no .subckt {block} in the netlist")
    devices, terminals = [], {}
    for instance, nodes, cell in cells[block]:
        if cell.startswith(f"{block}_") and cell not in cells:
            raise SimulationError(f"instance {instance} of cell {cell}, which the netlist does not define")
        if cell not in cells:
            for node in nodes:
                terminals.setdefault(node, []).append(("other", None))
            continue
        if len(ports[cell]) != len(nodes):
            raise SimulationError(f"instance {instance} has {len(nodes)} nodes, cell {cell} {len(ports[cell])} ports")
        outer = dict(zip(ports[cell], nodes))
        for finger, inner, model in cells[cell]:
            names = [outer.get(node, f"{instance}.{node}") for node in inner]
            if not MOS_MODEL.search(model):
                for node in names:
                    terminals.setdefault(node, []).append(("other", None))
                continue
            drain, gate, source, bulk = names[:4]
            for node, terminal in ((drain, "d"), (gate, "g"), (source, "s"), (bulk, "b")):
                terminals.setdefault(node, []).append((terminal, gate if terminal in "ds" else None))
            devices.append((instance, cell, f"@m.xdut.{instance}.{finger}.m{model}", drain, gate, source))
    return devices, terminals


def inner_node(connections, gate):
    """Whether a node only joins drains and sources of devices on one gate, as inside a series stack."""
    kinds = {terminal for terminal, _ in connections}
    return kinds == {"d", "s"} and {other for _, other in connections} == {gate}


def headroom_devices(text, block="int1"):
    """Transistors of the block that must be saturated, as (instance, path): every one but those of the switch
    units, the diodes and the lower devices of a series stack, whose drain only meets the next device's source."""
    devices, terminals = block_transistors(text, block)
    ports = set(cell_ports(text)[block])
    switches = tuple(f"_{unit}" for unit in SWITCH_UNITS)
    chosen = [(instance, path) for instance, cell, path, drain, gate, _ in devices
              if not cell.endswith(switches) and drain != gate
              and (drain in ports or not inner_node(terminals[drain], gate))]
    if not chosen:
        raise SimulationError(f"{block} has no transistor that must be saturated")
    return chosen


def headroom_lines(text, block="int1"):
    """set lines of the top pair devices of OTA1 and OTA2, whose drain currents give each copier's state, and
    save lines of vds and vdsat of every device that must be saturated."""
    devices = headroom_devices(text, block)
    lines = [HEADROOM_PROBES[0]]
    for copier in (1, 2):
        for side in ("p", "n"):
            paths = [path for instance, path in devices if instance.startswith(f"xpair{copier}_{side}")]
            if not paths:
                raise SimulationError(f"{block} has no pair instances xpair{copier}_{side}")
            lines.append(f"set pair{copier}{side} = ( " + " ".join(f"{path}[id]" for path in paths) + " )")
    lines.append(f"set devices = {len(devices)}")

    # a PMOS pair pushes its current into the summing node, so its state takes the other sign
    kinds = {MOS_MODEL.search(path).group(0) for instance, path in devices if instance.startswith(("xpair1_", "xpair2_"))}
    if len(kinds) != 1:
        raise SimulationError(f"{block}: the pairs of OTA1 and OTA2 mix device polarities")
    lines.append(f"set pairsign = {-1 if kinds == {'__pfet_'} else 1}")
    by_instance = {}
    for instance, path in devices:
        by_instance.setdefault(instance, []).append(path)
    for instance, paths in by_instance.items():
        quantities = ("vds", "vdsat", "id") if instance.startswith(("xpair1_", "xpair2_")) else ("vds", "vdsat")
        lines.append("save " + " ".join(f"{path}[{quantity}]" for path in paths for quantity in quantities))
    return lines + [HEADROOM_PROBES[1]]


def with_probes(deck, netlist_text):
    """The deck with its probe lines written for the netlist."""
    lines, written = deck.splitlines(), False
    for marks_text, writer in ((PROBES, probe_lines), (HEADROOM_PROBES, headroom_lines)):
        marks = [index for index, line in enumerate(lines) if line.strip() in marks_text]
        if len(marks) != 2 or lines[marks[0]].strip() != marks_text[0]:
            continue
        indent = lines[marks[0]][:len(lines[marks[0]]) - len(lines[marks[0]].lstrip())]
        probes = [indent + line for line in writer(netlist_text)]
        lines, written = lines[:marks[0]] + probes + lines[marks[1] + 1:], True
    return "\n".join(lines) + "\n" if written else deck


def output_hold(netlist_text):
    """The output voltage of the topology named in a block netlist's title, vdd - 1.1 where none is named."""
    from bigcopier.compiler.topology import TOPOLOGIES

    first = netlist_text.splitlines()[0] if netlist_text else ""
    match = TITLE_TOPOLOGY.match(first)
    if not match:
        return "vdd - 1.1"
    if match.group(1) not in TOPOLOGIES:
        raise SimulationError(f"the netlist names topology {match.group(1)!r}, which bigcopier does not know")
    return TOPOLOGIES[match.group(1)].output_hold


def with_hold(deck, hold):
    """The deck with its outputs held at hold, in V or as an expression of vdd."""
    if hold == "vdd - 1.1":
        return deck
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == HOLD_LINE]
    if len(found) != 1:
        raise SimulationError(f"the deck has {len(found)} lines {HOLD_LINE!r}, so its outputs cannot be moved to {hold}")
    lines[found[0]] = f".param vhold={{{hold}}}"
    return "\n".join(lines) + "\n"


def figures_of(text):
    """name = number lines of a log or a post script's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_bench(name, corner_name, build="build", netlist=NETLIST, design=None):
    """Run one bench at one corner or crossing in its own folder and return its printed figures."""
    if name not in BENCHES:
        raise SimulationError(f"unknown bench {name!r} (known: {', '.join(BENCHES)})")
    if corner_name not in CORNERS:
        raise CornerError(f"unknown corner {corner_name!r} (known: {', '.join(CORNERS)})")
    corner = CORNERS[corner_name]
    deck_path, post_path = (ROOT / part for part in BENCHES[name])
    netlist = (ROOT / netlist).resolve()
    if not netlist.is_file():
        raise SimulationError(f"{netlist}: no block netlist; run make compile first")

    # write the run folder afresh
    folder = (ROOT / build / "bench" / name / corner_name).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist_text = netlist.read_text()
    deck_text = with_hold(with_probes(deck_path.read_text(), netlist_text), output_hold(netlist_text))
    title, _, body = deck_text.partition("\n")
    deck = folder / "run.sp"
    deck.write_text("\n".join([title, *header(corner), f".include {netlist}", body]))

    print(f"bench: {name} at {corner_name} in {folder}", flush=True)
    log = run_ngspice(deck, timeout=RUN_SECONDS, init=SKY130_INIT)
    figures = figures_of(log.read_text(errors="replace"))

    # post script with the variables signoff sets
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner_name,
                       SIGNOFF_PROCESS=corner.process, SIGNOFF_VDD=f"{corner.vdd:g}", SIGNOFF_TEMP=f"{corner.temp:g}")
    if design:
        environment["BIGCOPIER_DESIGN"] = str(Path(design).resolve())
    try:
        result = subprocess.run([sys.executable, str(post_path)], cwd=ROOT, env=environment, capture_output=True,
                                text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{post_path.name} ran past {RUN_SECONDS} s in {folder}") from None
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{post_path.name} failed in {folder}: {result.stderr.strip()}")
    figures.update(figures_of(result.stdout))

    # pass on the post script's text lines, such as the device that a figure belongs to
    for line in result.stdout.splitlines():
        if line.strip() and not FIGURE.match(line):
            print(f"{name}: {line.strip()}", flush=True)
    return figures


SETTLING_FIGURE = "python3 -m bigcopier bench-figure"
OUTPUT_SCALE = 0.5
UNIT_CURRENT = 5e-6


def settling_figure(corner_name="ss_hot", build="build", netlist=NETLIST, out="doc/figures"):
    """Run the settling bench at a corner and plot the state read from OTA3 against time over the step
    period, both polarities, with each half phase alone at 2.048 MHz against the slow reference."""
    from bigcopier.spice import read_raw
    from bigcopier.svgplot import plot

    run_bench("settling", corner_name, build, netlist)
    folder = (ROOT / build / "bench" / "settling" / corner_name).resolve()
    series = []
    for polarity, sign in (("pos", 1), ("neg", -1)):
        for index, label in ((0, "reference"), (1, "phi1 fast"), (2, "phi2 fast")):
            vectors = read_raw(folder / f"settling_{polarity}_{index}.raw")
            time = vectors["time"]
            state = (vectors["i(vop)"] - vectors["i(von)"]) / OUTPUT_SCALE / UNIT_CURRENT

            # show from the preloaded state to the read period, thinned to about 600 points
            keep = (time > 4.5e-6) & (time < 16.8e-6)
            step = max(1, int(keep.sum() // 600))
            series.append((f"{label}, {'+' if sign > 0 else '-'}", time[keep][::step] * 1e6,
                           state[keep][::step]))
    svg = plot(series, f"Settling bench at {corner_name}: state read from OTA3", "time (us)", "state (I)",
               SETTLING_FIGURE, legend="lower right")
    path = ROOT / out / f"settling-{corner_name}.svg"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(svg)
    return path
