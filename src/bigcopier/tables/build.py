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
from bigcopier.tables.lookup import QUANTITIES, TableError, table_path

GATE_STOP = 3.6
GATE_STEP = 0.025
DRAIN_STOP = 3.6
DRAIN_STEP = 0.1
BULK_POINTS = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5)

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("bigcopier", "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)


def grid():
    return {
        "vgs": np.round(np.arange(0, round(GATE_STOP / GATE_STEP) + 1) * GATE_STEP, 6),
        "vds": np.round(np.arange(0, round(DRAIN_STOP / DRAIN_STEP) + 1) * DRAIN_STEP, 6),
        "vsb": np.array(BULK_POINTS),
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

    def run(self, version):
        start = time.monotonic()
        deck = self.write_deck()
        log = run_ngspice(deck)
        points, data = self.collect(deck, log)
        for raw in self.folder.glob("*.raw"):
            raw.unlink()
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
            "deck": str(deck),
            "units": "SI; for a p-channel device every voltage and current is a magnitude (vgs is VSG)",
        }
        arrays = {quantity: values.astype(np.float32) for quantity, values in data.items()}
        arrays.update({"length": np.array(self.spec["lengths"]) * 1e-6, "width": np.array(self.spec["width"] * 1e-6),
                       "vgs": points["vgs"], "vds": points["vds"], "vsb": points["vsb"],
                       "meta": np.array(json.dumps(meta))})

        # write under a temporary name so that an interrupted build leaves no table that looks whole
        self.target.parent.mkdir(parents=True, exist_ok=True)
        partial = self.target.with_name(self.target.name + ".partial")
        try:
            with open(partial, "wb") as output:
                np.savez(output, **arrays)
            os.replace(partial, self.target)
        finally:
            partial.unlink(missing_ok=True)
        return time.monotonic() - start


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

    print(f"tables: {kit_name}, {len(sweeps)} ngspice runs on {jobs} jobs ({version})", flush=True)
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sweep.run, version): sweep for sweep in sweeps}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                sweep = futures[future]
                seconds = future.result()
                print(f"tables: {done}/{len(sweeps)} {kit_name} {sweep.device} {sweep.pair} "
                      f"({seconds:.1f} s) -> {sweep.target}", flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    elapsed = time.monotonic() - start
    print(f"tables: {kit_name}, {len(sweeps)} runs in {elapsed:.1f} s on {jobs} jobs, "
          f"{cores} cores", flush=True)
    return [sweep.target for sweep in sweeps]
