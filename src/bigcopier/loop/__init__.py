# Behavioural second-order loop

import dataclasses

import numpy as np

# Integrator branches of the thesis chapter's loops (section 9.1): Fig. 9.1 feeds INT1 and 2 y into INT2,
# Fig. 9.3 halves every input branch of INT2, which leaves the bit stream unchanged
LOOPS = {
    "basic": {"branch": 1.0, "feedback": 2.0},
    "scaled": {"branch": 0.5, "feedback": 1.0},
}

RECORD = 2**16
FREQUENCY = 1 / 512
OSR = 128
AMPLITUDE = 0.85
SEED = 1

# INT1 holds states up to N full scale (the chapter's internal dynamic range, Table 9.1)
N = 4

# A state beyond 10 full scale has left the stable range for good; an SNR more than 6 dB below the best one at
# smaller inputs marks the sharp fall at the onset of overload
STATE_BOUND = 10.0
SNR_DROP_DB = 6.0

# Steps into states at least this large (full scale) count as steps into the peak
PEAK_STATE = 3.0

# Fig. 9.5 sweep: 20 amplitudes spaced in dB, then 10 across the top of the range
SWEEP = np.concatenate([10 ** (np.linspace(-90, -10, 20) / 20),
                        [0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05]])
STABILITY_GRID = np.round(np.arange(0.5, 1.2 + 1e-9, 0.01), 3)


class LoopError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    amplitude: float
    stable: bool
    snr_db: float
    int1_peak: float
    int1_p999: float
    int2_peak: float
    int2_p999: float
    int1_step_into_peak: float

    def figure(self, name):
        """A figure of the point, or 'unstable' where the states grew without bound."""
        return f"{getattr(self, name):.4g}" if self.stable else "unstable"


def check_record(record):
    if isinstance(record, bool) or not isinstance(record, (int, np.integer)) or record < 1024 \
            or record & (record - 1):
        raise LoopError(f"record = {record!r}: not a power of two of at least 1024 samples")


def check_osr(osr, record):
    if isinstance(osr, bool) or not isinstance(osr, (int, np.integer)) or osr < 1:
        raise LoopError(f"osr = {osr!r}: not a positive whole oversampling ratio")
    if record // (2 * osr) < 8:
        raise LoopError(f"osr = {osr}: the band of a {record}-sample record holds fewer than 8 bins")


def _is_prime(number):
    return number >= 2 and all(number % divisor for divisor in range(2, int(number**0.5) + 1))


def coherent_cycles(record, osr, frequency=FREQUENCY, cycles=None):
    """A prime number of input cycles in the record, inside the band; a request that cannot be coherent stops."""
    check_record(record)
    check_osr(osr, record)
    band = record // (2 * osr)
    if cycles is None:
        target = frequency * record
        if not np.isfinite(target) or target <= 0:
            raise LoopError(f"frequency = {frequency!r}: not a positive normalised frequency")
        candidates = [number for number in range(2, band) if _is_prime(number)]
        if not candidates:
            raise LoopError(f"osr = {osr}: no prime number of cycles fits in the band of {band} bins")
        cycles = min(candidates, key=lambda number: (abs(number - target), number))
    if not _is_prime(cycles):
        raise LoopError(f"cycles = {cycles}: not prime, so the record repeats sample phases")
    if not 1 <= cycles < band:
        raise LoopError(f"cycles = {cycles}: outside the band of {band} bins at osr = {osr}")
    return int(cycles)


def sine(amplitudes, record, cycles):
    time = np.arange(record)
    return np.asarray(amplitudes, dtype=float)[:, None] * np.sin(2 * np.pi * cycles * time / record)[None, :]


def noise_sigma(noise_db, osr):
    """Standard deviation of white input noise whose power in the band is noise_db relative to a full-scale sine."""
    in_band = 0.5 * 10 ** (noise_db / 10)
    return float(np.sqrt(in_band * osr))


def simulate(inputs, loop="scaled"):
    """Bit stream and integrator states of one loop for each row of inputs, all rows at once.

    Both integrators delay by one sample, the quantizer takes the sign of INT2, and the states are in units of
    full scale (the DAC level)."""
    if loop not in LOOPS:
        raise LoopError(f"loop = {loop!r}: not one of {', '.join(LOOPS)}")
    branch, feedback = LOOPS[loop]["branch"], LOOPS[loop]["feedback"]
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    rows, length = inputs.shape
    bits = np.empty((rows, length))
    first = np.empty((rows, length))
    second = np.empty((rows, length))
    state1 = np.zeros(rows)
    state2 = np.zeros(rows)
    with np.errstate(over="ignore", invalid="ignore"):
        for step in range(length):
            first[:, step] = state1
            second[:, step] = state2
            bit = np.where(state2 >= 0, 1.0, -1.0)
            bits[:, step] = bit
            state2 = state2 + branch * state1 - feedback * bit
            state1 = state1 + inputs[:, step] - bit
    return bits, first, second


def snr_db(bits, cycles, osr, window="rectangular"):
    """SNR in the band fs / (2 osr) of a coherent record, DC left out.

    The rectangular window suits a record whose every component is periodic in it. With white noise at the
    input the bit stream is not, and the rectangular window leaks the shaped noise above the band into it (by
    up to 7 dB at -80 dBFS of noise), so such records take the Hann window, whose sine falls into three bins."""
    bits = np.atleast_2d(bits)
    record = bits.shape[-1]
    band = record // (2 * osr)
    if window == "rectangular":
        power = np.abs(np.fft.rfft(bits, axis=-1)) ** 2
        signal = power[:, cycles]
        first = 1
    elif window == "hann":
        weights = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(record) / record)
        power = np.abs(np.fft.rfft(bits * weights, axis=-1)) ** 2
        signal = power[:, cycles - 1:cycles + 2].sum(axis=-1)
        first = 2
    else:
        raise LoopError(f"window = {window!r}: not rectangular or hann")
    noise = power[:, first:band + 1].sum(axis=-1) - signal
    return 10 * np.log10(signal / noise)


def largest_state(peaks):
    """Name and value of the integrator with the largest state."""
    if not peaks:
        raise LoopError("no integrator states given")
    name = max(peaks, key=lambda key: peaks[key])
    return name, peaks[name]


def step_into_peak(states, peak=PEAK_STATE):
    """Largest one-period change of each row of states that ends at a state of peak or more, 0 where none does."""
    change = np.abs(np.diff(states, axis=-1))
    ends = np.abs(states[:, 1:]) >= peak
    return np.where(ends, change, 0.0).max(axis=-1)


def bounded(*peaks):
    """Whether every integrator stayed within STATE_BOUND full scale."""
    return bool(np.all(np.isfinite(peaks)) and max(peaks) <= STATE_BOUND)


def run(amplitudes, osr=OSR, record=RECORD, cycles=None, noise_db=None, loop="scaled", seed=SEED):
    """Points of a sine at each amplitude, in the order given, with the stability of each."""
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise LoopError(f"amplitude = {amplitudes.tolist()}: amplitudes must be positive")
    cycles = coherent_cycles(record, osr, cycles=cycles)
    inputs = sine(amplitudes, record, cycles)
    if noise_db is not None:
        inputs = inputs + np.random.default_rng(seed).normal(0.0, noise_sigma(noise_db, osr), inputs.shape)
    bits, first, second = simulate(inputs, loop)
    snr = snr_db(bits, cycles, osr, "rectangular" if noise_db is None else "hann")
    steps = step_into_peak(first)
    first, second = np.abs(first), np.abs(second)
    points = []
    for index, amplitude in enumerate(amplitudes):
        peaks = (first[index].max(), second[index].max())
        stable = bounded(*peaks)
        points.append(Point(float(amplitude), stable, float(snr[index]), float(peaks[0]),
                            float(np.percentile(first[index], 99.9)), float(peaks[1]),
                            float(np.percentile(second[index], 99.9)), float(steps[index])))
    return points


def max_stable(points):
    """Largest amplitude below the first one, in rising order, whose states grow without bound or whose SNR
    falls more than SNR_DROP_DB below the best SNR at smaller amplitudes."""
    best = -np.inf
    largest = None
    for point in sorted(points, key=lambda point: point.amplitude):
        if not point.stable or point.snr_db < best - SNR_DROP_DB:
            break
        best = max(best, point.snr_db)
        largest = point.amplitude
    if largest is None:
        raise LoopError("no stable amplitude in the sweep")
    return largest


def dynamic_range(points):
    """Best SNR, the input at which it occurs and the dynamic range, as defined for Table 1 of the high-order paper.

    The smallest detectable input is where the SNR would reach 0 dB, extrapolated at 1 dB per dB from the
    inputs between -60 and -20 dBFS."""
    stable = [point for point in points if point.stable]
    best = max(stable, key=lambda point: point.snr_db)
    small = [point for point in stable if -60 <= 20 * np.log10(point.amplitude) <= -20]
    if len(small) < 3:
        raise LoopError("fewer than 3 stable inputs between -60 and -20 dBFS to extrapolate the smallest input")
    floor = np.mean([20 * np.log10(point.amplitude) - point.snr_db for point in small])
    return {"snr_max_db": best.snr_db, "input_optimum": best.amplitude,
            "dr_db": 20 * np.log10(best.amplitude) - floor}
