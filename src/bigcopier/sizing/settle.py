# Large-signal settling of a copier pair

import numpy as np
from scipy.optimize import brentq

from bigcopier.tables import TableError

# The remaining current error is followed down to this fraction of the step, far below any figure that the
# settling limit asks for.
SMALLEST_FRACTION = 1e-9
POINTS = 4000


def pair_voltage(model, size, tail, current, resistance=0.0):
    """Differential gate voltage at which a pair with an ideal tail and leg resistors delivers current."""
    high = model.gate_voltage(size.length, size.fingers, (tail + current) / 2)
    low = model.gate_voltage(size.length, size.fingers, (tail - current) / 2)
    return high - low + resistance * current


def profile(model, size, tail, start, end, resistance=0.0):
    """Remaining error, as a fraction of the step, against the time per farad of storage to reach it.

    The storage integrates the difference between the target and the pair's own large-signal current, so the
    slope along the step enters and not only the slope at the end state. The conveyor and the storage bus's
    common-mode loop are taken as ideal."""
    step = end - start
    if step <= 0 or end >= tail:
        raise TableError(f"a step from {start:.3g} A to {end:.3g} A does not fit a tail of {tail:.3g} A")

    # remaining error on a geometric grid, which resolves the logarithmic approach to the end state
    fraction = np.geomspace(1.0, SMALLEST_FRACTION, POINTS)
    remaining = step * fraction
    voltage = pair_voltage(model, size, tail, end - remaining, resistance)
    per_farad = np.concatenate([[0.0], np.cumsum(np.diff(voltage) / ((remaining[1:] + remaining[:-1]) / 2))])
    return fraction, per_farad


def step_error(shape, storage, window):
    """Error left after window with the given storage, as a fraction of the step."""
    fraction, per_farad = shape
    time = storage * per_farad
    if window >= time[-1]:
        return SMALLEST_FRACTION
    return float(np.exp(np.interp(window, time, np.log(fraction))))


def largest_storage(shape, error, window):
    """Storage that leaves exactly error after window."""
    fraction, per_farad = shape
    return window / float(np.interp(np.log(error), np.log(fraction[::-1]), per_farad[::-1]))


def mirrored_current(table, diode, diode_current, output, output_vds):
    """Current of output on the gate of a diode that carries diode_current with its drain at its gate, with the
    output's drain at output_vds. diode and output are sizes in fingers of the table's width."""
    if diode_current <= 0:
        raise TableError(f"a diode current of {diode_current:.3g} A sets no gate voltage")
    gates = table.axes["vgs"]

    def excess(vgs):
        return table.at(diode.length, table.width * diode.fingers, vgs, vgs)["id"] - diode_current

    low, high = float(max(gates[0], table.axes["vds"][0])), float(min(gates[-1], table.axes["vds"][-1]))
    if excess(low) > 0 or excess(high) < 0:
        raise TableError(f"{table.path}: no gate voltage in {low:g} to {high:g} V carries {diode_current:.3g} A "
                         f"in {diode.fingers} fingers at L = {diode.length:g} m")
    vgs = brentq(excess, low, high, xtol=1e-7)
    return table.at(output.length, table.width * output.fingers, vgs, output_vds)["id"]
