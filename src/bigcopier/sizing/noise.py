# Current noise at the summing nodes and on the storage bus, sampled by the tracking copier

import dataclasses
import math

import numpy as np

from bigcopier.sizing import chapter

# Frequencies of the numerical integral: from far below every bias-line pole to far above the copier's
FREQUENCIES = np.logspace(0, 11, 2201)


@dataclasses.dataclass(frozen=True)
class Part:
    """One device of the block's noise sum at one corner: its unit's table point and how it reaches the
    differential current. count devices of this point sit at the summing nodes or on the storage bus of
    both sides together; resistance is the poly in its source lead; gain is the ratio of the current it puts
    at the node to its own drain current; poles are the corner frequencies in Hz of the bias lines it comes
    through."""
    group: str
    count: float
    sid: float
    gm: float
    gmb: float = 0.0
    resistance: float = 0.0
    gain: float = 1.0
    poles: tuple = ()

    def __post_init__(self):
        # refuse a part that would turn the sum into nan or take noise out of it, which no SNR can show
        for name in ("count", "sid", "gm", "gmb", "resistance", "gain"):
            if not finite(getattr(self, name)):
                raise ValueError(f"noise part {self.group}: {name} = {getattr(self, name)!r} is not a finite number")
        for name in ("count", "sid", "resistance"):
            if getattr(self, name) < 0:
                raise ValueError(f"noise part {self.group}: {name} = {getattr(self, name)!r} is negative")
        if not all(finite(pole) and pole > 0 for pole in self.poles):
            raise ValueError(f"noise part {self.group}: poles {self.poles!r} are not all finite and positive")


def finite(value):
    return isinstance(value, (int, float, np.number)) and not isinstance(value, bool) and math.isfinite(value)


def degenerated(sid, gm, gmb, resistance, kt):
    """Drain noise density of a source with a resistor R in its source lead, 4 k T (gamma gm + (gm + gmb)^2 R)
    over (1 + (gm + gmb) R)^2: the bulk stays at the rail while the source moves, so gmb joins gm wherever the
    source voltage acts."""
    loop = 1 + (gm + gmb) * resistance
    return (sid + 4 * kt * (gm + gmb) ** 2 * resistance) / loop**2


def density(part, kt):
    """A part's current noise density in A^2/Hz at its node, times its count and its gain."""
    return part.count * part.gain**2 * degenerated(part.sid, part.gm, part.gmb, part.resistance, kt)


def sampled(parts, transconductance, storage, kt):
    """Variance in A^2 of the differential current that the tracking copier samples: every density seen
    through the copier's own pole G / (2 pi C_s), and a bias-line part through its line's pole as well. A flat
    density S gives S G / (4 C_s)."""
    for name, value in (("transconductance", transconductance), ("storage", storage), ("kT", kt)):
        if not finite(value) or value <= 0:
            raise ValueError(f"copier {name} = {value!r} is not a finite positive number")
    copier = transconductance / (2 * math.pi * storage)
    loop = 1 / (1 + (FREQUENCIES / copier) ** 2)
    total = {}
    for part in parts:
        value = density(part, kt)
        if part.poles:
            shape = loop.copy()
            for pole in part.poles:
                shape /= 1 + (FREQUENCIES / pole) ** 2
            band = float(np.sum((shape[1:] + shape[:-1]) / 2 * np.diff(FREQUENCIES)))
        else:
            band = math.pi / 2 * copier
        total[part.group] = total.get(part.group, 0.0) + value * band
    return total


def snr_db(variances, amplitude, unit_current=chapter.UNIT_CURRENT, osr=chapter.OSR):
    """SNR of a sine of amplitude unit currents against the two phases' sampled variances in the band."""
    variances = list(variances)
    if not variances or not all(finite(value) and value >= 0 for value in variances) or sum(variances) <= 0:
        raise ValueError(f"sampled variances {variances!r} are not finite, positive numbers")
    noise = sum(variances) / osr
    return 10 * math.log10((amplitude * unit_current) ** 2 / 2 / noise)


def cascode_gain(gds_below, gm, gmb):
    """Share of a cascode's channel noise that reaches its drain over a device of output conductance
    gds_below."""
    return gds_below / (gds_below + gm + gmb)


def line_pole(conductance, capacitance):
    return conductance / (2 * math.pi * capacitance)
