# Design file reader

import dataclasses
import math
import tomllib
from pathlib import Path

from bigcopier.compiler.topology import TOPOLOGIES
from bigcopier.kits import KitError, load_kit

UNIT_KEYS = {"device", "role", "w", "l", "fingers"}
OPTIONAL_UNIT_KEYS = {"stack"}
MOST_STACK = 8
SIZING_KEYS = {"c_pf", "c_s_pf", "c_mim_pf", "c_mim_ota2_pf", "state", "step", "gap_ns", "degeneration_ohm"}
ROLES = {"memory", "cascode", "switch", "bias", "resistor"}
TOP_KEYS = ("kit", "block", "topology", "unit", "count")


class DesignError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Unit:
    name: str
    cell: str
    device: str
    role: str
    w: float
    l: float
    fingers: int
    stack: int = 1


@dataclasses.dataclass(frozen=True)
class Design:
    path: Path
    kit_name: str
    kit: object
    block: str
    units: tuple
    sizing: dict = None
    topology: object = None
    counts: dict = None


MISSING = object()


def _fail(path, key, value, reason):
    if value is MISSING:
        raise DesignError(f"{path}: {key}: {reason}")
    raise DesignError(f"{path}: {key} = {value!r}: {reason}")


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, key, value, "not a number")
    return float(value)


def _on_grid(path, key, value, grid_nm):
    if abs(value * 1000 / grid_nm - round(value * 1000 / grid_nm)) > 1e-6:
        _fail(path, key, value, f"not on the {grid_nm} nm grid")


def _read(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None


def _kit(path, data):
    try:
        kit = load_kit(data["kit"])
    except (KitError, TypeError) as error:
        _fail(path, "kit", data["kit"], str(error))
    if not hasattr(kit, "DEVICES"):
        _fail(path, "kit", data["kit"], "this kit has device tables but no unit cells yet")
    block = data["block"]
    if not isinstance(block, str) or not block.isidentifier():
        _fail(path, "block", block, "not a plain cell name")
    return kit


def _units(path, data, kit):
    if not isinstance(data["unit"], dict) or not data["unit"]:
        _fail(path, "unit", data["unit"], "no units listed")
    units = []
    for name, entry in data["unit"].items():
        prefix = f"unit.{name}"
        if not name.isidentifier():
            _fail(path, prefix, name, "not a plain unit name")
        if not isinstance(entry, dict):
            _fail(path, prefix, entry, "not a table")
        for key in sorted(UNIT_KEYS - set(entry)):
            _fail(path, f"{prefix}.{key}", MISSING, "missing key")
        for key in sorted(set(entry) - UNIT_KEYS - OPTIONAL_UNIT_KEYS):
            _fail(path, f"{prefix}.{key}", entry[key], "unknown key")
        if entry["device"] not in kit.DEVICES:
            _fail(path, f"{prefix}.device", entry["device"], f"not a device of kit {data['kit']}")
        device = kit.DEVICES[entry["device"]]
        if entry["role"] not in ROLES:
            _fail(path, f"{prefix}.role", entry["role"], f"not one of {', '.join(sorted(ROLES))}")
        resistor = device.get("kind") == "resistor"
        if resistor and entry["role"] != "resistor":
            _fail(path, f"{prefix}.role", entry["role"], f"must be resistor for device {entry['device']}")
        if not resistor and entry["role"] == "resistor":
            _fail(path, f"{prefix}.role", entry["role"], f"device {entry['device']} is not a resistor")
        if resistor and "stack" in entry:
            _fail(path, f"{prefix}.stack", entry["stack"], "a resistor unit takes no stack, its segments are "
                  "its fingers")
        width = _number(path, f"{prefix}.w", entry["w"])
        length = _number(path, f"{prefix}.l", entry["l"])
        limits = (("w", width, kit.MIN_W, "the kit minimum"), ("l", length, kit.MIN_L, "the kit minimum"))
        if resistor:
            limits = (("w", width, 0.0, ""), ("l", length, device["least_length"], f"the {entry['device']} minimum"))
        for key, value, least, minimum in limits:
            if value <= 0:
                _fail(path, f"{prefix}.{key}", entry[key], "must be positive")
            if value < least:
                _fail(path, f"{prefix}.{key}", entry[key], f"below {minimum} of {least:g} um")
            _on_grid(path, f"{prefix}.{key}", value, kit.GRID)

        # resistors that Magic extracts by width only
        if "widths" in device:
            fixed = [value for value in device["widths"] if abs(value - width) < 1e-9]
            if not fixed:
                _fail(path, f"{prefix}.w", entry["w"], f"not one of the fixed widths of {device['model']} "
                      f"({', '.join(map(str, device['widths']))} um)")
            width = fixed[0]

        # devices modelled over a few lengths only, such as the native one
        if "lengths" in device:
            shortest, longest = device["lengths"]
            if not shortest - 1e-9 <= length <= longest + 1e-9:
                _fail(path, f"{prefix}.l", entry["l"], f"outside the {shortest:g} to {longest:g} um that "
                      f"{device['model']} is modelled for")
        fingers = entry["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            _fail(path, f"{prefix}.fingers", fingers, "must be a whole number of at least 1")
        stack = entry.get("stack", 1)
        if isinstance(stack, bool) or not isinstance(stack, int) or not 1 <= stack <= MOST_STACK:
            _fail(path, f"{prefix}.stack", stack, f"must be a whole number from 1 to {MOST_STACK}")
        units.append(Unit(name, f"{data['block']}_{name}", entry["device"], entry["role"], width, length, fingers,
                          stack))
    return units


def load_units(path):
    """The unit cells of a unit file, which holds kit, block and units but no topology, so that cells the
    block does not use yet can be compiled and signed off on their own."""
    path = Path(path)
    data = _read(path)
    for key in ("kit", "block", "unit"):
        if key not in data:
            _fail(path, key, MISSING, "missing key")
    unknown = set(data) - {"kit", "block", "unit"}
    if unknown:
        key = sorted(unknown)[0]
        _fail(path, key, data[key], "unknown key in a unit file, which holds kit, block and unit only")
    kit = _kit(path, data)
    return Design(path, data["kit"], kit, data["block"], tuple(_units(path, data, kit)))


def load_design(path):
    path = Path(path)
    data = _read(path)

    for key in TOP_KEYS:
        if key not in data:
            _fail(path, key, MISSING, "missing key")
    unknown = set(data) - {*TOP_KEYS, "sizing"}
    if unknown:
        key = sorted(unknown)[0]
        _fail(path, key, data[key], "unknown key")

    kit = _kit(path, data)
    block = data["block"]
    if not isinstance(data["topology"], str) or data["topology"] not in TOPOLOGIES:
        _fail(path, "topology", data["topology"], f"unknown topology (known: {', '.join(sorted(TOPOLOGIES))})")
    topology = TOPOLOGIES[data["topology"]]
    units = _units(path, data, kit)

    # units against the topology
    for name in data["unit"]:
        if name not in topology.units:
            _fail(path, f"unit.{name}", MISSING, f"not a unit of topology {topology.name}")
    for name, draft in topology.units.items():
        if name not in data["unit"]:
            _fail(path, f"unit.{name}", MISSING, f"missing unit of topology {topology.name}")
        if data["unit"][name]["device"] != draft["device"]:
            _fail(path, f"unit.{name}.device", data["unit"][name]["device"],
                  f"must be {draft['device']} in topology {topology.name}")
    counts = _counts(path, data["count"], topology)

    sizing = None
    if "sizing" in data:
        entry = data["sizing"]
        if not isinstance(entry, dict):
            _fail(path, "sizing", entry, "not a table")
        for key in sorted(SIZING_KEYS - set(entry)):
            _fail(path, f"sizing.{key}", MISSING, "missing key")
        for key in sorted(set(entry) - SIZING_KEYS):
            _fail(path, f"sizing.{key}", entry[key], "unknown key")
        sizing = {key: _number(path, f"sizing.{key}", entry[key]) for key in SIZING_KEYS}
        for key, value in sizing.items():
            if value < 0:
                _fail(path, f"sizing.{key}", entry[key], "must not be negative")

    return Design(path, data["kit"], kit, block, tuple(units), sizing, topology, counts)


def _counts(path, entry, topology):
    if not isinstance(entry, dict):
        _fail(path, "count", entry, "not a table")
    for key in entry:
        if key not in topology.counts:
            _fail(path, f"count.{key}", entry[key], f"not a count of topology {topology.name}")
    for key in topology.counts:
        if key not in entry:
            _fail(path, f"count.{key}", MISSING, "missing key")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, int):
            _fail(path, f"count.{key}", value, "not a whole number")
        if value < 0:
            _fail(path, f"count.{key}", value, "must not be negative")
        if value == 0:
            _fail(path, f"count.{key}", value, "must be at least 1")

    # OTA3 is built from half of OTA2's instances
    for half, whole in topology.halves.items():
        if entry[half] > topology.most_half:
            _fail(path, f"count.{half}", entry[half], f"more than {topology.most_half}, the most OTA3 takes")
        if 2 * entry[half] != entry[whole]:
            _fail(path, f"count.{half}", entry[half], f"must be half of count.{whole} = {entry[whole]}")
    return dict(entry)
