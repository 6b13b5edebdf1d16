import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import InputError
from .bench import corner_libraries, read_columns, run_deck

BETWEEN_LIMIT = 0.10
INTERNAL_LIMIT_PF = 0.3
STOP_NS = 2.0
STEPS_PER_PERIOD = 400
# the middle quarter of each interval between crossings
BETWEEN_SPAN = 1 / 16
SEED = 1


@dataclass(frozen=True)
class Stack:
    """One injector: LO device at VDDM, LO device below it, limit device into the tail node."""

    top_w: float
    bottom_w: float
    limit_w: float
    finger_w: float
    l: float
    internal_pf: float = 0.0


@dataclass(frozen=True)
class Drive:
    supply: float
    tail: float
    vcminj: float
    vb: float
    amplitude: float
    lo_ghz: float
    stop_ns: float = STOP_NS


def fingers(width, finger):
    return max(1, round(width / finger))


def deck(stack, drive, corner):
    period = 1 / (drive.lo_ghz * 1e9)
    step = period / STEPS_PER_PERIOD
    lines = [
        f"injector check {corner.name}",
        corner_libraries(corner),
        f"vdd vddm 0 {drive.supply:g}",
        f"vtail tail 0 {drive.tail:.6f}",
        f"vb vb 0 {drive.vb:.6f}",
        f"vgp gp 0 sin({drive.vcminj:.6f} {drive.amplitude:.6f} {drive.lo_ghz:g}g)",
        f"vgn gn 0 sin({drive.vcminj:.6f} {-drive.amplitude:.6f} {drive.lo_ghz:g}g)",
    ]
    for name, drain, gate, source, width in (("xtop", "n1", "gp", "vddm", stack.top_w),
                                              ("xbottom", "n2", "gn", "n1", stack.bottom_w),
                                              ("xlimit", "tail", "vb", "n2", stack.limit_w)):
        lines.append(f"{name} {drain} {gate} {source} vddm sg13_lv_pmos w={width:g}u l={stack.l:g}u "
                     f"ng={fingers(width, stack.finger_w)}")
    if stack.internal_pf > 0:
        lines += [f"cn1 n1 0 {stack.internal_pf:g}p", f"cn2 n2 0 {stack.internal_pf:g}p"]
    lines += [
        f".tran {step:.4g} {drive.stop_ns:g}n 0 {step:.4g}",
        ".control",
        "set num_threads=1",
        f"set rndseed={SEED}",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "linearize",
        "wrdata injector.txt i(vtail) v(n1) v(n2)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def judge(peak, between):
    """True when the current between crossings is within the limit's share of the peak."""
    if not peak > 0:
        raise InputError(f"injector peak current {peak:g} A is not positive")
    return between <= BETWEEN_LIMIT * peak


def figures(path, lo_ghz, periods=2):
    """Average, peak, at-crossing and between-crossing current over the last whole LO periods.

    The current between crossings is the largest current in the middle quarter of each
    interval between LO crossings, where the LO at the gates is near its peak. A pulse that
    lags its crossing by a quarter period lands there, so lag cannot pass for a clean pulse.
    """
    data = read_columns(path, ["i(vtail)", "v(n1)", "v(n2)"])
    time = data["time"]
    period = 1 / (lo_ghz * 1e9)
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] + period:
        raise InputError(f"{path}: the run holds fewer than {periods + 1} LO periods")
    window = time >= start - 1e-18
    time = time[window]
    current = data["i(vtail)"][window]
    if not np.all(np.isfinite(current)):
        raise InputError(f"{path}: current is not finite")
    phase = np.mod(time / period, 1.0)
    between = []
    for centre in (0.25, 0.75):
        near = np.abs(phase - centre) < BETWEEN_SPAN
        if not np.any(near):
            raise InputError(f"{path}: no samples between crossings")
        between.append(float(current[near].max()))
    crossing = np.minimum(np.abs(phase - 0.5), np.minimum(phase, 1 - phase)) < 1 / 200
    if not np.any(crossing):
        raise InputError(f"{path}: no samples at the crossings")
    grid = np.linspace(start, stop, periods * STEPS_PER_PERIOD, endpoint=False)
    average = float(np.mean(np.interp(grid, time, current)))
    peak = float(current.max())
    return {
        "average": average,
        "peak": peak,
        "crossing": float(np.mean(current[crossing])),
        "between": max(between),
        "charge": average * period / 2,
        "n1": float(np.mean(data["v(n1)"][window])),
        "n2": float(np.mean(data["v(n2)"][window])),
    }


def simulate(stack, drive, corner, folder):
    run = run_deck(deck(stack, drive, corner), folder, "injector.sp")
    result = figures(run / "injector.txt", drive.lo_ghz)
    result["accepted"] = judge(result["peak"], result["between"])
    return result


def _task(args):
    stack, drive, corner, folder = args
    return simulate(stack, drive, corner, folder)


def simulate_all(tasks, jobs):
    """Runs each (stack, drive, corner, folder) in its own process, one ngspice thread each."""
    if jobs <= 1 or len(tasks) == 1:
        return [_task(task) for task in tasks]
    with ProcessPoolExecutor(min(jobs, len(tasks))) as pool:
        return list(pool.map(_task, tasks))


def internal_nodes(table, stack, drive, result):
    """Capacitance (F) of the node under the top device and of the node above the limit device."""
    def caps(width, vgs, vds, vsb, side):
        point = dict(L=stack.l, VGS=min(max(vgs, 0.0), 1.5), VDS=min(max(vds, 0.0), 1.5),
                     VSB=min(max(vsb, 0.0), 0.8))
        if side == "drain":
            return width * (table.look("cdd", **point) + table.look("cjd", **point))
        return width * (table.look("cgs", **point) + table.look("cjs", **point))

    supply = drive.supply
    n1, n2 = result["n1"], result["n2"]
    upper = (caps(stack.top_w, supply - drive.vcminj, supply - n1, 0.0, "drain")
             + caps(stack.bottom_w, n1 - drive.vcminj, n1 - n2, supply - n1, "source"))
    lower = (caps(stack.bottom_w, n1 - drive.vcminj, n1 - n2, supply - n1, "drain")
             + caps(stack.limit_w, n2 - drive.vb, n2 - drive.tail, supply - n2, "source"))
    return float(upper), float(lower)


def diode_vsg(table, density, l, supply):
    """Source-gate voltage of a diode-connected device carrying density (A/um)."""
    axis = table.axes["VGS"]
    axis = axis[(axis > 0) & (axis <= supply)]
    current = np.array([float(table.look("id", L=l, VGS=v, VDS=v)) for v in axis])
    if not current[0] < density < current[-1]:
        raise InputError(f"{table.device}: {density * 1e6:.3g} uA/um is outside a diode at L = {l} um "
                         f"below {supply:g} V ({table.process}, {table.temp} C)")
    return float(np.interp(math.log(density), np.log(np.maximum(current, 1e-30)), axis))


def lo_amplitudes(source_ohm, open_circuit, lo_ghz, branches):
    """Peak LO amplitude on each side at the gates of each branch.

    branches maps a name to (coupling capacitance, gate capacitance) per side. Each side of the
    source drives every branch of that side through its half of the source resistance.
    """
    omega = 2 * math.pi * lo_ghz * 1e9
    impedances = {name: 1 / (1j * omega * coupling) + 1 / (1j * omega * gate)
                  for name, (coupling, gate) in branches.items()}
    load = 1 / sum(1 / z for z in impedances.values())
    pin = open_circuit / 2 * load / (load + source_ohm / 2)
    return {name: abs(pin * (1 / (1j * omega * branches[name][1])) / impedances[name])
            for name in branches}


def size_stack(make_stack, make_drive, corner, folder, charge, attempts=6):
    """Scales the stack's widths to the target charge per crossing, at most attempts runs.

    The charge grows close to linearly with the width at a fixed bias, so each step scales the
    top width by the ratio of target to result and rounds it to whole fingers.
    """
    stack = make_stack(None)
    tried = {}
    for attempt in range(attempts):
        key = stack.top_w
        if key in tried:
            break
        result = simulate(stack, make_drive(stack), corner, Path(folder) / f"size_{attempt}")
        tried[key] = (stack, result)
        if result["charge"] <= 0:
            raise InputError(f"injector at {corner.name}: no charge per crossing at {stack.top_w:g} um")
        width = stack.top_w * charge / result["charge"]
        stack = make_stack(width)
    best = min(tried.values(), key=lambda item: (abs(item[1]["charge"] - charge), item[0].top_w))
    return best
