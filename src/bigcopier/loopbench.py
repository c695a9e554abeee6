# Bench loop records

from pathlib import Path

import os
import sys

import numpy as np

from bigcopier.spice import SimulationError, read_raw

UNIT_CURRENT = 5e-6
OUTPUT_SCALE = 0.5

# The state is read just before phi1 falls, where OTA3 on OTA2's held storage has been valid since phi2 fell.
# The data are read just after phi1 rises and just before it falls, and must agree.
READ_LEAD = 5e-9
DATA_DELAY = 3e-9


class BenchError(RuntimeError):
    pass


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, values, at, name):
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"{name}: no data at {at:.4g} s (record {time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, values))


def vector(vectors, name, path):
    if name not in vectors:
        raise BenchError(f"{path}: no vector {name}")
    values = vectors[name]
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: {name} holds values that are not finite")
    return values


def post_main(script, figures):
    """A post script's run: its figures from the folder signoff gives it, or the error and exit code 1."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = figures(folder)
    except (BenchError, SimulationError) as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


class Record:
    """One transient of the bench loop: its periods from each rising edge of phi1, the state that each period
    leaves and the DAC1 data of each period."""

    def __init__(self, path):
        self.path = path
        try:
            vectors = read_raw(path)
        except SimulationError as error:
            raise BenchError(str(error)) from None
        self.vectors = vectors
        self.time = vector(vectors, "time", path)
        if len(self.time) < 3:
            raise BenchError(f"{path}: {len(self.time)} time points")
        phi1 = vector(vectors, "v(phi1)", path)
        self.high = float(phi1.max())
        if self.high < 1.0:
            raise BenchError(f"{path}: phi1 never rises above 1 V")
        level = self.high / 2
        rises = crossings(self.time, phi1, level, True)
        falls = crossings(self.time, phi1, level, False)

        # a period runs from one rise of phi1 to the next and needs the fall of its phi1
        self.periods = []
        for rise in rises:
            later = falls[falls > rise]
            if len(later):
                self.periods.append((float(rise), float(later[0])))
        if len(self.periods) < 2:
            raise BenchError(f"{path}: {len(self.periods)} whole phi1 pulses, at least 2 expected")
        self.output = vector(vectors, "i(vop)", path) - vector(vectors, "i(von)", path)

    def state(self, index):
        """State in units of I read in the hold phase of period index, which the period before it left."""
        fall = self.periods[index][1]
        return sample(self.time, self.output, fall - READ_LEAD, f"{self.path}: state") / OUTPUT_SCALE / UNIT_CURRENT

    def bit(self, at):
        dp = vector(self.vectors, "v(dp)", self.path)
        dn = vector(self.vectors, "v(dn)", self.path)
        positive = sample(self.time, dp, at, f"{self.path}: v(dp)") > self.high / 2
        negative = sample(self.time, dn, at, f"{self.path}: v(dn)") > self.high / 2
        return 0 if positive == negative else (1 if negative else -1)

    def data(self, index):
        """DAC1's data as phi1 of period index rises, as the loop study counts it: +1 where DAC1 takes I from
        the state (dn high), -1 where it adds I (dp high), 0 where both or neither are high."""
        return self.bit(self.periods[index][0] + DATA_DELAY)

    def held(self, index):
        """Whether the data of period index are the same as phi1 falls as they were when it rose."""
        rise, fall = self.periods[index]
        return self.bit(rise + DATA_DELAY) == self.bit(fall - DATA_DELAY)

    def growths(self, first, last):
        """Growth of the state in each period from first to last, with the data of that period and whether they
        were held while phi1 was high."""
        if not 0 <= first <= last or last + 1 >= len(self.periods):
            raise BenchError(f"{self.path}: periods {first} to {last} need {last + 2} whole periods, "
                             f"the record has {len(self.periods)}")
        return [(self.state(index + 1) - self.state(index), self.data(index), self.held(index))
                for index in range(first, last + 1)]

    def mean(self, name, start, end):
        """Mean of a vector from start to end."""
        values = vector(self.vectors, name, self.path)
        inside = (self.time >= start) & (self.time <= end)
        if inside.sum() < 3:
            raise BenchError(f"{self.path}: too few points from {start:.4g} to {end:.4g} s to average {name}")
        return float(np.trapezoid(values[inside], self.time[inside]) / (self.time[inside][-1] - self.time[inside][0]))


def scale(positive, negative, period):
    """Output scale from two runs that differ only in one period of +I and of -I at the input: the gain between
    the two states that the period leaves, read in the next hold phase."""
    for record in (positive, negative):
        if len(record.periods) < period + 2:
            raise BenchError(f"{record.path}: {len(record.periods)} whole periods, the pulse in period {period} "
                             f"needs {period + 2}")
    before = positive.state(period), negative.state(period)
    if abs(before[0] - before[1]) > 1e-3:
        raise BenchError(f"the two runs enter the pulse period at {before[0]:.4f} I and {before[1]:.4f} I, "
                         f"so they are not the same loop")
    after = positive.state(period + 1), negative.state(period + 1)
    return OUTPUT_SCALE * (after[0] - after[1]) / 2, after


# Growth check of the settling bench's loop runs: each period at 0.1 I DC must grow by 0.1 I minus its data
# within 2 % once the output scale is divided out
GROWTH_INPUT = 0.1
GROWTH_LIMIT_PCT = 2.0
PULSE_PERIOD = 6
GROWTH_PERIODS = (1, 10)


def growth_errors(growths, ratio, input_level=GROWTH_INPUT):
    """Error of each period's growth over the scale ratio against input - data, in percent of the expected
    growth (1.1 I for data -1, -0.9 I for data +1). Data that were not held through phi1 are judged by
    their value as phi1 rose."""
    if ratio <= 0:
        raise BenchError(f"the output scale ratio {ratio:.4f} is not positive")
    errors = []
    for growth, data, _ in growths:
        expected = input_level - data
        errors.append(100 * abs(growth / ratio - expected) / abs(expected))
    return errors


def worst_period(errors):
    """Index of the largest error; the first of equals."""
    if not errors:
        raise BenchError("no periods to judge")
    return max(range(len(errors)), key=lambda index: errors[index])


def growth_figures(folder, prefix="growth"):
    """Lines of the growth check and its worst error in percent."""
    folder = Path(folder)
    gain, _ = scale(Record(folder / f"{prefix}_pos.raw"), Record(folder / f"{prefix}_neg.raw"), PULSE_PERIOD)
    ratio = gain / OUTPUT_SCALE
    first, last = GROWTH_PERIODS
    growths = Record(folder / f"{prefix}_dc.raw").growths(first, last)
    errors = growth_errors(growths, ratio)
    lines = [f"growth_scale = {gain:.6f}"]
    for index, ((growth, data, _), error) in enumerate(zip(growths, errors), first):
        lines += [f"growth_{index} = {growth / ratio:.5f}", f"growth_data_{index} = {data}",
                  f"growth_error_pct_{index} = {error:.4f}"]
    index = worst_period(errors)
    lines += [f"growth_data_not_held = {sum(not held for _, _, held in growths)}",
              f"growth_mean_data = {sum(data for _, data, _ in growths) / len(growths):.4f}",
              f"growth_worst_period = {index + first}", f"growth_error_pct = {errors[index]:.4f}"]
    return lines, errors[index]
