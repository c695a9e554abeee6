# Operating points of sized devices from the device tables

import numpy as np
from scipy.interpolate import PchipInterpolator

from bigcopier.tables.lookup import LEAST_DENSITY, TableError, grid_index, load_table

QUANTITIES = ("gm", "gds", "gmb", "cgg", "vth", "vdsat")
PER_WIDTH = ("gm", "gds", "gmb", "cgg")


class DeviceModel:
    """One device at one corner at a grid drain and bulk voltage, on the table's own grid lengths.

    A device is a number of fingers of the table's width at one grid length, so every point is read
    from the table without interpolation in length, drain or bulk voltage."""

    def __init__(self, kit, device, corner, vds, vsb, tables):
        self.table = load_table(kit, device, corner, tables)
        self.kit, self.device, self.corner = kit, device, corner
        drain = grid_index(self.table, "vds", vds)
        bulk = grid_index(self.table, "vsb", vsb)
        self.lengths = self.table.axes["length"]
        self.gates = self.table.axes["vgs"]
        self.finger = self.table.width
        self.columns = {quantity: np.asarray(self.table.data[quantity][:, bulk, :, drain], dtype=float)
                        for quantity in ("id", *QUANTITIES)}
        self._inverse = {}

    def length_index(self, length):
        matches = np.flatnonzero(np.isclose(self.lengths, length, rtol=1e-6))
        if not len(matches):
            raise TableError(f"{self.table.path}: length = {length:g} m is not a grid length")
        return int(matches[0])

    def _current_to_gate(self, index):
        if index not in self._inverse:
            current = self.columns["id"][index]
            usable = current >= LEAST_DENSITY * self.finger
            usable &= np.concatenate([[True], np.diff(current) > 0])
            first = int(np.argmax(usable))
            keep = slice(first, first + int(np.argmin(usable[first:])) if not usable[first:].all() else None)
            self._inverse[index] = (PchipInterpolator(np.log(current[keep]), self.gates[keep]),
                                    float(current[keep][0]), float(current[keep][-1]))
        return self._inverse[index]

    def gate_voltage(self, length, fingers, current):
        """VGS at which fingers of the table width at length carry current; outside the swept range stops."""
        index = self.length_index(length)
        inverse, lowest, highest = self._current_to_gate(index)
        per_finger = np.asarray(current, dtype=float) / fingers
        if np.any(per_finger < lowest) or np.any(per_finger > highest):
            raise TableError(f"{self.table.path}: {np.max(per_finger):g} A per finger at L = {length:g} m is "
                             f"outside the swept current ({lowest:g} to {highest:g} A)")
        return inverse(np.log(per_finger))

    def point(self, length, fingers, current):
        """Gate voltage, overdrive VGS - VT and the small-signal quantities of the whole device."""
        index = self.length_index(length)
        vgs = self.gate_voltage(length, fingers, current)
        result = {"vgs": vgs, "id": np.asarray(current, dtype=float)}
        for quantity in QUANTITIES:
            value = PchipInterpolator(self.gates, self.columns[quantity][index])(vgs)
            result[quantity] = value * fingers if quantity in PER_WIDTH else value
        result["vov"] = vgs - result["vth"]
        return result

    def overdrive_grid(self, current, most_fingers):
        """VGS - VT of 1 to most_fingers fingers at every grid length, [length, fingers]; nan where out of range."""
        fingers = np.arange(1, most_fingers + 1)
        result = np.full((len(self.lengths), len(fingers)), np.nan)
        for index, length in enumerate(self.lengths):
            inverse, lowest, highest = self._current_to_gate(index)
            per_finger = current / fingers
            valid = (per_finger >= lowest) & (per_finger <= highest)
            vgs = inverse(np.log(np.clip(per_finger, lowest, highest)))
            vth = PchipInterpolator(self.gates, self.columns["vth"][index])(vgs)
            result[index] = np.where(valid, vgs - vth, np.nan)
        return result
