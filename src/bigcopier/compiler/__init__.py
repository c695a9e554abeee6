# Array compiler

import os
import shutil
import tempfile
from pathlib import Path

from bigcopier.compiler.units import unit_layout, unit_netlist


def compile_design(design, build):
    """Write every unit's netlist and GDS under build/KIT; nothing is replaced unless all were made."""
    target = Path(build) / design.kit_name
    target.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".compile-", dir=target))
    written = []
    try:
        for unit in design.units:
            print(f"compile: {unit.cell} ({unit.device}, {unit.fingers} x {unit.w:g} / {unit.l:g} um)", flush=True)
            (staging / "spice").mkdir(exist_ok=True)
            (staging / "gds").mkdir(exist_ok=True)
            (staging / "spice" / f"{unit.cell}.spice").write_text(unit_netlist(unit, design.kit))
            unit_layout(unit, design.kit).write(str(staging / "gds" / f"{unit.cell}.gds"))
            written += [Path("spice") / f"{unit.cell}.spice", Path("gds") / f"{unit.cell}.gds"]

        # move into place only once every view exists
        for relative in written:
            (target / relative.parent).mkdir(exist_ok=True)
            os.replace(staging / relative, target / relative)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return [target / relative for relative in written]
