# bigcopier command line

import argparse
import sys

from bigcopier.compiler import compile_design
from bigcopier.design import DesignError, load_design


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bigcopier", description="Switched-current integrator compiler")
    commands = parser.add_subparsers(dest="command", required=True)
    compile_parser = commands.add_parser("compile", help="write the netlist and layout of every unit cell")
    compile_parser.add_argument("design", help="design file, such as designs/int1_sky130.toml")
    compile_parser.add_argument("--build", default="build", help="build folder (default: build)")
    args = parser.parse_args(argv)

    try:
        design = load_design(args.design)
        if args.command == "compile":
            written = compile_design(design, args.build)
            print(f"compile: {len(written)} files written for {len(design.units)} units of {design.block}")
    except DesignError as error:
        print(f"bigcopier: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
