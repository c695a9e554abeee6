# bigcopier command line

import argparse
import re
import sys

from bigcopier.corners import CornerError
from bigcopier.design import DesignError
from bigcopier.kits import KitError
from bigcopier.spice import SimulationError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def quantity(text):
    """A number in SI units, with an optional SPICE scale suffix (1u, 0.5u, 200n)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\s*", text, re.IGNORECASE)
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def compile_command(args):
    from bigcopier.compiler import compile_design
    from bigcopier.design import load_design

    design = load_design(args.design)
    written = compile_design(design, args.build)
    print(f"compile: {len(written)} files written for {len(design.units)} units of {design.block}")


def tables_command(args):
    from bigcopier.tables.build import build_tables

    build_tables(args.kit, args.corner, args.jobs, args.tables, args.device)


def figures_command(args):
    from bigcopier.tables.figures import write_figures

    for path in write_figures(args.out, args.tables):
        print(f"table-figures: {path}")


def lookup_command(args):
    from bigcopier.tables import load_table

    table = load_table(args.kit, args.device, args.corner, args.tables)
    vgs = args.vgs
    if args.gm_id is not None:
        vgs = table.vgs_for_gm_id(args.gm_id, args.length, args.vds, args.vsb)
        print(f"vgs = {vgs:.6g}")
    point = table.at(args.length, args.width, vgs, args.vds, args.vsb)
    for name in ("id", "gm", "gds", "vth", "vdsat", "cgg", "gmb", "cgs", "cgd"):
        print(f"{name} = {point[name]:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bigcopier", description="Switched-current integrator compiler")
    commands = parser.add_subparsers(dest="command", required=True)

    compile_parser = commands.add_parser("compile", help="write the netlist and layout of every unit cell")
    compile_parser.add_argument("design", help="design file, such as designs/int1_sky130.toml")
    compile_parser.add_argument("--build", default="build", help="build folder (default: build)")
    compile_parser.set_defaults(run=compile_command)

    tables_parser = commands.add_parser("tables", help="sweep the thick-oxide devices of a kit into gm/ID tables")
    tables_parser.add_argument("--kit", required=True, help="sky130 or ihp-sg13g2")
    tables_parser.add_argument("--corner", action="append", help="corner or crossing (default: all five tables)")
    tables_parser.add_argument("--device", action="append", help="device (default: every device of the kit)")
    tables_parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: the number of cores)")
    tables_parser.add_argument("--tables", default="build/tables", help="table folder (default: build/tables)")
    tables_parser.set_defaults(run=tables_command)

    figures_parser = commands.add_parser("table-figures", help="write the figures of doc/device_tables.rst")
    figures_parser.add_argument("--out", default="doc", help="document folder (default: doc)")
    figures_parser.add_argument("--tables", default="build/tables", help="table folder (default: build/tables)")
    figures_parser.set_defaults(run=figures_command)

    lookup_parser = commands.add_parser("lookup", help="device quantities at one bias point, in SI units")
    lookup_parser.add_argument("--kit", required=True)
    lookup_parser.add_argument("--device", required=True)
    lookup_parser.add_argument("--corner", required=True, help="corner or crossing, such as tt or ss_cold")
    lookup_parser.add_argument("--length", type=quantity, required=True, help="gate length, such as 1u")
    lookup_parser.add_argument("--width", type=quantity, required=True, help="gate width, such as 2u")
    bias = lookup_parser.add_mutually_exclusive_group(required=True)
    bias.add_argument("--vgs", type=quantity, help="gate to source voltage (VSG for a p-channel device)")
    bias.add_argument("--gm-id", type=quantity, help="gm / ID in 1/V, in place of --vgs")
    lookup_parser.add_argument("--vds", type=quantity, required=True)
    lookup_parser.add_argument("--vsb", type=quantity, default=0.0)
    lookup_parser.add_argument("--tables", default="build/tables", help="table folder (default: build/tables)")
    lookup_parser.set_defaults(run=lookup_command)

    args = parser.parse_args(argv)
    from bigcopier.tables import TableError

    try:
        args.run(args)
    except (DesignError, TableError, SimulationError, KitError, CornerError) as error:
        print(f"bigcopier: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
