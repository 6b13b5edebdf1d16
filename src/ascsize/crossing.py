import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import InputError
from .bench import read_columns
from .spectrum import resample

TAIL_NODE = "XP"
TRANSCONDUCTOR = "MG1"
SWITCH_GATES = ("v(xdut.glp)", "v(xdut.gln)")


@dataclass(frozen=True)
class Device:
    name: str
    model: str

    @property
    def probe(self):
        # the kit's MOS subcircuits hold one PSP instance named N<model>
        return f"@n.xdut.x{self.name.lower()}.n{self.model.lower()}[ids]"


@dataclass(frozen=True)
class Side:
    transconductor: Device
    injectors: tuple

    @property
    def probes(self):
        return (self.transconductor.probe, *(device.probe for device in self.injectors), *SWITCH_GATES)


def instances(netlist, cell):
    """Name, nodes and model of every X instance in the subcircuit of cell."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"{netlist}: missing; run make netlist first")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends\b", text)
    if not body:
        raise InputError(f"{netlist}: no subcircuit {cell}")
    found = []
    for line in body.group(1).splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 3 or not words[0].upper().startswith("X"):
            continue
        found.append((words[0][1:].upper(), [node.upper() for node in words[1:-1]], words[-1]))
    return found


def tail_side(netlist, cell, extracted=False):
    """The transconductor of XP and the PMOS devices whose drain is XP."""
    if extracted:
        raise InputError(f"{cell}: the switch pair's current at the crossing is taken on schematic "
                         "netlists only, because the merged extraction renames devices")
    found = instances(netlist, cell)
    transconductor = [(name, nodes, model) for name, nodes, model in found if name == TRANSCONDUCTOR]
    if not transconductor or transconductor[0][1][0] != TAIL_NODE:
        raise InputError(f"{netlist}: {cell} has no {TRANSCONDUCTOR} with its drain at {TAIL_NODE}; "
                         "a schematic netlist of the core is needed")
    name, _, model = transconductor[0]
    pmos = [(name, nodes, model) for name, nodes, model in found if "pmos" in model.lower()]
    # dummies have every terminal on one net
    injectors = [entry for entry in pmos if len(set(entry[1])) > 1]
    at_tail = tuple(Device(name, model) for name, nodes, model in injectors if nodes[0] == TAIL_NODE)
    if injectors and not at_tail:
        raise InputError(f"{netlist}: no injector device of {cell} has its drain at {TAIL_NODE} "
                         f"(PMOS devices {', '.join(entry[0] for entry in injectors)})")
    return Side(Device(name, model), at_tail)


def whole_periods(stop, window, lo_hz):
    """Start of the last whole LO periods in the window that ends at stop, and their count."""
    periods = math.floor(window * lo_hz * (1 + 1e-9))
    if periods < 1:
        raise InputError(f"a window of {window * 1e9:.4g} ns holds less than one whole LO period")
    return stop - periods / lo_hz, periods


def crossings(time, difference):
    """Times where difference crosses zero, and whether it rises there."""
    below = difference < 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    before, after = difference[index], difference[index + 1]
    return time[index] - before * (time[index + 1] - time[index]) / (after - before), below[index]


def pair_at_crossings(time, pair, difference, stop, window, lo_hz):
    """The pair current at the rising and falling crossings and between crossings over the last
    whole LO periods in mA, and its value at each crossing."""
    time = np.asarray(time, dtype=float)
    pair = np.asarray(pair, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if not (time.shape == pair.shape == difference.shape) or time.ndim != 1:
        raise InputError("crossing: time, pair current and gate difference differ in shape")
    if not (np.all(np.isfinite(pair)) and np.all(np.isfinite(difference))):
        raise InputError("crossing: the waveforms are not all finite")
    start, periods = whole_periods(stop, window, lo_hz)
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise InputError(f"crossing: the data ({time[0]:.4g} to {time[-1]:.4g} s) do not cover "
                         f"{start:.4g} to {stop:.4g} s")
    times, rising = crossings(time, difference)

    # a crossing can fall on either edge of the window, so the last two per period before its end are used
    last = times < stop
    times, rising = times[last][-2 * periods:], rising[last][-2 * periods:]
    if len(times) < 2 * periods or times[0] < start - 0.5 / lo_hz:
        raise InputError(f"crossing: fewer than {2 * periods} crossings of the switch gates in the last "
                         f"{periods} whole LO periods")
    spacing = np.diff(times) * lo_hz
    if np.any(rising[1:] == rising[:-1]) or np.any(np.abs(spacing - 0.5) > 0.25):
        raise InputError(f"crossing: the switch gates do not cross once every half LO period in the last "
                         f"{periods} whole LO periods")

    values = np.interp(times, time, pair)
    middles = np.interp((times[:-1] + times[1:]) / 2, time, pair)
    result = {
        "rising_ma": float(np.mean(values[rising])) * 1e3,
        "falling_ma": float(np.mean(values[~rising])) * 1e3,
        "between_ma": float(np.mean(middles)) * 1e3,
        "periods": periods,
        "times": times,
        "rising": rising,
        "values_ma": values * 1e3,
    }
    result["mean_ma"] = (result["rising_ma"] + result["falling_ma"]) / 2
    return result


def figures(path, side, lo_ghz, window_ns=10.0, stop_ns=40.0):
    """The switch pair's current at the crossing and the injector's current into XP, from a conv run."""
    data = read_columns(path, side.probes)
    time = data["time"]
    stop = stop_ns * 1e-9
    # PSP gives a PMOS's ids as the current out of its drain, an NMOS's as the current into it
    # (at tt the window means give I(MG1) = I(MS1) + I(MS2) + I(MP1) within 0.01 %)
    injected = sum((data[device.probe] for device in side.injectors), np.zeros_like(time))
    pair = data[side.transconductor.probe] - injected
    difference = data[SWITCH_GATES[0]] - data[SWITCH_GATES[1]]
    try:
        result = pair_at_crossings(time, pair, difference, stop, window_ns * 1e-9, lo_ghz * 1e9)
    except InputError as err:
        raise InputError(f"{path}: {err}") from err
    result["injectors"] = [device.name for device in side.injectors]
    if side.injectors:
        start = stop - window_ns * 1e-9
        window = (time >= start) & (time <= stop)
        _, samples = resample(time, injected, start, stop)
        result["injector_mean_ma"] = float(np.mean(samples)) * 1e3
        result["injector_peak_ma"] = float(injected[window].max()) * 1e3
    return result
