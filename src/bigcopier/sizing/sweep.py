# Storage sweep on the benches

import concurrent.futures
import dataclasses
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from bigcopier.benches import ROOT, run_bench
from bigcopier.loopbench import BenchError
from bigcopier.spice import SimulationError

COMMAND = "python3 -m bigcopier cs-sweep"
RUNS = (("settling", "ss_hot"), ("settling", "ff_cold"), ("noise", "ss_hot"), ("noise", "ff_cold"), ("noise", "tt"))
NEEDED = {
    "settling": ("error_pct", "error_pct_pos_phi1", "error_pct_pos_phi2", "error_pct_neg_phi1", "error_pct_neg_phi2",
                 "storage1_pf", "slope1_us", "track_slope1_us", "track_exponent1"),
    "noise": ("snr_db", "transconductance1_us"),
}
LIMITS = ROOT / "signoff" / "int1_sky130.limits.toml"
SCALED_KEYS = ("c_pf", "c_s_pf", "c_mim_pf", "c_mim_ota2_pf")
WINDOW = 234.140625e-9

# The design file's own point is the swept value within this part of its c_mim_pf
OWN_TOLERANCE = 0.005

# Samples of the track phase for the mean slope; the bench's time step is 1 ns in a window of 234 ns
TRACK_SAMPLES = 400


class SweepError(ValueError):
    pass


def row_limits(path=LIMITS):
    """Row settling_error's most and row snr_thermal's least, in % and dB, from the locked limits file."""
    try:
        specs = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SweepError(f"{path}: cannot read the rows ({error})") from None
    found = {spec.get("name"): spec for spec in specs}
    limits = {}
    for name, key in (("settling_error", "max"), ("snr_thermal", "min")):
        value = found.get(name, {}).get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise SweepError(f"{path}: row {name} has no number {key}")
        limits[name] = float(value)
    return limits


def own_point(values, own_mim_pf, tolerance=OWN_TOLERANCE):
    """Index of the swept MIM value nearest the design file's own, which must lie within tolerance of it."""
    if not values:
        raise SweepError("no MIM values to sweep")
    index = min(range(len(values)), key=lambda number: abs(values[number] - own_mim_pf))
    if abs(values[index] - own_mim_pf) > tolerance * own_mim_pf:
        raise SweepError(f"the sweep must hold the design file's own c_mim_pf of {own_mim_pf:g} pF (within "
                         f"{100 * tolerance:g} %), so that its point can be marked; nearest is {values[index]:g} pF")
    return index


def sizing_text(text, values, path="design file"):
    """The design file's text with the [sizing] keys of values set, every other line kept."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if re.match(r"^\s*\[", line)]
    starts = [index for index in headers if lines[index].strip() == "[sizing]"]
    if len(starts) != 1:
        raise SweepError(f"{path}: {len(starts)} [sizing] tables, one expected")
    start = starts[0]
    end = next((index for index in headers if index > start), len(lines))
    for key, value in values.items():
        found = [index for index in range(start + 1, end) if re.match(rf"^\s*{key}\s*=", lines[index])]
        if len(found) != 1:
            raise SweepError(f"{path}: sizing.{key} is set {len(found)} times, once expected")
        lines[found[0]] = f"{key} = {value:.6g}"
    return "\n".join(lines) + "\n"


def design_copy(design_path, mim_pf, tables):
    """Text of a copy of the design file with OTA1's MIM set to mim_pf and OTA2's scaled by the same ratio, and
    c_pf and c_s_pf of the sizing tool at tt for that storage."""
    from bigcopier.design import load_design
    from bigcopier.sizing.int1 import evaluate, model_corner
    from bigcopier.sizing.report import design_from_file

    design = load_design(design_path)
    if design.sizing is None:
        raise SweepError(f"{design_path}: no [sizing] table, so there is no MIM to sweep")
    own = design.sizing["c_mim_pf"]
    if mim_pf <= 0 or own <= 0:
        raise SweepError(f"{design_path}: cannot scale a MIM of {own:g} pF to {mim_pf:g} pF")
    ratio = mim_pf / own
    sized = design_from_file(design)
    trial = dataclasses.replace(sized, c_mim=sized.c_mim * ratio, c_mim_ota2=sized.c_mim_ota2 * ratio)
    typical = evaluate(trial, model_corner("tt", sized.variant, design.kit_name, tables))
    values = {"c_pf": typical["c_unit"] * 1e12, "c_s_pf": typical["storage"]["OTA1"] * 1e12,
              "c_mim_pf": mim_pf, "c_mim_ota2_pf": design.sizing["c_mim_ota2_pf"] * ratio}
    text = sizing_text(Path(design_path).read_text(), values, design_path)
    title = f"# Storage sweep point of {design_path} at c_mim_pf = {mim_pf:g}, written by {COMMAND}\n"
    return title + text, values


def _settling_post():
    sys.path.insert(0, str(ROOT / "benches" / "sky130"))
    import settling_post

    return settling_post


def track_point(run, copier):
    """Mean slope of one copier over its track phase of a settling run, and the settling exponent that the slope
    gives, the integral of slope / C_s over the phase."""
    settling_post = _settling_post()
    vectors, time = run["vectors"], run["time"]
    clock = settling_post.vector(vectors, f"v(phi{copier})", "track")
    level = (clock.max() + clock.min()) / 2
    end = run["ends"][copier - 1]
    rises = [edge for edge in settling_post.crossings(time, clock, level, True) if run["step"] - 1e-9 <= edge < end]
    if not rises:
        raise SweepError(f"no rising edge of phi{copier} before its track phase ends")
    mim = float(settling_post.vector(vectors, f"@c.xdut.xcs{copier}_p.c1[capacitance]", "mim")[0])

    # slope and storage along the trajectory, read as the bench reads its end state
    times = np.linspace(rises[-1], end, TRACK_SAMPLES)
    slopes, rates = [], []
    for at in times:
        points = [settling_post.pair_point(vectors, copier, side, at, time) for side in ("p", "n")]
        gates = [point[1] for point in points]
        if copier == 2:
            gates = [gate + settling_post.pair_point(vectors, 3, side, at, time)[1]
                     for gate, side in zip(gates, ("p", "n"))]
        slope = 2 * points[0][0] * points[1][0] / (points[0][0] + points[1][0])
        slopes.append(slope)
        rates.append(slope / (mim + sum(gates) / 2))
    return float(np.mean(slopes)), float(np.trapezoid(rates, times))


def track_figures(folder):
    """Mean track slope and exponent of each copier in the run where its own phase is fast, positive step."""
    settling_post = _settling_post()
    figures = {}
    for copier in (1, 2):
        run = settling_post.run_states(Path(folder) / f"settling_pos_{copier}.raw")
        slope, exponent = track_point(run, copier)
        figures[f"track_slope{copier}_us"] = 1e6 * slope
        figures[f"track_exponent{copier}"] = exponent
    return figures


def _settling(corner, build, netlist):
    figures = run_bench("settling", corner, build, netlist)
    figures.update(track_figures(ROOT / build / "bench" / "settling" / corner))
    return figures


def _noise(corner, build, netlist, design):
    return run_bench("noise", corner, build, netlist, design)


def _refusal(error):
    """The post script's reason where the bench refused its run; None for any other failure."""
    text = str(error)
    if re.match(r"^(settling|noise)_post\.py failed in ", text):
        return text.split("error: ")[-1]
    return None


def measure(design_path, values, build="build/sweep", jobs=None, tables="build/tables", progress=print):
    """Compile a copy of the design file at each MIM value and run the settling and noise benches of RUNS."""
    from bigcopier.compiler import compile_design
    from bigcopier.design import load_design

    design_path = Path(design_path)
    design = load_design(design_path)
    if design.sizing is None:
        raise SweepError(f"{design_path}: no [sizing] table, so there is no MIM to sweep")
    own_mim = design.sizing["c_mim_pf"]
    own_point(values, own_mim)
    if len({f"{value:g}" for value in values}) != len(values):
        raise SweepError(f"a MIM value is given twice: {' '.join(f'{value:g}' for value in values)}")
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    points, futures = [], {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for mim_pf in values:
            folder = Path(build) / f"mim_{mim_pf:g}"
            (ROOT / folder).mkdir(parents=True, exist_ok=True)

            # write and compile the copy
            text, sizing = design_copy(design_path, mim_pf, tables)
            copy = ROOT / folder / "design.toml"
            copy.write_text(text)
            compile_design(load_design(copy), ROOT / folder, f"{COMMAND} {design_path}")
            netlist = ROOT / folder / "sky130" / "spice" / "int1.spice"
            progress(f"cs-sweep: MIM {mim_pf:g} pF (OTA2 {sizing['c_mim_ota2_pf']:.4g} pF) compiled into {folder}")
            points.append({"mim_pf": mim_pf, "mim_ota2_pf": sizing["c_mim_ota2_pf"], "c_s_pf": sizing["c_s_pf"],
                           "folder": str(folder), "runs": {}})
            for bench, corner in RUNS:
                if bench == "settling":
                    job = pool.submit(_settling, corner, folder, netlist)
                else:
                    job = pool.submit(_noise, corner, folder, netlist, copy)
                futures[job] = (len(points) - 1, f"{bench}.{corner}")

        # gather every run before judging, so that one failure does not hide the others
        failures = []
        for job in concurrent.futures.as_completed(futures):
            index, key = futures[job]
            try:
                points[index]["runs"][key] = job.result()
            except (SimulationError, SweepError, BenchError) as error:
                reason = _refusal(error)
                if reason is None:
                    failures.append(f"MIM {points[index]['mim_pf']:g} pF, {key}: {error}")
                    points[index]["runs"][key] = {"failed": str(error)}
                else:
                    points[index]["runs"][key] = {"refused": reason}
            progress(f"cs-sweep: MIM {points[index]['mim_pf']:g} pF, {key} done "
                     f"({sum(job.done() for job in futures)} of {len(futures)})")
    sweep = {"design": str(design_path), "own_mim_pf": own_mim, "points": points}
    return sweep, failures


def check(sweep):
    """Every point holds every run of RUNS, refused or with the figures that the table and figure read."""
    try:
        points, own_mim = sweep["points"], float(sweep["own_mim_pf"])
        values = [float(point["mim_pf"]) for point in points]
    except (KeyError, TypeError, ValueError) as error:
        raise SweepError(f"garbled sweep figures: {error!r}") from None
    own_point(values, own_mim)
    if len(set(values)) != len(values):
        raise SweepError(f"a MIM value is swept twice: {values}")
    for point, mim_pf in zip(points, values):
        runs = point.get("runs")
        if not isinstance(runs, dict):
            raise SweepError(f"MIM {mim_pf:g} pF: no runs")
        for bench, corner in RUNS:
            key = f"{bench}.{corner}"
            figures = runs.get(key)
            if not isinstance(figures, dict):
                raise SweepError(f"MIM {mim_pf:g} pF: no {key} run")
            if "failed" in figures:
                raise SweepError(f"MIM {mim_pf:g} pF: {key} failed: {figures['failed']}")
            if "refused" in figures:
                if not isinstance(figures["refused"], str):
                    raise SweepError(f"MIM {mim_pf:g} pF: {key} refused without a reason")
                continue
            for name in NEEDED[bench]:
                value = figures.get(name)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SweepError(f"MIM {mim_pf:g} pF: {key} has no figure {name} ({value!r})")
            if bench == "settling" and not (figures["error_pct"] > 0 and figures["storage1_pf"] > 0):
                raise SweepError(f"MIM {mim_pf:g} pF: {key} reads {figures['error_pct']} % at "
                                 f"{figures['storage1_pf']} pF")

            # the post script prints five decimals of each case and of the worst
            if bench == "settling" and abs(abs(signed_error(figures)) - figures["error_pct"]) > 2e-5:
                raise SweepError(f"MIM {mim_pf:g} pF: {key} reads error_pct = {figures['error_pct']}, but its "
                                 f"worst case is {signed_error(figures)}")


def load(path):
    """Sweep figures stored by an earlier run, checked."""
    try:
        sweep = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SweepError(f"{path}: cannot read sweep figures ({error})") from None
    if not isinstance(sweep, dict):
        raise SweepError(f"{path}: garbled sweep figures, not a table")
    check(sweep)
    return sweep


def _ordered(sweep):
    """Points in rising MIM, with a flag on the design file's own."""
    own = own_point([point["mim_pf"] for point in sweep["points"]], sweep["own_mim_pf"])
    points = [dict(point, own=index == own) for index, point in enumerate(sweep["points"])]
    return sorted(points, key=lambda point: point["mim_pf"])


def signed_error(figures):
    """The worst case's error with its sign, the first of equal magnitudes in the bench's order."""
    cases = [f"error_pct_{polarity}_{phase}" for polarity in ("pos", "neg") for phase in ("phi1", "phi2")]
    return figures[max(cases, key=lambda name: abs(figures[name]))]


def _settling_text(point, corner):
    figures = point["runs"][f"settling.{corner}"]
    return "refused" if "refused" in figures else f"{signed_error(figures):+.3f}"


def _figure(point, key, name, form):
    figures = point["runs"][key]
    return "refused" if "refused" in figures else form.format(figures[name])


def exponents(figures):
    """ln(100 / error) of copier 1 from the bench, from its mean track slope and from its end-state slope."""
    end_state = WINDOW * figures["slope1_us"] * 1e-6 / (figures["storage1_pf"] * 1e-12)
    return math.log(100 / abs(figures["error_pct_pos_phi1"])), figures["track_exponent1"], end_state


def _exponent_text(point, corner):
    figures = point["runs"][f"settling.{corner}"]
    if "refused" in figures:
        return "refused"
    return " / ".join(f"{value:.3f}" for value in exponents(figures))


def table_lines(sweep, command):
    check(sweep)
    header = ["MIM of OTA1 (pF)", "C_s at ss_hot / ff_cold, settling bench (pF)",
              "Settling at ss_hot, worst case with its sign (%)", "Settling at ff_cold, worst case with its sign (%)", "SNR at ff_cold (dB)", "SNR at tt (dB)",
              "G at ss_hot / ff_cold, noise bench (uS)",
              "ln(100 / error) of copier 1 at ss_hot: bench / mean track slope / end-state slope",
              "ln(100 / error) of copier 1 at ff_cold: bench / mean track slope / end-state slope"]
    rows = []
    for point in _ordered(sweep):
        storage = " / ".join(_figure(point, f"settling.{corner}", "storage1_pf", "{:.3f}")
                             for corner in ("ss_hot", "ff_cold"))
        conductance = " / ".join(_figure(point, f"noise.{corner}", "transconductance1_us", "{:.1f}")
                                 for corner in ("ss_hot", "ff_cold"))
        rows.append([f"{point['mim_pf']:.4g}" + (" (design file)" if point["own"] else ""), storage,
                     _settling_text(point, "ss_hot"), _settling_text(point, "ff_cold"),
                     _figure(point, "noise.ff_cold", "snr_db", "{:.2f}"), _figure(point, "noise.tt", "snr_db", "{:.2f}"),
                     conductance, _exponent_text(point, "ss_hot"), _exponent_text(point, "ff_cold")])
    lines = [f".. Generated by {command}; do not edit", "", ".. list-table:: Storage sweep of the design file",
             "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def figure_svg(sweep, command, limits):
    """Settling error and SNR against the bench's C_s at ss_hot, with both rows and the design file's point."""
    from bigcopier.svgplot import panels

    check(sweep)
    points = _ordered(sweep)
    missing = []

    # each curve keeps the points it draws, so that the design file's own is found among them
    curves = {}
    for key, bench, corner, name in (("hot", "settling", "ss_hot", "error_pct"),
                                     ("cold", "settling", "ff_cold", "error_pct"),
                                     ("snr_cold", "noise", "ff_cold", "snr_db"), ("snr_tt", "noise", "tt", "snr_db")):
        curves[key] = []
        for point in points:
            storage, figures = point["runs"]["settling.ss_hot"], point["runs"][f"{bench}.{corner}"]
            if "refused" in storage or "refused" in figures:
                missing.append(f"{point['mim_pf']:g} pF {bench} at {corner}")
                continue
            curves[key].append((point["own"], storage["storage1_pf"], figures[name]))
    for keys in (("hot", "cold"), ("snr_cold", "snr_tt")):
        if not any(curves[key] for key in keys):
            raise SweepError(f"no point of {' or '.join(keys)} can be drawn, every run was refused")

    def series(key):
        return [x for _, x, _ in curves[key]], [y for _, _, y in curves[key]]

    def marked(keys):
        chosen = [(x, y) for key in keys for own, x, y in curves[key] if own]
        return [x for x, _ in chosen], [y for _, y in chosen]

    every_x = [x for curve in curves.values() for _, x, _ in curve]
    span = [min(every_x), max(every_x)]
    settling_limit, snr_limit = limits["settling_error"], limits["snr_thermal"]
    figure = [
        {"y_label": "settling error, magnitude (%)", "y_log": True, "legend": "upper left", "series": [
            ("ss_hot", *series("hot"), "points"), ("ff_cold", *series("cold"), "points"),
            (f"row settling_error, {settling_limit:g} %", span, [settling_limit] * 2, "dashed"),
            ("design file", *marked(("hot", "cold")), "ring")]},
        {"y_label": "SNR (dB)", "legend": "upper left", "series": [
            ("ff_cold", *series("snr_cold"), "points"), ("tt", *series("snr_tt"), "points"),
            (f"row snr_thermal, {snr_limit:g} dB", span, [snr_limit] * 2, "dashed"),
            ("design file", *marked(("snr_cold", "snr_tt")), "ring")]},
    ]
    note = f"Refused, not drawn: {', '.join(missing)}" if missing else None
    return panels(figure, f"Storage sweep of {Path(sweep['design']).name}: settling and noise benches",
                  "C_s per copier input, settling bench at ss_hot (pF)", command, note=note)


def command_text(design_path, values):
    return f"{COMMAND} {design_path} --pf {' '.join(f'{value:g}' for value in values)}"


def write(sweep, out="doc", limits=None):
    """doc/sizing_sweep.inc and doc/figures/cs-sweep.svg from checked sweep figures."""
    check(sweep)
    command = command_text(sweep["design"], [point["mim_pf"] for point in sweep["points"]])
    limits = limits or row_limits()
    table = Path(out) / "sizing_sweep.inc"
    figure = Path(out) / "figures" / "cs-sweep.svg"
    figure.parent.mkdir(parents=True, exist_ok=True)
    lines = table_lines(sweep, command)
    svg = figure_svg(sweep, command, limits)
    table.write_text("\n".join(lines) + "\n")
    figure.write_text(svg)
    return table, figure


def run(design_path, values, out="doc", jobs=None, build="build/sweep", tables="build/tables", progress=print):
    """Measure the sweep, store its figures in the build folder, and write the table and figure."""
    limits = row_limits()
    sweep, failures = measure(design_path, values, build, jobs, tables, progress)
    stored = ROOT / build / "cs_sweep.json"
    stored.write_text(json.dumps(sweep, indent=1, default=str) + "\n")
    progress(f"cs-sweep: figures stored in {stored}")
    if failures:
        raise SweepError("bench runs failed, so nothing was written to the documents:\n  " + "\n  ".join(failures))
    return (*write(sweep, out, limits), sweep)
