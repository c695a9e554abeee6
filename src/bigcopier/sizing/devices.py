# Operating points of sized devices from the device tables

import numpy as np
from scipy.interpolate import PchipInterpolator

from bigcopier.tables.lookup import (BOLTZMANN, KELVIN, LEAST_DENSITY, LEAST_GM_DENSITY, TableError, grid_index,
                                     load_table)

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

        # read sid at the noise grid's drain and bulk voltage nearest to the device's own, the lower of two equally
        # near; every role's voltages are noise grid points, so for the roles the two are the same
        noise = self.table.noise_axes
        noise_drain = int(np.argmin(np.abs(noise["vds"] - vds)))
        noise_bulk = int(np.argmin(np.abs(noise["vsb"] - vsb)))
        self.noise_vds, self.noise_vsb = float(noise["vds"][noise_drain]), float(noise["vsb"][noise_bulk])
        self.noise_gates = noise["vgs"]
        self.sid = np.asarray(self.table.noise["sid"][:, noise_bulk, :, noise_drain], dtype=float)
        self.kt = BOLTZMANN * (self.table.temperature + KELVIN)
        self._noise = {}

    def length_index(self, length):
        self.table.check_length(length)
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

    def _noise_curve(self, index):
        if index not in self._noise:
            values = self.sid[index]
            defined = np.isfinite(values)
            # interpolate the logarithm where it exists, which follows the exponential rise of weak inversion
            logarithmic = bool(np.all(values[defined] > 0))
            samples = np.log(values[defined]) if logarithmic else values[defined]
            self._noise[index] = (PchipInterpolator(self.noise_gates[defined], samples), logarithmic, defined)
        return self._noise[index]

    def noise(self, length, vgs):
        """sid per finger at the given gate voltages; a voltage next to a grid point without noise stops."""
        curve, logarithmic, defined = self._noise_curve(self.length_index(length))
        vgs = np.asarray(vgs, dtype=float)
        upper = np.clip(np.searchsorted(self.noise_gates, vgs), 1, len(self.noise_gates) - 1)
        if not np.all(defined[upper] & defined[upper - 1]):
            raise TableError(f"{self.table.path}: sid is not defined near vgs = {np.max(vgs):g} V at "
                             f"L = {length:g} m, vds = {self.noise_vds:g} V, vsb = {self.noise_vsb:g} V")
        return np.exp(curve(vgs)) if logarithmic else curve(vgs)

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
        """Gate voltage, overdrive VGS - VT, the small-signal quantities and the drain noise of the whole device,
        with gamma = sid / (4 k T gm), nan where gm is below LEAST_GM_DENSITY."""
        index = self.length_index(length)
        vgs = self.gate_voltage(length, fingers, current)
        result = {"vgs": vgs, "id": np.asarray(current, dtype=float)}
        for quantity in QUANTITIES:
            value = PchipInterpolator(self.gates, self.columns[quantity][index])(vgs)
            result[quantity] = value * fingers if quantity in PER_WIDTH else value
        result["vov"] = vgs - result["vth"]
        result["sid"] = self.noise(length, vgs) * fingers
        floor = LEAST_GM_DENSITY * self.finger * fingers
        with np.errstate(divide="ignore", invalid="ignore"):
            result["gamma"] = np.where(result["gm"] >= floor, result["sid"] / (4 * self.kt * result["gm"]), np.nan)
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
