# Array compiler

import os
import shutil
import tempfile
from pathlib import Path

from bigcopier.compiler.units import unit_layout, unit_netlist


def describe(unit):
    shape = f"{unit.fingers} x {unit.w:g} / {unit.l:g} um"
    return shape if unit.stack == 1 else f"{shape}, {unit.stack} in series"


def compile_design(design, build, generator=None):
    """Write the block netlist and every unit's netlist and GDS under build/KIT; nothing is replaced unless
    all were made."""
    generator = generator or f"python3 -m bigcopier compile {design.path}"
    return _compile(design, build, generator)


def compile_units(design, build):
    """Write every unit's netlist and GDS of a unit file under build/KIT, with no block."""
    return _compile(design, build, None)


def _compile(design, build, generator):
    from bigcopier.compiler.netlist import block_netlist

    target = Path(build) / design.kit_name
    target.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".compile-", dir=target))
    written = []
    try:
        (staging / "spice").mkdir()
        (staging / "gds").mkdir()

        # the block first, so a template or count problem stops before any layout is drawn
        if generator is not None:
            print(f"compile: {design.block} (topology {design.topology.name})", flush=True)
            (staging / "spice" / f"{design.block}.spice").write_text(block_netlist(design, generator))
            written.append(Path("spice") / f"{design.block}.spice")

        for unit in design.units:
            print(f"compile: {unit.cell} ({unit.device}, {describe(unit)})", flush=True)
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
