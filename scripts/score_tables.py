#!/usr/bin/env python3
# Lookup accuracy score against random operating points

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from bigcopier.corners import TABLE_PAIRS  # noqa: E402
from bigcopier.kits import load_kit  # noqa: E402
from bigcopier.tables import load_table  # noqa: E402

DEVICES = [("sky130", "nfet_g5v0d10v5"), ("sky130", "pfet_g5v0d10v5"),
           ("ihp-sg13g2", "sg13_hv_nmos"), ("ihp-sg13g2", "sg13_hv_pmos")]


def simulate(kit_name, device, pair, points, folder, width=None):
    """One .op of every point, each device with its own sources, written independently of the sweep deck."""
    kit = load_kit(kit_name)
    spec = kit.TABLE_DEVICES[device]
    process, temperature = TABLE_PAIRS[pair]
    sign = 1 if spec["polarity"] == "n" else -1
    lines = [f"* lookup score of {device}", f".lib {os.environ['PDK_ROOT']}/{kit.MODEL_LIBRARY} "
             f"{kit.MODEL_SECTIONS[process]}", f".temp {temperature}"]
    prints = []
    for index, (length, vgs, vds, vsb) in enumerate(points):
        lines += [f"vg{index} g{index} 0 {sign * vgs}", f"vd{index} d{index} 0 {sign * vds}",
                  f"vb{index} b{index} 0 {-sign * vsb}",
                  kit.INSTANCE.format(name=f"x{index}", drain=f"d{index}", gate=f"g{index}", source="0",
                                      bulk=f"b{index}", subckt=spec["subckt"], w=width or spec["width"], l=length)]
        inner = "@" + spec["inner"].format(instance=f"x{index}")
        prints.append(f"print i(vd{index}) {inner}[gm] {inner}[gds]")
    deck = "\n".join(lines + [".control", "set num_threads=1", "op", *prints, ".endc", ".end", ""])
    (folder / ".spiceinit").write_text("".join(line.format(pdk_root=os.environ["PDK_ROOT"]) + "\n"
                                               for line in kit.SPICEINIT))
    (folder / "score.spice").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "score.spice"], cwd=folder, capture_output=True, text=True,
                            check=True, timeout=600).stdout
    values = [float(value) for value in re.findall(r"^(?:i\(vd|@)\S*\s*=\s*(\S+)\s*$", output, re.MULTILINE)]
    if len(values) != 3 * len(points):
        raise SystemExit(f"score: {len(values)} values printed for {len(points)} points, see {folder}")
    return np.abs(np.array(values).reshape(-1, 3))


def main():
    parser = argparse.ArgumentParser(description="Lookup accuracy score against random operating points")
    parser.add_argument("--samples", type=int, default=60)
    parser.add_argument("--seed", type=int, default=5)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--widths", action="store_true",
                        help="also compare single devices of other widths with the table's width scaled")
    args = parser.parse_args()
    generator = np.random.default_rng(args.seed)
    print(f"score: {args.samples} random points per device at {args.corner}, seed {args.seed}; "
          f"VGS from 50 mV below threshold to 3 V, VDS 0.3 to 3.3 V, VSB 0 to 1.5 V, one finger")
    print("device              | id p95 | id max | gm p95 | gm max | gds p95 | gds max")
    for kit_name, device in DEVICES:
        table = load_table(kit_name, device, args.corner, args.tables)
        lengths = table.axes["length"]
        points = []
        for _ in range(args.samples):
            length = float(np.exp(generator.uniform(np.log(lengths[0]), np.log(lengths[-1]))))
            vth = table.at(length, table.width, 1.0, 1.0, 0.0)["vth"]
            points.append((round(length * 1e6, 4), round(generator.uniform(vth - 0.05, 3.0), 4),
                           round(generator.uniform(0.3, 3.3), 4), round(generator.uniform(0, 1.5), 4)))
        with tempfile.TemporaryDirectory() as folder:
            simulated = simulate(kit_name, device, table.meta["corner"], points, Path(folder))
        errors = []
        for (length, vgs, vds, vsb), reference in zip(points, simulated):
            looked_up = table.at(length * 1e-6, table.width, vgs, vds, vsb)
            errors.append([abs(looked_up[name] / value - 1) * 100
                           for name, value in zip(("id", "gm", "gds"), reference)])
        errors = np.array(errors)
        p95 = np.percentile(errors, 95, axis=0)
        worst = errors.max(axis=0)
        print(f"{device:19s} | {p95[0]:5.2f}% | {worst[0]:5.2f}% | {p95[1]:5.2f}% | {worst[1]:5.2f}% | "
              f"{p95[2]:6.2f}% | {worst[2]:6.2f}%", flush=True)

    if args.widths:
        width_study(args)


def width_study(args):
    """Drain current of one device of another width against the table scaled by width, at L = 1 um."""
    widths = (1.0, 1.5, 2.6, 3.5, 6.0)
    print(f"widths: one device of W against the {args.corner} table scaled from its own width, L = 1 um, "
          f"VGS 0.3 V above threshold, VDS 1.5 V, VSB 0")
    print("device              | " + " | ".join(f"{f'W = {width:g} um':>10s}" for width in widths))
    for kit_name, device in DEVICES:
        table = load_table(kit_name, device, args.corner, args.tables)
        vgs = table.at(1e-6, table.width, 1.0, 1.5, 0.0)["vth"] + 0.3
        errors = []
        for width in widths:
            with tempfile.TemporaryDirectory() as folder:
                current = simulate(kit_name, device, table.meta["corner"], [(1.0, vgs, 1.5, 0.0)], Path(folder),
                                   width)[0, 0]
            scaled = table.at(1e-6, table.width, vgs, 1.5, 0.0)["id"] * width * 1e-6 / table.width
            errors.append(f"{(scaled / current - 1) * 100:+.1f}%")
        print(f"{device:19s} | " + " | ".join(f"{error:>10s}" for error in errors), flush=True)


if __name__ == "__main__":
    main()
