# bigcopier command line

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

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
    written = compile_design(design, args.build, f"python3 -m bigcopier compile {args.design}")
    print(f"compile: {len(written)} files written for {design.block} and its {len(design.units)} units")


def units_command(args):
    from bigcopier.compiler import compile_units
    from bigcopier.design import load_units

    design = load_units(args.units)
    written = compile_units(design, args.build)
    print(f"units: {len(written)} files written for the {len(design.units)} units of {args.units}")


def tables_command(args):
    from bigcopier.tables.build import build_tables

    build_tables(args.kit, args.corner, args.jobs, args.tables, args.device)


def figures_command(args):
    from bigcopier.tables.figures import write_figures

    for path in write_figures(args.out, args.tables):
        print(f"table-figures: {path}")


def loop_command(args):
    from bigcopier import loop
    from bigcopier.loop.study import Study, paper_lines

    if args.sweep:
        points = loop.run(loop.SWEEP, args.osr, args.record, noise_db=args.noise_db)
        for point in points:
            print(f"sweep: amplitude {point.amplitude:.4g} ({20 * math.log10(point.amplitude):.1f} dBFS): "
                  f"snr_db = {point.figure('snr_db')}, int1_peak = {point.figure('int1_peak')}")
    study = Study(args.osr, args.amplitude, args.record, args.noise_db)
    for line in study.lines():
        print(line)
    if args.paper:
        for line in paper_lines(args.record):
            print(line)
    if args.out:
        print(f"loop: {study.write(args.out)}")


def loop_figures_command(args):
    from bigcopier.loop.study import write_figures

    for path in write_figures(args.out):
        print(f"loop-figures: {path}")


def size_command(args):
    from bigcopier.sizing import chapter

    if args.chapter:
        figures = chapter.chapter_figures(args.temp, args.m)
        for name in ("snr_db", "c_pf", "i_settle_ua"):
            print(f"{name} = {figures[name]:.4g}")
        return

    from bigcopier.design import load_design
    from bigcopier.loop.study import load_study
    from bigcopier.sizing import report
    from bigcopier.sizing.int1 import evaluate, model_corner
    from bigcopier.sizing.solve import solve

    if args.check:
        design = load_design(args.check)
        sized = report.design_from_file(design)
        if args.state is not None or args.step is not None:
            sized = dataclasses.replace(sized, state=sized.state if args.state is None else args.state,
                                        step=sized.step if args.step is None else args.step)
        corner = model_corner(args.corner, sized.variant, design.kit_name, args.tables)
        for line in report.check_lines(evaluate(sized, corner)):
            print(line)
        return

    # a frozen file keeps the counts and unsized units of the file it replaces
    current = None
    if args.freeze and Path(args.design).exists():
        current = load_design(args.design)
    elif args.freeze:
        print(f"size: no design file at {args.design}, so the units and counts start from the topology's drafts")

    # the topology's levers set the model's variant and the degeneration the search sets
    from bigcopier.compiler.topology import DEFAULT, TOPOLOGIES
    from bigcopier.sizing.int1 import topology_variant
    name = args.topology or (current.topology.name if current else DEFAULT)
    if name not in TOPOLOGIES:
        raise SystemExit(f"size: unknown topology {name!r} (known: {', '.join(sorted(TOPOLOGIES))})")
    topology = TOPOLOGIES[name]
    loop_gain = topology.levers.get("loop_gain", args.loop_gain)

    study = load_study(args.loop)
    result = solve(study, args.kit, args.tables, gap=args.gap * 1e-9, loop_gain=loop_gain,
                   variant=topology_variant(topology))
    figures = result["figures"]
    command = "python3 -m bigcopier size" + (f" --gap {args.gap:g}" if args.gap != 10 else "") + \
        (f" --loop-gain {args.loop_gain:g}" if args.loop_gain else "") + \
        (f" --topology {args.topology}" if args.topology else "")
    folder = f"{args.build}/{args.kit}/int1"
    print(f"size: {report.write(f'{folder}/sizing.toml', report.sizing_toml(result, figures, command))}")
    print(f"size: {report.write(f'{folder}/sizing_report.txt', report.report_text(result, figures, command))}")
    for line in report.summary_lines(result, figures):
        print(line)
    if args.freeze:
        text = report.design_file(result, figures, args.kit, command + " --freeze", current, topology)
        path = report.write(args.design, text)
        print(f"size: froze {path}")


def size_figures_command(args):
    from bigcopier.sizing.study import write_figures

    for path in write_figures(args.out, args.design, args.loop, args.tables):
        print(f"size-figures: {path}")


def bench_command(args):
    from bigcopier.benches import run_bench

    for corner in args.corner:
        for name, value in run_bench(args.name, corner, args.build, args.netlist, args.design).items():
            print(f"{args.name}.{name} = {value:.6g}" if len(args.corner) == 1 else
                  f"{corner}: {args.name}.{name} = {value:.6g}")


def attempts_command(args):
    from bigcopier.sizing.attempts import run

    path, results = run(args.out, args.jobs, only=args.only)
    for result in results:
        for corner, values in result["measured"].items():
            settling = values["settling"]
            figure = settling.get("error_pct", settling.get("raw_error_pct"))
            noise = values["noise"]
            snr = f"{noise['snr_db']:.2f}" if "snr_db" in noise else "refused by the bench"
            print(f"{result['label']}.{corner}: snr_db = {snr}, settling_error_pct = "
                  f"{figure:.4g}{' (refused by the bench)' if 'refused' in settling else ''}")
    print(f"attempts: {path}")


def sweep_command(args):
    from bigcopier.sizing import sweep

    if args.figures:
        stored = sweep.load(args.figures)
        values = [point["mim_pf"] for point in stored["points"]]
        if stored["design"] != args.design or values != args.pf:
            raise sweep.SweepError(f"{args.figures} holds {sweep.command_text(stored['design'], values)}, not this sweep")
        table, figure = sweep.write(stored, args.out)
    else:
        table, figure, _ = sweep.run(args.design, args.pf, args.out, args.jobs, args.build, args.tables)
    print(f"cs-sweep: {table}")
    print(f"cs-sweep: {figure}")


def bench_figure_command(args):
    from bigcopier.benches import settling_figure

    print(f"bench-figure: {settling_figure(args.corner, args.build, args.netlist, args.out)}")


def lookup_command(args):
    from bigcopier.tables import load_table

    table = load_table(args.kit, args.device, args.corner, args.tables)
    vgs = args.vgs
    if args.gm_id is not None:
        vgs = table.vgs_for_gm_id(args.gm_id, args.length, args.vds, args.vsb)
        print(f"vgs = {vgs:.6g}")
    point = table.at(args.length, args.width, vgs, args.vds, args.vsb)
    point.update(table.noise_at(args.length, args.width, vgs, args.vds, args.vsb))
    for name in ("id", "gm", "gds", "vth", "vdsat", "cgg", "gmb", "cgs", "cgd", "sid", "gamma"):
        print(f"{name} = {point[name]:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bigcopier", description="Switched-current integrator compiler")
    commands = parser.add_subparsers(dest="command", required=True)

    compile_parser = commands.add_parser("compile", help="write the block netlist and every unit cell")
    compile_parser.add_argument("design", help="design file, such as designs/int1_sky130.toml")
    compile_parser.add_argument("--build", default="build", help="build folder (default: build)")
    compile_parser.set_defaults(run=compile_command)

    units_parser = commands.add_parser("units", help="write the netlist and GDS of every unit of a unit file")
    units_parser.add_argument("units", help="unit file with kit, block and units, such as tests/cases/native_units.toml")
    units_parser.add_argument("--build", default="build", help="build folder (default: build)")
    units_parser.set_defaults(run=units_command)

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

    loop_parser = commands.add_parser("loop", help="behavioural second-order loop of the thesis chapter's Fig. 9.3")
    loop_parser.add_argument("--osr", type=int, default=128, help="oversampling ratio R (default: 128)")
    drive = loop_parser.add_mutually_exclusive_group()
    drive.add_argument("--amplitude", type=float, default=0.85, help="sine amplitude in full scale (default: 0.85)")
    drive.add_argument("--sweep", action="store_true", help="also print the SNR of the Fig. 9.5 amplitude sweep")
    loop_parser.add_argument("--noise-db", type=float, help="input-referred white noise, in-band power in dBFS")
    loop_parser.add_argument("--record", type=int, default=2**16, help="samples, a power of two (default: 65536)")
    loop_parser.add_argument("--paper", action="store_true", help="print Table 1 of the high-order paper beside "
                             "the own loop at OSR 64")
    loop_parser.add_argument("--out", help="folder for loop_study.toml, which the sizing tool reads")
    loop_parser.set_defaults(run=loop_command)

    loop_figures_parser = commands.add_parser("loop-figures", help="write the figures of doc/loop_study.rst")
    loop_figures_parser.add_argument("--out", default="doc", help="document folder (default: doc)")
    loop_figures_parser.set_defaults(run=loop_figures_command)

    size_parser = commands.add_parser("size", help="size INT1 and DAC1 at every corner and crossing")
    size_parser.add_argument("--chapter", action="store_true", help="recompute the chapter's figures from Table 9.1")
    size_parser.add_argument("--temp", type=float, default=27.0, help="temperature in C for --chapter (default: 27)")
    size_parser.add_argument("--m", type=float, default=0.85, help="signal amplitude for --chapter (default: 0.85)")
    size_parser.add_argument("--kit", default="sky130")
    size_parser.add_argument("--check", metavar="DESIGN", help="figures of a frozen design file at --corner")
    size_parser.add_argument("--corner", default="tt", help="corner or crossing for --check (default: tt)")
    size_parser.add_argument("--state", type=float, help="end state of the settling step for --check, in I "
                             "(default: the design file's)")
    size_parser.add_argument("--step", type=float, help="size of the settling step for --check, in I "
                             "(default: the design file's)")
    size_parser.add_argument("--freeze", action="store_true", help="write the sizes into --design")
    size_parser.add_argument("--topology", help="topology to size and freeze (default: the design file's)")
    size_parser.add_argument("--design", default="designs/int1_sky130.toml", help="design file that --freeze writes")
    size_parser.add_argument("--gap", type=float, default=10.0, help="non-overlap gap of the clocks in ns (default: 10)")
    size_parser.add_argument("--loop-gain", type=float, default=0.0,
                             help="source degeneration of the copier pairs as gm R at tt (default: 0, none)")
    size_parser.add_argument("--loop", default="build/loop/loop_study.toml", help="loop study file")
    size_parser.add_argument("--tables", default="build/tables", help="table folder (default: build/tables)")
    size_parser.add_argument("--build", default="build", help="build folder (default: build)")
    size_parser.set_defaults(run=size_command)

    attempts_parser = commands.add_parser("attempts", help="measure every attempt of designs/attempts on the benches")
    attempts_parser.add_argument("--out", default="doc", help="document folder (default: doc)")
    attempts_parser.add_argument("--jobs", type=int, help="bench runs at once (default: the cores)")
    attempts_parser.add_argument("--only", nargs="*", metavar="LABEL",
                                 help="measure only these attempts (such as A15), or none, and read the others from "
                                      "their saved figures")
    attempts_parser.set_defaults(run=attempts_command)

    sweep_parser = commands.add_parser("cs-sweep", help="run the settling and noise benches of a design file at "
                                       "several MIM storage values and write its table and figure")
    sweep_parser.add_argument("design", help="design file, such as designs/int1_sky130.toml")
    sweep_parser.add_argument("--pf", type=float, nargs="+", required=True,
                              help="MIM values of OTA1 in pF; the design file's own must be one of them")
    sweep_parser.add_argument("--out", default="doc", help="document folder (default: doc)")
    sweep_parser.add_argument("--jobs", type=int, help="bench runs at once (default: the cores)")
    sweep_parser.add_argument("--build", default="build/sweep", help="build folder (default: build/sweep)")
    sweep_parser.add_argument("--tables", default="build/tables", help="table folder (default: build/tables)")
    sweep_parser.add_argument("--figures", help="stored figures of an earlier sweep (cs_sweep.json in its build "
                                                "folder) to write the table and figure from, without the benches")
    sweep_parser.set_defaults(run=sweep_command)

    figure_parser = commands.add_parser("bench-figure", help="plot the settling bench's states at a corner")
    figure_parser.add_argument("--corner", default="ss_hot")
    figure_parser.add_argument("--build", default="build", help="build folder (default: build)")
    figure_parser.add_argument("--netlist", default="build/sky130/spice/int1.spice", help="block netlist to simulate")
    figure_parser.add_argument("--out", default="doc/figures", help="figure folder (default: doc/figures)")
    figure_parser.set_defaults(run=bench_figure_command)

    size_figures_parser = commands.add_parser("size-figures", help="write the figures of doc/sizing_study.rst")
    size_figures_parser.add_argument("--out", default="doc", help="document folder (default: doc)")
    size_figures_parser.add_argument("--design", default="designs/int1_sky130.toml")
    size_figures_parser.add_argument("--loop", default="build/loop/loop_study.toml")
    size_figures_parser.add_argument("--tables", default="build/tables")
    size_figures_parser.set_defaults(run=size_figures_command)

    bench_parser = commands.add_parser("bench", help="run a bench of benches/sky130 at corners or crossings")
    bench_parser.add_argument("name", help="settling, noise, supply, mirror, startup or headroom")
    bench_parser.add_argument("--corner", action="append", required=True, help="corner or crossing, repeatable")
    bench_parser.add_argument("--build", default="build", help="build folder (default: build)")
    bench_parser.add_argument("--netlist", default="build/sky130/spice/int1.spice", help="block netlist to simulate")
    bench_parser.add_argument("--design", help="design file whose prediction the noise bench is held to "
                                               "(default: designs/int1_sky130.toml)")
    bench_parser.set_defaults(run=bench_command)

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
    from bigcopier.loop import LoopError
    from bigcopier.sizing.sweep import SweepError
    from bigcopier.tables import TableError

    try:
        args.run(args)
    except (DesignError, TableError, SimulationError, KitError, CornerError, LoopError, SweepError) as error:
        print(f"bigcopier: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
