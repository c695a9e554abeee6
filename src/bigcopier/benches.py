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
}
NETLIST = "build/sky130/spice/int1.spice"
MODELS = "sky130A/libs.tech/combined"
PASSIVE_FILES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
RUN_SECONDS = 1800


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


def figures_of(text):
    """name = number lines of a log or a post script's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_bench(name, corner_name, build="build", netlist=NETLIST):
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
    title, _, body = deck_path.read_text().partition("\n")
    deck = folder / "run.sp"
    deck.write_text("\n".join([title, *header(corner), f".include {netlist}", body]))

    print(f"bench: {name} at {corner_name} in {folder}", flush=True)
    log = run_ngspice(deck, timeout=RUN_SECONDS)
    figures = figures_of(log.read_text(errors="replace"))

    # post script with the variables signoff sets
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner_name,
                       SIGNOFF_PROCESS=corner.process, SIGNOFF_VDD=f"{corner.vdd:g}", SIGNOFF_TEMP=f"{corner.temp:g}")
    try:
        result = subprocess.run([sys.executable, str(post_path)], cwd=ROOT, env=environment, capture_output=True,
                                text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{post_path.name} ran past {RUN_SECONDS} s in {folder}") from None
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{post_path.name} failed in {folder}: {result.stderr.strip()}")
    figures.update(figures_of(result.stdout))
    return figures
