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

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("bigcopier", "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)


def grid():
    return {
        "vgs": np.round(np.arange(0, round(GATE_STOP / GATE_STEP) + 1) * GATE_STEP, 6),
        "vds": np.round(np.arange(0, round(DRAIN_STOP / DRAIN_STEP) + 1) * DRAIN_STEP, 6),
        "vsb": np.array(BULK_POINTS),
    }


def noise_grid():
    return {
        "vgs": np.round(np.arange(0, round(GATE_STOP / NOISE_GATE_STEP) + 1) * NOISE_GATE_STEP, 6),
        "vds": np.array(NOISE_DRAIN_POINTS),
        "vsb": np.array(NOISE_BULK_POINTS),
    }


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

    def instances(self):
        sign = 1 if self.spec["polarity"] == "n" else -1
        for index, length in enumerate(self.spec["lengths"]):
            name = f"x{index}"
            inner = "@" + self.spec["inner"].format(instance=name)
            opvars = sorted({opvar for parts in self.kit.OPERATING_POINT.values() for opvar in parts})
            yield {
                "index": index,
                "ammeter": f"vam{index}",
                "drain": f"drain{index}",
                "line": self.kit.INSTANCE.format(name=name, drain=f"drain{index}", gate="gate", source="0",
                                                 bulk="bulk", subckt=self.spec["subckt"], w=self.spec["width"],
                                                 l=length),
                "saves": [f"{inner}[{opvar}]" for opvar in opvars],
                "inner": inner,
                "sign": sign,
            }

    def write_deck(self):
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        sign = 1 if self.spec["polarity"] == "n" else -1
        deck = TEMPLATES.get_template("sweep.spice.j2").render(
            device=self.device, pair=self.pair, process=self.process, temperature=self.temperature,
            width=self.spec["width"], library=self.library, section=self.kit.MODEL_SECTIONS[self.process],
            instances=list(self.instances()),
            bulk_points=[{"vsb": vsb, "bulk": f"{-sign * vsb:g}", "raw": f"vsb{index}.raw"}
                         for index, vsb in enumerate(BULK_POINTS)],
            gate_stop=f"{sign * GATE_STOP:g}", gate_step=f"{sign * GATE_STEP:g}",
            drain_stop=f"{sign * DRAIN_STOP:g}", drain_step=f"{sign * DRAIN_STEP:g}",
        )
        (self.folder / "sweep.spice").write_text(deck)
        (self.folder / ".spiceinit").write_text(
            "".join(line.format(pdk_root=pdk_root()) + "\n" for line in self.kit.SPICEINIT))
        return self.folder / "sweep.spice"

    def collect(self, deck, log):
        """Assemble the arrays of every length and bulk point, indexed [length, vsb, vgs, vds]."""
        points = grid()
        shape = (len(self.spec["lengths"]), len(points["vsb"]), len(points["vgs"]), len(points["vds"]))
        data = {quantity: np.empty(shape) for quantity in QUANTITIES}
        instances = list(self.instances())
        for bulk_index, vsb in enumerate(points["vsb"]):
            raw = self.folder / f"vsb{bulk_index}.raw"
            vectors = read_raw(raw)

            def vector(name):
                if name not in vectors:
                    raise SimulationError(f"{raw}: no vector {name}: deck {deck}, log {log}")
                values = vectors[name]
                if values.size != shape[2] * shape[3]:
                    raise SimulationError(f"{raw}: {values.size} points in {name}, {shape[2] * shape[3]} "
                                          f"expected: deck {deck}, log {log}")
                # the gate is the inner sweep
                return values.reshape(shape[3], shape[2]).T

            # check the swept voltages against the grid, sign included
            sign = instances[0]["sign"]
            for name, expected in (("v(gate)", points["vgs"][:, None]), ("v(drain)", points["vds"][None, :]),
                                   ("v(bulk)", -vsb)):
                if not np.allclose(sign * vector(name), expected, atol=1e-9):
                    raise SimulationError(f"{raw}: {name} does not follow the table grid: deck {deck}")

            for instance in instances:
                index = instance["index"]
                data["id"][index, bulk_index] = instance["sign"] * vector(f"i({instance['ammeter']})")
                for quantity, parts in self.kit.OPERATING_POINT.items():
                    total = sum(weight * vector(f"{instance['inner']}[{opvar}]".lower())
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
            inner = self.spec["inner"].format(instance=f"x{index}").lower()
            yield dict(instance, sense=f"hsense{index}", upper="out" if index == 0 else f"sense{index}",
                       lower="0" if index == count - 1 else f"sense{index + 1}",
                       prefix=self.kit.NOISE_PREFIX.format(inner=inner))

    def write_deck(self):
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        sweep, points = self.sweep, noise_grid()
        sign = 1 if self.spec["polarity"] == "n" else -1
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
        """Names of every instance's generators other than flicker; an instance without both kinds stops."""
        groups = []
        for instance in self.instances():
            prefix = instance["prefix"]
            generators = [name for name in names if name.startswith(prefix)]
            thermal = [name for name in generators if name[len(prefix):] not in self.kit.FLICKER]
            if not thermal or len(thermal) == len(generators):
                raise SimulationError(f"{raw}: no thermal and flicker generators under {prefix}: "
                                      f"deck {deck}, log {log}")
            groups.append(thermal)
        return groups

    def collect(self, deck, log):
        """sid at the reading and the check frequency, indexed [length, vsb, vgs, vds]."""
        points = noise_grid()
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
    sweeps = [Sweep(kit_name, kit, device, pair, tables) for device in devices for pair in pairs]
    library = sweeps[0].library
    if not library.is_file():
        raise TableError(f"{library}: no model library")

    # queue the DC sweeps first, since they take longest
    runs = [(sweep, "dc", sweep.run) for sweep in sweeps]
    runs += [(sweep, "noise", NoiseSweep(sweep).run) for sweep in sweeps]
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
