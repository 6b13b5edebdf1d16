import json
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import InputError
from .kit import check_device

FORMAT = 1
AXES = ("L", "VGS", "VDS", "VSB")
AXIS_UNITS = {"L": "um", "VGS": "V", "VDS": "V", "VSB": "V"}
VARIABLES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cjd", "cjs",
             "vth", "vdsat", "sid", "sfl", "ft")
RECORD_FIELDS = ("format", "generated_by", "device", "process", "temp", "kit_version",
                 "ngspice_version", "width_um", "grid", "variables")
LOG_VARIABLES = ("id", "sid", "sfl")
BISECTIONS = 40


def device_name(device):
    name = device if device.startswith("sg13_") else f"sg13_lv_{device}"
    check_device(name)
    return name


def table_path(device, process, temp, lut_dir="build/lut"):
    return Path(lut_dir) / f"{device}_{process}_{int(temp)}.npz"


def read_table(path):
    """Arrays and record of one table file, or InputError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: table missing (build it with ascsize lut)")
    try:
        with np.load(path, allow_pickle=False) as handle:
            contents = {name: handle[name] for name in handle.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as err:
        raise InputError(f"{path}: unreadable table ({err})") from err

    if "record" not in contents:
        raise InputError(f"{path}: no record in the table")
    try:
        record = json.loads(str(contents["record"]))
    except json.JSONDecodeError as err:
        raise InputError(f"{path}: garbled record ({err})") from err
    if not isinstance(record, dict):
        raise InputError(f"{path}: garbled record")
    missing = [name for name in RECORD_FIELDS if name not in record]
    if missing:
        raise InputError(f"{path}: record lacks {', '.join(missing)}")
    if record["format"] != FORMAT:
        raise InputError(f"{path}: table format {record['format']}, expected {FORMAT}")

    grid = record["grid"]
    axes = {}
    for axis in AXES:
        if axis not in contents or not isinstance(grid, dict) or axis not in grid:
            raise InputError(f"{path}: axis {axis} missing")
        values = np.asarray(contents[axis], dtype=float)
        if values.ndim != 1 or len(values) < 2 or not np.all(np.diff(values) > 0):
            raise InputError(f"{path}: axis {axis} is not an increasing list of points")
        if values.shape != np.shape(grid[axis]) or not np.allclose(values, grid[axis], rtol=0, atol=1e-9):
            raise InputError(f"{path}: axis {axis} differs from the recorded grid")
        axes[axis] = values

    shape = tuple(len(axes[axis]) for axis in AXES)
    data = {}
    for name in VARIABLES:
        if name not in contents:
            raise InputError(f"{path}: variable {name} missing")
        values = contents[name]
        if values.shape != shape:
            raise InputError(f"{path}: variable {name} has shape {values.shape}, expected {shape}")
        if not np.all(np.isfinite(values)):
            raise InputError(f"{path}: variable {name} holds values that are not finite")
        data[name] = values
    return record, axes, data


def load_table(device, process, temp, lut_dir="build/lut"):
    device = device_name(device)
    path = table_path(device, process, temp, lut_dir)
    record, axes, data = read_table(path)
    for key, wanted in (("device", device), ("process", process), ("temp", int(temp))):
        if record[key] != wanted:
            raise InputError(f"{path}: record says {key} {record[key]!r}, expected {wanted!r}")
    return Table(path, record, axes, data)


class Interpolator:
    """Multilinear interpolation that keeps the shape of the points' leading axes."""

    def __init__(self, points, values):
        self.grid = RegularGridInterpolator(points, values, method="linear")

    def __call__(self, points):
        return self.grid(points.reshape(-1, points.shape[-1])).reshape(points.shape[:-1])


class Table:
    """One device at one process and temperature; per-width values are per um of W."""

    def __init__(self, path, record, axes, data):
        self.path = Path(path)
        self.record = record
        self.device = record["device"]
        self.process = record["process"]
        self.temp = record["temp"]
        self.axes = axes
        self.data = data
        self._interpolators = {}

    def _interpolator(self, name):
        if name not in self._interpolators:
            points = tuple(self.axes[axis] for axis in AXES)
            values = self.data[name].astype(float)
            self._interpolators[name] = Interpolator(points, values)

            # id and the noise densities grow exponentially with VGS below threshold, so
            # they are interpolated as logarithms, and gm as gm/ID times that id. Only
            # points at or above the second VDS point use this, because at VDS = 0 the
            # current is zero and gm is of either sign there.
            if name in LOG_VARIABLES and np.all(values[:, :, 1:, :] > 0):
                upper = values.copy()
                upper[:, :, 0, :] = upper[:, :, 1, :]
                self._interpolators[name, "log"] = Interpolator(points, np.log(upper))
            if name == "gm" and self._interpolator("id")[1] is not None:
                ratio = values / np.where(self.data["id"] > 0, self.data["id"], 1.0)
                ratio[:, :, 0, :] = ratio[:, :, 1, :]
                self._interpolators["gm", "ratio"] = Interpolator(points, ratio)
        return self._interpolators[name], self._interpolators.get((name, "log"))

    def _on_grid(self, axis, values):
        grid = self.axes[axis]
        low, high = grid[0], grid[-1]
        slack = 1e-9 * max(1.0, abs(low), abs(high))
        outside = ~((values >= low - slack) & (values <= high + slack))
        if np.any(outside):
            value = values[outside].flat[0]
            raise InputError(
                f"{self.device}: {axis} = {value:g} {AXIS_UNITS[axis]} is outside the table "
                f"({low:g} to {high:g} {AXIS_UNITS[axis]}, {self.path})")
        return np.clip(values, low, high)

    def _points(self, L, VGS, VDS, VSB):
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (L, VGS, VDS, VSB)))
        arrays = [self._on_grid(axis, values) for axis, values in zip(AXES, arrays)]
        return np.stack(arrays, axis=-1)

    def _upper(self, points):
        return points[..., 2] >= self.axes["VDS"][1]

    def _value(self, name, points):
        linear, logarithmic = self._interpolator(name)
        result = linear(points)
        upper = self._upper(points)
        if not np.any(upper):
            return result
        if logarithmic is not None:
            return np.where(upper, np.exp(logarithmic(points)), result)
        if name == "gm" and ("gm", "ratio") in self._interpolators:
            return np.where(upper, self._interpolators["gm", "ratio"](points) * self._value("id", points), result)
        return result

    def _gmid(self, points):
        self._interpolator("gm")
        current = self._value("id", points)
        with np.errstate(divide="ignore", invalid="ignore"):
            result = np.where(current > 0, self._interpolators["gm"](points) / current, np.nan)
        if ("gm", "ratio") in self._interpolators:
            result = np.where(self._upper(points), self._interpolators["gm", "ratio"](points), result)
        return result

    def look(self, name, L, VGS, VDS, VSB=0.0):
        points = self._points(L, VGS, VDS, VSB)
        if name == "gmid":
            result = self._gmid(points)
        elif name in VARIABLES:
            result = self._value(name, points)
        else:
            raise InputError(f"{self.device}: no variable {name!r} (the tables hold gmid, {', '.join(VARIABLES)})")
        return result[()] if result.ndim == 0 else result

    def vgs_at_gmid(self, gmid, L, VDS, VSB=0.0):
        gmid, L, VDS, VSB = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (gmid, L, VDS, VSB)))
        shape = gmid.shape
        gmid, L, VDS, VSB = (values.reshape(-1) for values in (gmid, L, VDS, VSB))
        bad = ~(np.isfinite(gmid) & (gmid > 0))
        if np.any(bad):
            raise InputError(f"{self.device}: gm/ID must be a positive number, found {gmid[bad][0]}")

        # gm/ID at every VGS point of the table
        grid = self.axes["VGS"]
        count = len(gmid)
        columns = self._points(L[:, None], grid[None, :], VDS[:, None], VSB[:, None])
        ratio = self._gmid(columns)
        if np.any(np.all(np.isnan(ratio), axis=1)):
            where = np.flatnonzero(np.all(np.isnan(ratio), axis=1))[0]
            raise InputError(
                f"{self.device}: gm/ID is undefined at L = {L[where]:g} um, VDS = {VDS[where]:g} V "
                "because the drain current is zero there")
        ratio = np.where(np.isnan(ratio), -np.inf, ratio)
        peak = np.argmax(ratio, axis=1)
        top = ratio[np.arange(count), peak]
        high = gmid > top
        if np.any(high):
            where = np.flatnonzero(high)[0]
            raise InputError(
                f"{self.device}: gm/ID {gmid[where]:g} is above the {top[where]:.4g} that the device "
                f"reaches at L = {L[where]:g} um, VDS = {VDS[where]:g} V, VSB = {VSB[where]:g} V")

        # first VGS point above the peak at or below the target
        index = np.arange(len(grid))[None, :]
        crossed = (index > peak[:, None]) & (ratio <= gmid[:, None])
        found = np.any(crossed, axis=1) | (gmid == top)
        if not np.all(found):
            where = np.flatnonzero(~found)[0]
            raise InputError(
                f"{self.device}: gm/ID {gmid[where]:g} needs VGS above the top of the table "
                f"({grid[-1]:g} V) at L = {L[where]:g} um, VDS = {VDS[where]:g} V, VSB = {VSB[where]:g} V")
        upper_index = np.where(gmid == top, peak, np.argmax(crossed, axis=1))
        lower = grid[np.maximum(upper_index - 1, 0)]
        upper = grid[upper_index]

        # bisection inside the bracketing cell
        for _ in range(BISECTIONS):
            middle = 0.5 * (lower + upper)
            above = self._gmid(np.stack([L, middle, VDS, VSB], axis=-1)) > gmid
            lower = np.where(above, middle, lower)
            upper = np.where(above, upper, middle)
        result = (0.5 * (lower + upper)).reshape(shape)
        return result[()] if result.ndim == 0 else result

    def at_gmid(self, name, gmid, L, VDS, VSB=0.0):
        VGS = self.vgs_at_gmid(gmid, L, VDS, VSB)
        return self.look(name, L, VGS, VDS, VSB)

