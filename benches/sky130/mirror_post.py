#!/usr/bin/env python3
# Mirror bench figures from mirror_pos.raw and mirror_neg.raw

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from bigcopier import loopbench  # noqa: E402
from bigcopier.loopbench import OUTPUT_SCALE, PULSE_PERIOD, Record, scale  # noqa: E402


def figures(folder):
    folder = Path(folder)
    positive = Record(folder / "mirror_pos.raw")
    negative = Record(folder / "mirror_neg.raw")
    gain, after = scale(positive, negative, PULSE_PERIOD)
    error = 100 * abs(gain - OUTPUT_SCALE) / OUTPUT_SCALE
    return [f"state_before = {positive.state(PULSE_PERIOD):.5f}", f"state_pos = {after[0]:.5f}",
            f"state_neg = {after[1]:.5f}", f"scale = {gain:.6f}", f"scale_error_pct = {error:.4f}"]


def main():
    return loopbench.post_main("mirror_post", figures)


if __name__ == "__main__":
    sys.exit(main())
