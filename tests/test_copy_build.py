# A patch in a copy of the project changes only the copy's build

import hashlib
import shutil
import subprocess
import sys

from bigcopier.design import load_design
from helpers import CASES, DESIGN, ROOT
from test_units import drawn_gate_area, netlist_gate_area

PATCH = CASES / "extra_memory_finger.patch"
CELL = "int1_mem_n"
UNIT = {unit.cell: unit for unit in load_design(DESIGN).units}[CELL]

# a stacked unit draws stack devices in series for each finger
FINGERS = UNIT.fingers * UNIT.stack
MORE = (UNIT.fingers + 1) * UNIT.stack


def make_compile(project, build):
    result = subprocess.run(["make", "compile", f"PYTHON={sys.executable}", f"BUILD={build}"], cwd=project,
                            capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    return build / "sky130"


def fingers_of(build):
    _, devices = netlist_gate_area(build / "spice" / f"{CELL}.spice")
    _, gates = drawn_gate_area(build / "gds" / f"{CELL}.gds")
    return devices, gates


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_patch_in_a_copy_changes_only_the_copy(tmp_path):
    print("checking that a compiler patch applied in a copy reaches the copy's views and not the original's")
    source = ROOT / "src" / "bigcopier" / "compiler" / "units.py"
    source_before = digest(source)
    original = make_compile(ROOT, tmp_path / "original")
    assert fingers_of(original) == (FINGERS, FINGERS)
    netlists_before = {path.name: path.read_text() for path in (original / "spice").glob("*.spice")}

    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    print(applied.stdout.strip())
    assert applied.returncode == 0, applied.stderr

    patched = make_compile(copy, copy / "build")
    print(f"  original {CELL}: {fingers_of(original)} devices and gates, copy: {fingers_of(patched)}")
    assert fingers_of(patched) == (MORE, MORE)
    assert (patched / "spice" / f"{CELL}.spice").read_text() != netlists_before[f"{CELL}.spice"]
    assert (patched / "spice" / "int1.spice").read_text() != netlists_before["int1.spice"]

    # the original tree and a fresh build of it are as before
    again = make_compile(ROOT, tmp_path / "again")
    assert digest(source) == source_before
    assert fingers_of(again) == (FINGERS, FINGERS)
    assert {path.name: path.read_text() for path in (again / "spice").glob("*.spice")} == netlists_before
