# Device table sweeps

import concurrent.futures
import json
import os
import shutil
import time
from pathlib import Path

import jinja2
import numpy as np

from bigcopier.corners import TABLE_PAIRS, table_pair
from bigcopier.kits import load_kit
from bigcopier.spice import SimulationError, ngspice_version, read_raw, run_ngspice
from bigcopier.tables.lookup import (BOLTZMANN, KELVIN, LEAST_DENSITY, LEAST_GM_DENSITY, QUANTITIES, TableError,
                                     table_path)

GATE_START = 0.0
GATE_STOP = 3.6
GATE_STEP = 0.025
DRAIN_STOP = 3.6
DRAIN_STEP = 0.1
BULK_POINTS = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5)

# Noise grid, every point of which is also a point of the DC grid. The bulk points are the roles' own.
NOISE_GATE_STEP = 0.1
NOISE_DRAIN_POINTS = (0.5, 1.0, 2.0, 3.0)
NOISE_BULK_POINTS = (0.0, 0.25, 0.5, 1.0)

# The kits' flicker noise is still a third of the thermal noise at 1 GHz for a 0.5 um nfet_g5v0d10v5, and PSP's
# induced gate noise rises above 1 MHz, so sid is the sum of every generator but flicker, read at 100 kHz. A
# point that conducts must read the same at 10 kHz within NOISE_FLATNESS.
NOISE_FREQUENCY = 1e5
NOISE_CHECK_FREQUENCY = 1e4
NOISE_FLATNESS = 0.01

# Step of the stack sweep's copies. Over 1 mV the central differences of a four-finger stack agree with an AC
# run at 1 Hz within 0.06 % down to 0.5 nA and within 0.7 % at 3 pA.
STACK_STEP = 1e-3
STACK_COPIES = {
    "base": (0, 0, 0),
    "gate_up": (1, 0, 0),
    "gate_down": (-1, 0, 0),
    "drain_up": (0, 1, 0),
    "drain_down": (0, -1, 0),
    "bulk_up": (0, 0, 1),
    "bulk_down": (0, 0, -1),
}

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("bigcopier", "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)


def gate_axis(start, step):
    return np.round(np.arange(round(start / step), round(GATE_STOP / step) + 1) * step, 6)


def grid(spec=None):
    spec = spec or {}
    return {
        "vgs": gate_axis(spec.get("gate_start", GATE_START), GATE_STEP),
        "vds": np.round(np.arange(0, round(DRAIN_STOP / DRAIN_STEP) + 1) * DRAIN_STEP, 6),
        "vsb": np.array(spec.get("bulk_points", BULK_POINTS)),
    }


def noise_grid(spec=None):
    # a device with bulk points of its own, such as the native devices, takes all of them for the noise too
    spec = spec or {}
    return {
        "vgs": gate_axis(spec.get("gate_start", GATE_START), NOISE_GATE_STEP),
        "vds": np.array(NOISE_DRAIN_POINTS),
        "vsb": np.array(spec.get("bulk_points", NOISE_BULK_POINTS)),
    }


def volts(value):
    # adding 0.0 writes a negative zero as 0
    return f"{value + 0.0:g}"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise TableError("PDK_ROOT is not set to a folder of process kits")
    return Path(root)


class Sweep:
    """One ngspice run: every length of one device at one process and temperature pair."""

    def __init__(self, kit_name, kit, device, pair, tables):
        self.kit_name = kit_name
        self.kit = kit
        self.device = device
        self.spec = kit.TABLE_DEVICES[device]
        self.pair = pair
        self.process, self.temperature = TABLE_PAIRS[pair]
        self.library = pdk_root() / kit.MODEL_LIBRARY
        self.folder = Path(tables) / kit_name / "runs" / f"{device}-{pair}"
        self.target = table_path(kit_name, device, pair, tables)
        self.sign = 1 if self.spec["polarity"] == "n" else -1

    def fingers(self, index, suffix=""):
        """Instance lines, inner device names and nodes of one table entry, from ground up to its drain.

        A single device keeps the names x0, drain0; a stack of S fingers has x0_0 at ground up to x0_S-1
        at the drain, joined at the nodes mid0_1 to mid0_S-1."""
        count = self.spec["stack"][index] if "stack" in self.spec else 1
        length = self.spec.get("finger_length", self.spec["lengths"][index])
        nodes = ["0", *(f"mid{index}_{finger}{suffix}" for finger in range(1, count)), f"drain{index}{suffix}"]
        names = [f"x{index}{suffix}"] if count == 1 else [f"x{index}_{finger}{suffix}" for finger in range(count)]
        lines = [self.kit.INSTANCE.format(name=name, drain=nodes[finger + 1], gate=f"gate{suffix}",
                                          source=nodes[finger], bulk=f"bulk{suffix}", subckt=self.spec["subckt"],
                                          w=self.spec["width"], l=length)
                 for finger, name in enumerate(names)]
        return lines, [self.spec["inner"].format(instance=name) for name in names], nodes

    def instances(self):
        opvars = sorted({opvar for parts in self.kit.OPERATING_POINT.values() for opvar in parts})
        for index in range(len(self.spec["lengths"])):
            lines, inners, _ = self.fingers(index)
            inner = "@" + inners[0]
            yield {
                "index": index,
                "ammeter": f"vam{index}",
                "drain": f"drain{index}",
                "lines": lines,
                "inners": inners,
                "saves": [f"{inner}[{opvar}]" for opvar in opvars],
                "inner": inner,
                "sign": self.sign,
            }

    def deck_values(self):
        """Template values that every sweep deck shares."""
        sign, points = self.sign, grid(self.spec)
        return {
            "device": self.device, "pair": self.pair, "process": self.process, "temperature": self.temperature,
            "width": self.spec["width"], "library": self.library, "section": self.kit.MODEL_SECTIONS[self.process],
            "bulk_points": [{"vsb": float(vsb), "bulk": f"{-sign * vsb:g}", "raw": f"vsb{index}.raw"}
                            for index, vsb in enumerate(points["vsb"])],
            "gate_start": volts(sign * points["vgs"][0]),
            "gate_stop": f"{sign * GATE_STOP:g}", "gate_step": f"{sign * GATE_STEP:g}",
            "drain_stop": f"{sign * DRAIN_STOP:g}", "drain_step": f"{sign * DRAIN_STEP:g}",
        }

    def start_folder(self):
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / ".spiceinit").write_text(
            "".join(line.format(pdk_root=pdk_root()) + "\n" for line in self.kit.SPICEINIT))

    def write_deck(self):
        self.start_folder()
        deck = TEMPLATES.get_template("sweep.spice.j2").render(instances=list(self.instances()),
                                                                **self.deck_values())
        (self.folder / "sweep.spice").write_text(deck)
        return self.folder / "sweep.spice"

    def raw_vectors(self, bulk_index, vsb, deck, log):
        """A reader of one bulk point's vectors as [vgs, vds] arrays, after a check of the swept voltages."""
        points = grid(self.spec)
        shape = (len(points["vgs"]), len(points["vds"]))
        raw = self.folder / f"vsb{bulk_index}.raw"
        vectors = read_raw(raw)

        def vector(name):
            name = name.lower()
            if name not in vectors:
                raise SimulationError(f"{raw}: no vector {name}: deck {deck}, log {log}")
            values = vectors[name]
            if values.size != shape[0] * shape[1]:
                raise SimulationError(f"{raw}: {values.size} points in {name}, {shape[0] * shape[1]} "
                                      f"expected: deck {deck}, log {log}")
            # the gate is the inner sweep
            return values.reshape(shape[1], shape[0]).T

        # check the swept voltages against the grid, sign included
        for name, expected in (("v(gate)", points["vgs"][:, None]), ("v(drain)", points["vds"][None, :]),
                               ("v(bulk)", -vsb)):
            if not np.allclose(self.sign * vector(name), expected, atol=1e-9):
                raise SimulationError(f"{raw}: {name} does not follow the table grid: deck {deck}")
        return vector

    def collect(self, deck, log):
        """Assemble the arrays of every length and bulk point, indexed [length, vsb, vgs, vds]."""
        points = grid(self.spec)
        shape = (len(self.spec["lengths"]), len(points["vsb"]), len(points["vgs"]), len(points["vds"]))
        data = {quantity: np.empty(shape) for quantity in QUANTITIES}
        instances = list(self.instances())
        for bulk_index, vsb in enumerate(points["vsb"]):
            vector = self.raw_vectors(bulk_index, vsb, deck, log)
            for instance in instances:
                index = instance["index"]
                data["id"][index, bulk_index] = instance["sign"] * vector(f"i({instance['ammeter']})")
                for quantity, parts in self.kit.OPERATING_POINT.items():
                    total = sum(weight * vector(f"{instance['inner']}[{opvar}]")
                                for opvar, weight in parts.items())
                    data[quantity][index, bulk_index] = total
        return points, data

    def run(self):
        start = time.monotonic()
        deck = self.write_deck()
        log = run_ngspice(deck)
        points, data = self.collect(deck, log)
        for raw in self.folder.glob("*.raw"):
            raw.unlink()
        return {"deck": deck, "points": points, "data": data, "seconds": time.monotonic() - start}

    def write_table(self, version, dc, noise):
        """Write the table from its DC and noise parts, with gamma derived from the DC sweep's gm."""
        points, data = dc["points"], dc["data"]
        sid, check = noise["sid"], noise["check"]

        # pick the DC grid points of the noise grid
        picks = []
        for axis in ("vsb", "vgs", "vds"):
            indices = [np.flatnonzero(np.isclose(points[axis], value, rtol=0, atol=1e-9))
                       for value in noise["points"][axis]]
            if not all(len(match) for match in indices):
                raise TableError(f"{self.target}: the noise grid's {axis} is not part of the DC grid")
            picks.append([int(match[0]) for match in indices])
        block = np.ix_(range(len(self.spec["lengths"])), *picks)
        gm, current = data["gm"][block].astype(float), data["id"][block].astype(float)

        flatness = noise_flatness(sid, check, current, self.spec["width"] * 1e-6, noise["deck"])
        kt = BOLTZMANN * (self.temperature + KELVIN)
        with np.errstate(divide="ignore", invalid="ignore"):
            gamma = np.where(gm >= LEAST_GM_DENSITY * self.spec["width"] * 1e-6, sid / (4 * kt * gm), np.nan)

        meta = {
            "kit": self.kit_name,
            "device": self.device,
            "model": self.spec["subckt"],
            "polarity": self.spec["polarity"],
            "corner": self.pair,
            "process": self.process,
            "temperature": self.temperature,
            "model_file": str(self.library),
            "model_section": self.kit.MODEL_SECTIONS[self.process],
            "ngspice": version,
            "deck": str(dc["deck"]),
            "noise_deck": str(noise["deck"]),
            "noise": "every noise generator of the model but flicker, at noise_frequency",
            "noise_check_frequency": NOISE_CHECK_FREQUENCY,
            "noise_flatness": flatness,
            "noise_undefined": int(np.count_nonzero(~np.isfinite(sid))),
            "units": "SI; for a p-channel device every voltage and current is a magnitude (vgs is VSG)",
        }
        if "model_lengths" in self.spec:
            meta["model_lengths"] = [length * 1e-6 for length in self.spec["model_lengths"]]
        meta.update(self.stack_meta())
        arrays = {quantity: values.astype(np.float32) for quantity, values in data.items()}
        arrays.update({"length": np.array(self.spec["lengths"]) * 1e-6, "width": np.array(self.spec["width"] * 1e-6),
                       "vgs": points["vgs"], "vds": points["vds"], "vsb": points["vsb"],
                       "sid": sid, "gamma": gamma, "noise_vgs": noise["points"]["vgs"],
                       "noise_vds": noise["points"]["vds"], "noise_vsb": noise["points"]["vsb"],
                       "noise_frequency": np.array(NOISE_FREQUENCY), "meta": np.array(json.dumps(meta))})

        # write under a temporary name so that an interrupted build leaves no table that looks whole
        self.target.parent.mkdir(parents=True, exist_ok=True)
        partial = self.target.with_name(self.target.name + ".partial")
        try:
            with open(partial, "wb") as output:
                np.savez(output, **arrays)
            os.replace(partial, self.target)
        finally:
            partial.unlink(missing_ok=True)
        return self.target

    def stack_meta(self):
        return {}


class StackSweep(Sweep):
    """The DC run of a table of stacks, each S fingers in series on one gate with every bulk on the bulk node.

    The deck holds seven copies of every stack. The base copy sits on the swept gate, drain and bulk, and each
    other copy sees one of them moved up or down by STACK_STEP through a series source, so that one sweep gives
    the stack's terminal current at every grid point and at both sides of it along each terminal."""

    def copies(self):
        offset = self.sign * STACK_STEP
        for copy, (gate, drain, bulk) in STACK_COPIES.items():
            suffix = f"_{copy}"
            stacks = []
            for index in range(len(self.spec["lengths"])):
                lines, inners, nodes = self.fingers(index, suffix)
                stacks.append({"ammeter": f"vam{index}{suffix}", "drain": nodes[-1], "lines": lines,
                               "inners": inners, "nodes": nodes})
            yield {"name": copy, "suffix": suffix, "stacks": stacks, "gate": volts(gate * offset),
                   "drain": volts(drain * offset), "bulk": volts(bulk * offset)}

    def saves(self):
        """The base copy's overlaps, threshold and saturation voltage, every other copy's gate charges, and the
        current and inner nodes of all."""
        vth, vdsat = (self.single_opvar(quantity) for quantity in ("vth", "vdsat"))
        saves = []
        for copy in self.copies():
            for stack in copy["stacks"]:
                inners = stack["inners"]
                names = [f"i({stack['ammeter']})", *(f"v({node})" for node in stack["nodes"][1:-1])]
                if copy["name"] == "base":
                    names += [f"@{inner}[{opvar}]" for inner in inners for opvar in self.kit.OVERLAPS.values()]
                    names += [f"@{inners[0]}[{vth}]", f"@{inners[-1]}[{vdsat}]"]
                else:
                    names += [f"@{inner}[{self.kit.GATE_CHARGE}]" for inner in inners]
                saves.append(" ".join(names))
        return saves

    def single_opvar(self, quantity):
        parts = self.kit.OPERATING_POINT[quantity]
        if len(parts) != 1 or next(iter(parts.values())) != 1:
            raise TableError(f"kit {self.kit_name}: the stack sweep needs {quantity} as one operating point value")
        return next(iter(parts))

    def write_deck(self):
        self.start_folder()
        deck = TEMPLATES.get_template("stack_sweep.spice.j2").render(
            copies=list(self.copies()), saves=self.saves(), step=f"{STACK_STEP:g}",
            finger_length=self.spec["finger_length"], **self.deck_values())
        (self.folder / "sweep.spice").write_text(deck)
        return self.folder / "sweep.spice"

    def collect(self, deck, log):
        """Terminal quantities of every stack, indexed [length, vsb, vgs, vds]."""
        points = grid(self.spec)
        shape = (len(self.spec["lengths"]), len(points["vsb"]), len(points["vgs"]), len(points["vds"]))
        data = {quantity: np.empty(shape) for quantity in QUANTITIES}
        copies = list(self.copies())
        for bulk_index, vsb in enumerate(points["vsb"]):
            vector = self.raw_vectors(bulk_index, vsb, deck, log)
            for index in range(shape[0]):
                stack = {copy["name"]: copy["stacks"][index] for copy in copies}
                for quantity, values in self.stack_point(vector, stack).items():
                    data[quantity][index, bulk_index] = values
        return points, data

    def stack_point(self, vector, stack):
        """One stack's quantities over the gate and drain sweep of one bulk point.

        gm, gds and gmb are central differences of the drain terminal current between the up and down copies.
        The slope of the gate charge toward a terminal is the central difference of the fingers' summed
        intrinsic charge, plus each finger's overlap capacitances times the step its own nodes take. It gives
        cgg, cgd = -dQg/dVd and, since the charge does not change when every terminal moves together,
        cgs = cgg - cgd - cgb. vth is the bottom finger's, whose source and bulk are the stack's. vdsat is the
        drain voltage at which the top finger leaves saturation, its source voltage plus its own vdsat."""
        base = stack["base"]
        count = len(base["inners"])
        offset = self.sign * STACK_STEP

        def slope(terminal, name):
            up, down = stack[f"{terminal}_up"], stack[f"{terminal}_down"]
            return (vector(name(up)) - vector(name(down))) / (2 * offset)

        def current(copy):
            return f"i({copy['ammeter']})"

        def node_slope(terminal, node):
            # node 0 is ground and node count the stack's drain
            if node == 0:
                return 0.0
            if node == count:
                return float(terminal == "drain")
            return slope(terminal, lambda copy: f"v({copy['nodes'][node]})")

        result = {"id": self.sign * vector(current(base)), "gm": slope("gate", current),
                  "gds": slope("drain", current), "gmb": slope("bulk", current)}

        # slope of the gate charge toward each terminal
        charge = {}
        for terminal in ("gate", "drain", "bulk"):
            on_gate, on_bulk = float(terminal == "gate"), float(terminal == "bulk")
            total = 0.0
            for finger, inner in enumerate(base["inners"]):
                overlap = {side: vector(f"@{inner}[{opvar}]") for side, opvar in self.kit.OVERLAPS.items()}
                total = (total + slope(terminal, lambda copy: f"@{copy['inners'][finger]}[{self.kit.GATE_CHARGE}]")
                         + overlap["source"] * (on_gate - node_slope(terminal, finger))
                         + overlap["drain"] * (on_gate - node_slope(terminal, finger + 1))
                         + overlap["bulk"] * (on_gate - on_bulk))
            charge[terminal] = total
        result.update(cgg=charge["gate"], cgd=-charge["drain"], cgs=charge["gate"] + charge["drain"] + charge["bulk"])

        vth, vdsat = (self.single_opvar(quantity) for quantity in ("vth", "vdsat"))
        top_source = vector(f"v({base['nodes'][-2]})") if count > 1 else 0.0
        result["vth"] = vector(f"@{base['inners'][0]}[{vth}]")
        result["vdsat"] = self.sign * top_source + vector(f"@{base['inners'][-1]}[{vdsat}]")
        return result

    def stack_meta(self):
        return {"stack": {"fingers": list(self.spec["stack"]), "finger_length": self.spec["finger_length"] * 1e-6,
                          "step": STACK_STEP,
                          "derivation": "gm, gds, gmb: central differences of the drain terminal current over "
                                        "the step; cgg, cgs, cgd: slopes of the fingers' summed gate charge with "
                                        "their overlaps; vth: the bottom finger's; vdsat: the top finger's source "
                                        "voltage plus its own vdsat"}}


class NoiseSweep:
    """One ngspice run of .noise analyses: every length of one device at one pair over the noise grid."""

    def __init__(self, sweep):
        self.sweep = sweep
        self.kit, self.spec = sweep.kit, sweep.spec
        self.folder = sweep.folder.with_name(sweep.folder.name + "-noise")

    def instances(self):
        count = len(self.spec["lengths"])
        for instance in self.sweep.instances():
            index = instance["index"]
            yield dict(instance, sense=f"hsense{index}", upper="out" if index == 0 else f"sense{index}",
                       lower="0" if index == count - 1 else f"sense{index + 1}",
                       prefixes=[self.kit.NOISE_PREFIX.format(inner=inner.lower()) for inner in instance["inners"]])

    def write_deck(self):
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        sweep, points = self.sweep, noise_grid(self.spec)
        sign = sweep.sign
        deck = TEMPLATES.get_template("noise.spice.j2").render(
            device=sweep.device, pair=sweep.pair, process=sweep.process, temperature=sweep.temperature,
            width=self.spec["width"], library=sweep.library, section=self.kit.MODEL_SECTIONS[sweep.process],
            instances=list(self.instances()),
            bulk_values=" ".join(f"{-sign * value:g}" for value in points["vsb"]),
            drain_values=" ".join(f"{sign * value:g}" for value in points["vds"]),
            gate_values=" ".join(f"{sign * value:g}" for value in points["vgs"]),
            check_frequency=f"{NOISE_CHECK_FREQUENCY:g}", frequency=f"{NOISE_FREQUENCY:g}",
        )
        (self.folder / "noise.spice").write_text(deck)
        (self.folder / ".spiceinit").write_text(
            "".join(line.format(pdk_root=pdk_root()) + "\n" for line in self.kit.SPICEINIT))
        return self.folder / "noise.spice"

    def thermal_generators(self, names, raw, deck, log):
        """Names of the generators other than flicker of every table entry, over all fingers of a stack; a finger
        without both kinds stops."""
        groups = []
        for instance in self.instances():
            group = []
            for prefix in instance["prefixes"]:
                generators = [name for name in names if name.startswith(prefix)]
                thermal = [name for name in generators if name[len(prefix):] not in self.kit.FLICKER]
                if not thermal or len(thermal) == len(generators):
                    raise SimulationError(f"{raw}: no thermal and flicker generators under {prefix}: "
                                          f"deck {deck}, log {log}")
                group += thermal
            groups.append(group)
        return groups

    def collect(self, deck, log):
        """sid at the reading and the check frequency, indexed [length, vsb, vgs, vds]."""
        points = noise_grid(self.spec)
        shape = (len(self.spec["lengths"]), len(points["vsb"]), len(points["vgs"]), len(points["vds"]))
        sid, check = np.empty(shape), np.empty(shape)
        names, groups = None, None
        for bulk, gate, drain in np.ndindex(*shape[1:]):
            raw = self.folder / f"noise-{bulk}-{drain}-{gate}.raw"
            vectors = read_raw(raw)
            frequency = vectors.get("frequency")
            if frequency is None or not np.allclose(frequency, [NOISE_CHECK_FREQUENCY, NOISE_FREQUENCY], rtol=1e-6):
                raise SimulationError(f"{raw}: frequencies {frequency} are not {NOISE_CHECK_FREQUENCY:g} and "
                                      f"{NOISE_FREQUENCY:g} Hz: deck {deck}, log {log}")

            # sort the generators once, since every analysis lists the same vectors
            if list(vectors) != names:
                names = list(vectors)
                groups = self.thermal_generators(names, raw, deck, log)

            # the raw file holds noise densities in V/sqrt(Hz) across 1 ohm
            for index, thermal in enumerate(groups):
                total = sum(vectors[name] ** 2 for name in thermal)
                check[index, bulk, gate, drain], sid[index, bulk, gate, drain] = total[0], total[1]
        return points, sid, check

    def run(self):
        start = time.monotonic()
        deck = self.write_deck()
        log = run_ngspice(deck)
        points, sid, check = self.collect(deck, log)
        for raw in self.folder.glob("*.raw"):
            raw.unlink()
        return {"deck": deck, "points": points, "sid": sid, "check": check, "seconds": time.monotonic() - start}


def noise_flatness(sid, check, current, width, deck):
    """Largest relative step of sid between the check and the reading frequency over the points that carry at
    least LEAST_DENSITY per width; a step past NOISE_FLATNESS stops. Points where the model's noise is not a
    number stay nan in the table, and the lookup refuses them."""
    conducting = current >= LEAST_DENSITY * width
    defined = np.isfinite(sid) & np.isfinite(check)
    with np.errstate(divide="ignore", invalid="ignore"):
        step = np.abs(sid / check - 1)
    judged = conducting & defined
    if not judged.any():
        raise SimulationError(f"no conducting point with a defined noise to check: deck {deck}")
    if np.any(~np.isfinite(step[judged])):
        raise SimulationError(f"sid of zero at a conducting point: deck {deck}")
    worst = float(np.max(step[judged]))
    if worst > NOISE_FLATNESS:
        index = tuple(int(value) for value in np.argwhere(judged & (step == worst))[0])
        raise SimulationError(f"sid at {NOISE_CHECK_FREQUENCY:g} and {NOISE_FREQUENCY:g} Hz differ by "
                              f"{100 * worst:.2f} %, more than {100 * NOISE_FLATNESS:g} %, at grid index {index} "
                              f"[length, vsb, vgs, vds]: deck {deck}")
    return worst


def build_tables(kit_name, corners=None, jobs=None, tables="build/tables", devices=None):
    kit = load_kit(kit_name)
    if not hasattr(kit, "TABLE_DEVICES"):
        raise TableError(f"kit {kit_name} has no device tables")
    pairs = list(dict.fromkeys(table_pair(corner) for corner in corners)) if corners else list(TABLE_PAIRS)
    devices = devices or list(kit.TABLE_DEVICES)
    for device in devices:
        if device not in kit.TABLE_DEVICES:
            raise TableError(f"unknown device {device!r} on kit {kit_name} "
                             f"(known: {', '.join(kit.TABLE_DEVICES)})")
    cores = len(os.sched_getaffinity(0))
    jobs = jobs or cores
    version = ngspice_version()
    sweeps = [(StackSweep if "stack" in kit.TABLE_DEVICES[device] else Sweep)(kit_name, kit, device, pair, tables)
              for device in devices for pair in pairs]
    library = sweeps[0].library
    if not library.is_file():
        raise TableError(f"{library}: no model library")

    # queue the DC sweeps first, the stacks' ahead of the rest, since they take longest
    dc = sorted(sweeps, key=lambda sweep: not isinstance(sweep, StackSweep))
    runs = [(sweep, "dc", sweep.run) for sweep in dc]
    runs += [(sweep, "noise", NoiseSweep(sweep).run) for sweep in dc]
    print(f"tables: {kit_name}, {len(runs)} ngspice runs on {jobs} jobs ({version})", flush=True)
    start = time.monotonic()
    parts = {sweep.target: {} for sweep in sweeps}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run): (sweep, part) for sweep, part, run in runs}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                sweep, part = futures[future]
                result = future.result()
                parts[sweep.target][part] = result
                line = f"tables: {done}/{len(runs)} {kit_name} {sweep.device} {sweep.pair} {part} " \
                       f"({result['seconds']:.1f} s)"
                # write a table only once both of its parts are in
                if len(parts[sweep.target]) == 2:
                    line += f" -> {sweep.write_table(version, **parts.pop(sweep.target))}"
                print(line, flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    elapsed = time.monotonic() - start
    print(f"tables: {kit_name}, {len(runs)} runs in {elapsed:.1f} s on {jobs} jobs, "
          f"{cores} cores", flush=True)
    return [sweep.target for sweep in sweeps]
