# Shared test helpers

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "int1_sky130.toml"


def run_bigcopier(*args, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(Path(cwd) / "src"))
    return subprocess.run([sys.executable, "-m", "bigcopier", *map(str, args)], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def snapshot(folder):
    """Every file below folder with its bytes."""
    folder = Path(folder)
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}

TABLES = ROOT / "build" / "tables"
TABLE_DEVICES = [
    ("sky130", "nfet_g5v0d10v5"),
    ("sky130", "pfet_g5v0d10v5"),
    ("ihp-sg13g2", "sg13_hv_nmos"),
    ("ihp-sg13g2", "sg13_hv_pmos"),
]


def built_table(kit, device, corner):
    """A table that make tables has built; a missing one fails the test, it is never skipped."""
    import pytest

    from bigcopier.tables import TableError, load_table

    try:
        return load_table(kit, device, corner, TABLES)
    except TableError as error:
        pytest.fail(f"{error}; run make tables first")


def gate_voltage(table, length, width, current, vds, vsb):
    """VGS for a drain current by bisection on the table lookup, apart from the sizing tool's own inverse."""
    low, high = float(table.axes["vgs"][0]), float(table.axes["vgs"][-1])
    for _ in range(32):
        middle = (low + high) / 2
        if table.at(length, width, middle, vds, vsb)["id"] < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2
