# Device table lookup

import json
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator, RegularGridInterpolator
from scipy.sparse.linalg import spsolve

from bigcopier.corners import CornerError, table_pair
from bigcopier.kits import KitError, load_kit

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdsat")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd")
AXES = ("length", "vsb", "vgs", "vds")
DEFAULT_TABLES = Path("build/tables")

# Drain noise part, indexed [length, noise_vsb, noise_vgs, noise_vds]
NOISE_QUANTITIES = ("sid", "gamma")
NOISE_AXES = ("noise_vsb", "noise_vgs", "noise_vds")
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# 1 nA/um in A/m; below it drain leakage and the model's noise floor bend gm / ID
LEAST_DENSITY = 1e-3

# 10 nS/um in S/m; below it gamma is nan, because toward the off state junction leakage and not the channel
# sets sid
LEAST_GM_DENSITY = 1e-2


class TableError(ValueError):
    pass


def grid_index(table, axis, value):
    """Index of a grid point of the table; a value between grid points stops."""
    matches = np.flatnonzero(np.isclose(table.axes[axis], value, rtol=0, atol=1e-9 * max(1.0, abs(value))))
    if not len(matches):
        raise TableError(f"{table.path}: {axis} = {value:g} is not a grid point")
    return int(matches[0])


def table_path(kit, device, corner, tables=DEFAULT_TABLES):
    return Path(tables) / kit / f"{device}-{corner}.npz"


def _within(path, name, value, axis, unit, grid="swept grid"):
    low, high = float(axis[0]), float(axis[-1])
    slack = 1e-9 * max(abs(low), abs(high), 1e-6)
    if not np.isfinite(value) or value < low - slack or value > high + slack:
        raise TableError(f"{path}: {name} = {value:g} {unit} is outside the {grid} ({low:g} to {high:g} {unit})")
    return min(max(value, low), high)


def _bracket(axis, value, count):
    """Indices of the count grid points nearest to value, kept inside the axis."""
    upper = int(np.clip(np.searchsorted(axis, value, side="right"), 1, len(axis) - 1))
    first = upper - count // 2
    first = int(np.clip(first, 0, len(axis) - count))
    return slice(first, first + count)


def _cubic(axes, values):
    # scipy's default iterative spline solver stops at an absolute tolerance, which rounds quantities as small
    # as a capacitance to zero, so a direct solver is used
    return RegularGridInterpolator(axes, values, method="cubic", solver=spsolve)


def _cubic_block(axes, grid, point):
    """Cubic interpolation on the 4 x 4 x 4 grid points around point, in logarithms where the block allows."""
    pick = [_bracket(axis, value, 4) for axis, value in zip(axes, point)]
    values = grid[pick[0], pick[1], pick[2]].astype(float)
    axes = [axis[piece] for axis, piece in zip(axes, pick)]
    # follow the exponential current of weak inversion wherever the block allows a logarithm
    if np.all(values > 0):
        return float(np.exp(_cubic(axes, np.log(values))(point)))
    return float(_cubic(axes, values)(point))


def _cubic_column(axes, values, points):
    """Cubic along a whole gate sweep, in logarithms at the gate voltages where the samples allow it."""
    plain = _cubic(axes, values)(points)
    positive = np.all(values > 0, axis=(0, 2))
    logarithmic = np.exp(_cubic(axes, np.log(np.where(values > 0, values, 1.0)))(points))
    return np.where(positive, logarithmic, plain)


class Table:
    """Sweep of one device at one corner, indexed [length, vsb, vgs, vds]."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as archive:
                contents = {name: archive[name] for name in archive.files}
        except FileNotFoundError:
            raise TableError(f"{self.path}: no such table") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as error:
            raise TableError(f"{self.path}: unreadable table ({error})") from None
        missing = [name for name in (*QUANTITIES, *AXES, "width", "meta") if name not in contents]
        if missing:
            raise TableError(f"{self.path}: unreadable table (no {', '.join(missing)})")
        try:
            self.meta = json.loads(str(contents["meta"]))
        except json.JSONDecodeError as error:
            raise TableError(f"{self.path}: unreadable table (metadata: {error})") from None
        self.axes = {axis: np.asarray(contents[axis], dtype=float) for axis in AXES}
        self.width = float(contents["width"])
        shape = tuple(len(self.axes[axis]) for axis in AXES)
        for quantity in QUANTITIES:
            if contents[quantity].shape != shape:
                raise TableError(f"{self.path}: unreadable table ({quantity} has shape "
                                 f"{contents[quantity].shape}, the grid {shape})")
        self.data = {quantity: contents[quantity] for quantity in QUANTITIES}
        for axis in AXES:
            values = self.axes[axis]
            if len(values) < 4 or np.any(np.diff(values) <= 0):
                raise TableError(f"{self.path}: unreadable table ({axis} axis is not rising with 4 or more points)")
        self._load_limits()
        self._load_noise(contents)

    def _load_limits(self):
        """Length limits that a native table records; a stack table's lengths must be its length axis."""
        self.model_lengths, self.stack = None, None
        try:
            if "model_lengths" in self.meta:
                low, high = (float(value) for value in self.meta["model_lengths"])
                self.model_lengths = (low, high)
            if "stack" in self.meta:
                fingers = [int(count) for count in self.meta["stack"]["fingers"]]
                self.stack = (fingers, float(self.meta["stack"]["finger_length"]))
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{self.path}: unreadable table (length limits in the metadata)") from None
        if self.stack:
            totals = np.array(self.stack[0]) * self.stack[1]
            if totals.shape != self.axes["length"].shape or not np.allclose(totals, self.axes["length"], rtol=1e-6):
                raise TableError(f"{self.path}: unreadable table (the stack lengths are not its length axis)")

    def _load_noise(self, contents):
        missing = [name for name in (*NOISE_QUANTITIES, *NOISE_AXES, "noise_frequency") if name not in contents]
        if missing:
            raise TableError(f"{self.path}: no noise part (no {', '.join(missing)}); rebuild with make tables")
        try:
            self.temperature = float(self.meta["temperature"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{self.path}: unreadable table (no temperature in the metadata)") from None
        self.noise_axes = {"length": self.axes["length"],
                           **{axis.removeprefix("noise_"): np.asarray(contents[axis], dtype=float)
                              for axis in NOISE_AXES}}
        if contents["noise_frequency"].shape != ():
            raise TableError(f"{self.path}: unreadable table (noise_frequency is not one number)")
        self.noise_frequency = float(contents["noise_frequency"])
        shape = tuple(len(self.noise_axes[axis]) for axis in AXES)
        for quantity in NOISE_QUANTITIES:
            if contents[quantity].shape != shape:
                raise TableError(f"{self.path}: unreadable table ({quantity} has shape "
                                 f"{contents[quantity].shape}, the noise grid {shape})")
        self.noise = {quantity: np.asarray(contents[quantity], dtype=float) for quantity in NOISE_QUANTITIES}
        for axis in NOISE_AXES:
            values = self.noise_axes[axis.removeprefix("noise_")]
            if len(values) < 4 or not np.all(np.diff(values) > 0):
                raise TableError(f"{self.path}: unreadable table ({axis} axis is not rising with 4 or more points)")

    def check_length(self, length):
        """Stop at a length that the table's model does not cover, where the table records its limits.

        A native table holds the model's own range of lengths per finger. A stack table holds only the total
        lengths of its listed finger counts, since a stack of another length is not the table interpolated."""
        if self.stack:
            fingers, finger_length = self.stack
            totals = np.array(fingers) * finger_length
            if not np.isfinite(length) or not np.any(np.isclose(totals, length, rtol=1e-6, atol=0)):
                counts = ", ".join(str(count) for count in fingers)
                raise TableError(f"{self.path}: length = {length:g} m is not a modelled stack length (S x "
                                 f"{finger_length:g} m for S = {counts}, {totals[0]:g} to {totals[-1]:g} m)")
        if self.model_lengths:
            low, high = self.model_lengths
            slack = 1e-9 * high
            if not np.isfinite(length) or length < low - slack or length > high + slack:
                raise TableError(f"{self.path}: length = {length:g} m is outside the modelled range of "
                                 f"{self.meta.get('model', 'the model')} ({low:g} to {high:g} m per finger)")

    def _check(self, length, width, vgs, vds, vsb):
        self.check_length(length)
        # the models move with width (narrow-width effects and width bins), so only whole fingers of the
        # swept width scale linearly
        fingers = width / self.width if np.isfinite(width) else np.nan
        if not np.isfinite(fingers) or round(fingers) < 1 or abs(fingers - round(fingers)) > 1e-6:
            raise TableError(f"{self.path}: width = {width:g} m is not a whole number of fingers of the "
                             f"table's {self.width:g} m")
        return (_within(self.path, "length", length, self.axes["length"], "m"),
                _within(self.path, "vsb", vsb, self.axes["vsb"], "V"),
                _within(self.path, "vgs", vgs, self.axes["vgs"], "V"),
                _within(self.path, "vds", vds, self.axes["vds"], "V"))

    def _along_length(self, length, samples):
        """Cubic through the four grid lengths nearest to length, in log L.

        Positive quantities are interpolated as logarithms, so that power laws in L and the exponential
        current of weak inversion are followed; a set of samples with a zero or a negative value falls
        back to the values themselves."""
        pick = _bracket(self.axes["length"], length, 4)
        x = np.log(self.axes["length"][pick])
        samples = np.asarray(samples, dtype=float)
        plain = CubicSpline(x, samples, axis=0)(np.log(length))
        positive = np.all(samples > 0, axis=0)
        with np.errstate(divide="ignore", invalid="ignore"):
            logarithmic = np.exp(CubicSpline(x, np.log(np.where(samples > 0, samples, 1.0)), axis=0)(np.log(length)))
        return np.where(positive, logarithmic, plain)

    def _local(self, quantity, length_index, vsb, vgs, vds):
        """Cubic interpolation on the 4 x 4 x 4 points around (vsb, vgs, vds) at one grid length."""
        axes = [self.axes[axis] for axis in ("vsb", "vgs", "vds")]
        return _cubic_block(axes, self.data[quantity][length_index], (vsb, vgs, vds))

    def at(self, length, width, vgs, vds, vsb=0.0):
        """Every quantity at one bias point, in SI units, scaled to width."""
        length, vsb, vgs, vds = self._check(length, width, vgs, vds, vsb)
        indices = range(len(self.axes["length"]))[_bracket(self.axes["length"], length, 4)]
        result = {}
        for quantity in QUANTITIES:
            samples = [self._local(quantity, index, vsb, vgs, vds) for index in indices]
            value = float(self._along_length(length, samples))
            result[quantity] = value * width / self.width if quantity in PER_WIDTH else value
        return result

    def noise_at(self, length, width, vgs, vds, vsb=0.0):
        """Drain thermal noise current PSD sid (A^2/Hz) at one bias point, scaled to width, and gamma =
        sid / (4 k T gm), which is nan where gm is below LEAST_GM_DENSITY."""
        grid = self.noise_axes
        self.check_length(length)
        length, vsb, vgs, vds = (_within(self.path, name, value, grid[name], unit, "noise grid")
                                 for name, value, unit in (("length", length, "m"), ("vsb", vsb, "V"),
                                                           ("vgs", vgs, "V"), ("vds", vds, "V")))
        self._check(length, width, vgs, vds, vsb)
        indices = range(len(grid["length"]))[_bracket(grid["length"], length, 4)]
        axes = [grid[axis] for axis in ("vsb", "vgs", "vds")]
        samples = [_cubic_block(axes, self.noise["sid"][index], (vsb, vgs, vds)) for index in indices]
        if not np.all(np.isfinite(samples)):
            raise TableError(f"{self.path}: sid is not defined at vgs = {vgs:g} V, vds = {vds:g} V, vsb = {vsb:g} V, "
                             f"L = {length:g} m, because the model's noise is not a number at a grid point next to it")
        sid = float(self._along_length(length, samples))
        gm = self.at(length, self.width, vgs, vds, vsb)["gm"]
        kt = BOLTZMANN * (self.temperature + KELVIN)
        gamma = sid / (4 * kt * gm) if gm >= LEAST_GM_DENSITY * self.width else float("nan")
        return {"sid": sid * width / self.width, "gamma": gamma}

    def column(self, length, vds, vsb=0.0):
        """Every quantity along the swept gate voltages at one length, drain and bulk voltage, per table width."""
        length, vsb, _, vds = self._check(length, self.width, 0.0, vds, vsb)
        indices = range(len(self.axes["length"]))[_bracket(self.axes["length"], length, 4)]
        pick = [_bracket(self.axes[axis], value, 4) for axis, value in (("vsb", vsb), ("vds", vds))]
        gates = self.axes["vgs"]
        points = np.column_stack([np.full_like(gates, vsb), gates, np.full_like(gates, vds)])
        axes = (self.axes["vsb"][pick[0]], gates, self.axes["vds"][pick[1]])
        result = {}
        for quantity in QUANTITIES:
            samples = [_cubic_column(axes, self.data[quantity][index][pick[0], :, pick[1]].astype(float), points)
                       for index in indices]
            result[quantity] = self._along_length(length, samples)
        return gates, result

    def vgs_for_gm_id(self, gm_id, length, vds, vsb=0.0):
        """Gate voltage at which gm / ID equals gm_id, on the strong-inversion side of the gm / ID peak."""
        if vds <= 0:
            raise TableError(f"{self.path}: vds = {vds:g} V gives no drain current for a gm / ID lookup")
        gates, values = self.column(length, vds, vsb)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = values["gm"] / values["id"]
        valid = np.isfinite(ratio) & (values["id"] >= LEAST_DENSITY * self.width)
        if not valid.any():
            raise TableError(f"{self.path}: no drain current above {LEAST_DENSITY:g} A/m at vds = {vds:g} V")
        peak = int(np.nanargmax(np.where(valid, ratio, -np.inf)))
        branch = slice(peak, len(gates))
        ratio, gates = ratio[branch], gates[branch]
        keep = np.concatenate([[True], np.diff(ratio) < 0])
        keep &= np.minimum.accumulate(ratio) == ratio
        ratio, gates = ratio[keep], gates[keep]
        if not ratio[-1] <= gm_id <= ratio[0]:
            raise TableError(f"{self.path}: gm_id = {gm_id:g} 1/V is outside the swept range "
                             f"({ratio[-1]:.3g} to {ratio[0]:.3g} 1/V at L = {length:g} m, vds = {vds:g} V)")
        return float(PchipInterpolator(ratio[::-1], gates[::-1])(gm_id))

    def at_gm_id(self, gm_id, length, vds, vsb=0.0):
        """The usual gm / ID figures: gate voltage, current density, intrinsic gain and gate capacitance per width."""
        vgs = self.vgs_for_gm_id(gm_id, length, vds, vsb)
        point = self.at(length, self.width, vgs, vds, vsb)
        return {
            "vgs": vgs,
            "id_per_width": point["id"] / self.width,
            "gm_gds": point["gm"] / point["gds"],
            "cgg_per_width": point["cgg"] / self.width,
            "ft": point["gm"] / (2 * np.pi * point["cgg"]),
        }


_CACHE = {}


def load_table(kit, device, corner, tables=DEFAULT_TABLES):
    """Table of a device at a corner or crossing of the specification."""
    try:
        kit_module = load_kit(kit)
    except KitError as error:
        raise TableError(str(error)) from None
    devices = getattr(kit_module, "TABLE_DEVICES", {})
    if device not in devices:
        raise TableError(f"unknown device {device!r} on kit {kit} (known: {', '.join(devices) or 'none'})")
    try:
        pair = table_pair(corner)
    except CornerError as error:
        raise TableError(str(error)) from None
    path = table_path(kit, device, pair, tables)
    if not path.is_file():
        raise TableError(f"{path}: no table for corner {corner} "
                         f"(make it with: python3 -m bigcopier tables --kit {kit} --corner {pair})")
    key = (path.resolve(), path.stat().st_mtime_ns, path.stat().st_size)
    if key not in _CACHE:
        _CACHE[key] = Table(path)
    return _CACHE[key]
