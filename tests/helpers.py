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
