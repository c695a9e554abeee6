#!/usr/bin/env python3
# Start-up bench figures from startup_low.raw and startup_high.raw

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from bigcopier import loopbench  # noqa: E402
from bigcopier.loopbench import BenchError, Record  # noqa: E402

RUNS = ("low", "high")
TOLERANCE = 0.01
WINDOW = 16
DC_INPUT = 0.0
BIAS_GATES = ("vbp", "vcp", "vcn", "vcc", "vcm", "vcmr")


def period_series(record):
    """Mean supply current, bias gates and summing-node common mode of each period, and the data."""
    names = {"idd": "i(vdd)", **{gate: f"v(xdut.{gate})" for gate in BIAS_GATES}}
    series = {name: [] for name in (*names, "common_mode")}
    starts, data = [], []
    for index in range(len(record.periods) - 1):
        start, end = record.periods[index][0], record.periods[index + 1][0]
        starts.append(start)
        data.append(record.data(index))
        for name, vector_name in names.items():
            series[name].append(record.mean(vector_name, start, end))
        sides = [record.mean(f"v(xdut.{node})", start, end) for node in ("xp", "xn")]
        series["common_mode"].append(sum(sides) / 2)
    series["idd"] = [-value for value in series["idd"]]
    return starts, series, data


def settled_from(series, data, tolerance=TOLERANCE, window=WINDOW, dc_input=DC_INPUT):
    """First period from which every quantity stays within tolerance of its mean over the last window periods
    and every window of data from there on has a mean within tolerance of the DC input; None where none does.
    The last reason that held a period back is given too."""
    count = len(data)
    if count < 2 * window:
        raise BenchError(f"{count} whole periods, at least {2 * window} needed")
    finals = {name: sum(values[-window:]) / window for name, values in series.items()}
    for name, final in finals.items():
        if final == 0:
            raise BenchError(f"{name} has a final value of 0, so no relative tolerance")
    good = []
    for index in range(count):
        late = [name for name, values in series.items()
                if abs(values[index] - finals[name]) > tolerance * abs(finals[name])]
        if index + window <= count:
            mean = sum(data[index:index + window]) / window
            if abs(mean - dc_input) > tolerance:
                late.append("data")
        good.append(late)
    settled, reason = None, ""
    for index in range(count - 1, -1, -1):
        if good[index]:
            reason = ", ".join(good[index])
            break
        settled = index
    return settled, finals, reason


def run_figures(record):
    starts, series, data = period_series(record)
    index, finals, reason = settled_from(series, data)
    states = [abs(record.state(period)) for period in range(1, len(record.periods))]
    return {"settle_us": None if index is None else starts[index] * 1e6, "finals": finals, "reason": reason,
            "peak_state": max(states), "record_us": starts[-1] * 1e6}


def later(results):
    """The run that settles later, an unsettled run before any settled one; the first of equals."""
    def key(name):
        value = results[name]["settle_us"]
        return float("inf") if value is None else value
    return max(results, key=key)


def figures(folder):
    folder = Path(folder)
    results = {run: run_figures(Record(folder / f"startup_{run}.raw")) for run in RUNS}
    lines = []
    for run, result in results.items():
        settle = result["settle_us"]
        lines += [f"settled_{run} = {0 if settle is None else 1}",
                  f"settle_us_{run} = {result['record_us'] if settle is None else settle:.4f}",
                  f"peak_state_{run} = {result['peak_state']:.4f}",
                  f"idd_ua_{run} = {1e6 * result['finals']['idd']:.3f}"]
        lines += [f"{gate}_{run} = {result['finals'][gate]:.4f}" for gate in BIAS_GATES + ("common_mode",)]
        if result["reason"]:
            print(f"startup_post: {run}: the last period held back was held by {result['reason']}", file=sys.stderr)
    worst = results[later(results)]
    settle = worst["settle_us"]

    # a run that never settles reports its whole record, which is a lower bound
    lines.append(f"settle_us = {worst['record_us'] if settle is None else settle:.4f}")
    return lines


def main():
    return loopbench.post_main("startup_post", figures)


if __name__ == "__main__":
    sys.exit(main())
