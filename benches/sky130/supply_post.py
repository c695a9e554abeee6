#!/usr/bin/env python3
# Supply bench figures from supply.raw

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from bigcopier import loopbench  # noqa: E402
from bigcopier.loopbench import BenchError, Record  # noqa: E402

SKIPPED = 8
MEASURED = 16


def figures(folder):
    record = Record(Path(folder) / "supply.raw")
    if len(record.periods) < SKIPPED + MEASURED + 1:
        raise BenchError(f"{record.path}: {len(record.periods)} whole periods, {SKIPPED + MEASURED + 1} needed")
    start, end = record.periods[SKIPPED][0], record.periods[SKIPPED + MEASURED][0]
    current = -record.mean("i(vdd)", start, end)
    states = [record.state(index) for index in range(1, SKIPPED + MEASURED + 1)]
    data = [record.data(index) for index in range(SKIPPED, SKIPPED + MEASURED)]
    return [f"idd_ua = {current * 1e6:.3f}", f"peak_state = {max(abs(state) for state in states):.4f}",
            f"mean_data = {sum(data) / len(data):.4f}",
            f"data_not_held = {sum(not record.held(index) for index in range(SKIPPED, SKIPPED + MEASURED))}"]


def main():
    return loopbench.post_main("supply_post", figures)


if __name__ == "__main__":
    sys.exit(main())
