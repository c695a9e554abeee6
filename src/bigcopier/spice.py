# ngspice runs and raw files

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\d+\S*)", result.stdout + result.stderr)
    if not match:
        raise SimulationError("ngspice -v printed no version")
    return f"ngspice-{match.group(1)}"


def run_ngspice(deck, timeout=600, init=()):
    """Run one deck in batch mode in its own folder; the log sits beside it. init lines go into a start-up
    file of that folder, which ngspice reads after its own."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if init:
        (deck.parent / ".spiceinit").write_text("\n".join(init) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(deck.parent)
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                    stderr=subprocess.STDOUT, env=environment, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s: deck {deck}, log {log}") from None
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if result.returncode != 0 or failed:
        detail = failed[0].strip() if failed else f"exit {result.returncode}"
        raise SimulationError(f"ngspice failed ({detail}): deck {deck}, log {log}")
    return log


def read_raw(path):
    """Vectors of the one real plot in a binary ngspice raw file, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SimulationError(f"{path}: no raw file") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise SimulationError(f"{path}: garbled variable line {line!r}")
            # ngspice writes device voltages such as vth as v(@m...[vth])
            name = parts[1].lower()
            names.append(re.sub(r"^v\((@.*)\)$", r"\1", name))
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path}: complex data, a real plot was expected")
    if len(names) != count:
        raise SimulationError(f"{path}: {len(names)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SimulationError(f"{path}: {len(body)} data bytes, {8 * count * points} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
