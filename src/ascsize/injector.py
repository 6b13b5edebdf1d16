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
ARRANGEMENTS = ("series", "both_orders")


@dataclass(frozen=True)
class Stack:
    """One injector in one of two arrangements.

    series: LO device at VDDM, LO device below it, limit device into the tail node.
    both_orders: limit device at VDDM onto a shared node, then two stacks into the tail node, one
    with its upper LO device on LO+ and one with it on LO-, each LO device half its position's width.
    """

    top_w: float
    bottom_w: float
    limit_w: float
    finger_w: float
    l: float
    internal_pf: float = 0.0
    shared_pf: float = None
    arrangement: str = "series"

    def __post_init__(self):
        if self.arrangement not in ARRANGEMENTS:
            raise InputError(f"injector arrangement {self.arrangement!r} is not one of {', '.join(ARRANGEMENTS)}")

    def devices(self):
        """(name, drain, gate, source, width) of every device."""
        if self.arrangement == "series":
            return [("xtop", "n1", "gp", "vddm", self.top_w),
                    ("xbottom", "n2", "gn", "n1", self.bottom_w),
                    ("xlimit", "tail", "vb", "n2", self.limit_w)]
        upper = half_width(self.top_w, self.finger_w)
        lower = half_width(self.bottom_w, self.finger_w)
        return [("xlimit", "ns", "vb", "vddm", self.limit_w),
                ("xupper_a", "na", "gp", "ns", upper),
                ("xlower_a", "tail", "gn", "na", lower),
                ("xupper_b", "nb", "gn", "ns", upper),
                ("xlower_b", "tail", "gp", "nb", lower)]

    @property
    def nodes(self):
        return ("n1", "n2") if self.arrangement == "series" else ("na", "nb", "ns")

    @property
    def limited_nodes(self):
        """Nodes held to INTERNAL_LIMIT_PF; the shared node of both_orders is judged by the waveform."""
        return ("n1", "n2") if self.arrangement == "series" else ("na", "nb")

    def wiring(self, node):
        """Wiring capacitance (pF) on an inner node; the shared node may carry its own."""
        if node == "ns" and self.shared_pf is not None:
            return self.shared_pf
        return self.internal_pf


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


def half_width(width, finger):
    """Half of a position's width in an even number of fingers."""
    return round(max(2, 2 * round(width / (4 * finger))) * finger, 2)


def deck(stack, drive, corner):
    period = 1 / (drive.lo_ghz * 1e9)
    step = period / STEPS_PER_PERIOD
    lines = [
        f"injector check {stack.arrangement} {corner.name}",
        corner_libraries(corner),
        f"vdd vddm 0 {drive.supply:g}",
        f"vtail tail 0 {drive.tail:.6f}",
        f"vb vb 0 {drive.vb:.6f}",
        # both gates cross VCMINJ at phase 0 and 0.5 of the LO period, and the switch gates are
        # taken to cross at the same instants, so lag is measured from those phases
        f"vgp gp 0 sin({drive.vcminj:.6f} {drive.amplitude:.6f} {drive.lo_ghz:g}g)",
        f"vgn gn 0 sin({drive.vcminj:.6f} {-drive.amplitude:.6f} {drive.lo_ghz:g}g)",
    ]
    for name, drain, gate, source, width in stack.devices():
        lines.append(f"{name} {drain} {gate} {source} vddm sg13_lv_pmos w={width:g}u l={stack.l:g}u "
                     f"ng={fingers(width, stack.finger_w)}")
    if stack.internal_pf > 0 or stack.shared_pf:
        lines += [f"c{node} {node} 0 {stack.wiring(node):g}p" for node in stack.nodes if stack.wiring(node) > 0]
    lines += [
        f".tran {step:.4g} {drive.stop_ns:g}n 0 {step:.4g}",
        ".control",
        "set num_threads=1",
        f"set rndseed={SEED}",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "linearize",
        f"wrdata injector.txt i(vtail) {' '.join(f'v({node})' for node in stack.nodes)}",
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


def figures(path, lo_ghz, periods=2, nodes=("n1", "n2")):
    """Current figures over the last whole LO periods, and the mean voltage of each inner node.

    The current between crossings is the largest current in the middle quarter of each
    interval between LO crossings, where the LO at the gates is near its peak. A pulse that
    lags its crossing by a quarter period lands there, so lag cannot pass for a clean pulse.
    The crossings sit at phase 0 and 0.5 of the LO period. Peak, lag and charge are also given
    for each of the two, over the half period centred on it: lag is the time of the largest
    current less the crossing, negative for a peak ahead of it.
    """
    data = read_columns(path, ["i(vtail)"] + [f"v({node})" for node in nodes])
    time = data["time"]
    period = 1 / (lo_ghz * 1e9)
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] + period:
        raise InputError(f"{path}: the run holds fewer than {periods + 1} LO periods")
    current = data["i(vtail)"]
    if not np.all(np.isfinite(current)):
        raise InputError(f"{path}: current is not finite")
    window = time >= start - 1e-18
    phase = np.mod(time[window] / period, 1.0)
    inside = current[window]

    between = []
    for centre in (0.25, 0.75):
        near = np.abs(phase - centre) < BETWEEN_SPAN
        if not np.any(near):
            raise InputError(f"{path}: no samples between crossings")
        between.append(float(inside[near].max()))
    crossing = np.minimum(np.abs(phase - 0.5), np.minimum(phase, 1 - phase)) < 1 / 200
    if not np.any(crossing):
        raise InputError(f"{path}: no samples at the crossings")
    at_crossings = []
    for centre in (0.0, 0.5):
        near = np.abs(np.mod(phase - centre + 0.5, 1.0) - 0.5) < 1 / 200
        if not np.any(near):
            raise InputError(f"{path}: no samples at the crossing at phase {centre:g}")
        at_crossings.append(float(np.mean(inside[near])))

    grid = np.linspace(start, stop, periods * STEPS_PER_PERIOD, endpoint=False)
    average = float(np.mean(np.interp(grid, time[window], inside)))
    halves = half_periods(time, current, period, start, stop, path)
    result = {
        "average": average,
        "peak": float(inside.max()),
        "trough": float(inside.min()),
        "crossing": float(np.mean(inside[crossing])),
        "between": max(between),
        "charge": average * period / 2,
        "lag_ps": float(np.mean(halves["lag"])) * 1e12,
        "crossings": tuple(at_crossings),
        "peaks": tuple(float(value) for value in halves["peak"]),
        "lags_ps": tuple(float(value) * 1e12 for value in halves["lag"]),
        "charges": tuple(float(value) for value in halves["charge"]),
    }
    for node in nodes:
        result[node] = float(np.mean(data[f"v({node})"][window]))
    return result


def half_periods(time, current, period, start, stop, path):
    """Peak, lag and charge of the half period around each crossing from start on, averaged
    separately over the crossings at phase 0 and at phase 0.5."""
    half = period / 2
    slack = period * 1e-4
    found = {0: [], 1: []}
    for index in range(math.ceil((start - slack) / half), math.floor((stop - half / 2 + slack) / half) + 1):
        centre = index * half
        near = (time >= centre - half / 2 - slack) & (time < centre + half / 2 - slack)
        times, values = time[near], current[near]
        if values.size < 5:
            raise InputError(f"{path}: too few samples around the crossing at {centre * 1e12:.1f} ps")
        top = int(np.argmax(values))
        moment = times[top]
        if 0 < top < values.size - 1:
            moment = vertex(times[top - 1:top + 2], values[top - 1:top + 2])
        grid = np.linspace(centre - half / 2, centre + half / 2, STEPS_PER_PERIOD // 2 + 1)
        charge = np.trapezoid(np.interp(grid, time, current), grid)
        found[index % 2].append((float(values.max()), moment - centre, float(charge)))
    if not found[0] or not found[1]:
        raise InputError(f"{path}: the last LO periods hold no half period around one of the crossings")
    means = [np.mean(np.array(found[kind]), axis=0) for kind in (0, 1)]
    return {"peak": [mean[0] for mean in means], "lag": [mean[1] for mean in means],
            "charge": [mean[2] for mean in means]}


def vertex(times, values):
    """Time of the top of the parabola through three samples."""
    scale = times[2] - times[1]
    offsets = (times - times[1]) / scale
    curve, slope, _ = np.linalg.solve(np.vander(offsets, 3), values)
    if curve >= 0:
        return float(times[1])
    return float(times[1] - slope / (2 * curve) * scale)


def simulate(stack, drive, corner, folder):
    run = run_deck(deck(stack, drive, corner), folder, "injector.sp")
    result = figures(run / "injector.txt", drive.lo_ghz, nodes=stack.nodes)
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


def node_capacitances(table, stack, drive, result):
    """Capacitance (F) of every inner node from the tables at the run's mean node voltages, by node
    name, without the wiring. The LO gates are taken at VCMINJ."""
    def caps(width, gate, drain, source, side):
        point = dict(L=stack.l, VGS=min(max(source - gate, 0.0), 1.5),
                     VDS=min(max(source - drain, 0.0), 1.5), VSB=min(max(drive.supply - source, 0.0), 0.8))
        if side == "drain":
            return width * (table.look("cdd", **point) + table.look("cjd", **point))
        return width * (table.look("cgs", **point) + table.look("cjs", **point))

    level = {"vddm": drive.supply, "tail": drive.tail, "vb": drive.vb, "gp": drive.vcminj, "gn": drive.vcminj}
    level.update({node: result[node] for node in stack.nodes})
    total = {node: 0.0 for node in stack.nodes}
    for _, drain, gate, source, width in stack.devices():
        for node, side in ((drain, "drain"), (source, "source")):
            if node in total:
                total[node] += float(caps(width, level[gate], level[drain], level[source], side))
    return total


def internal_nodes(table, stack, drive, result):
    """Inner node capacitances (F) without the wiring: for series the node under the top device and
    the node above the limit device as a pair, for both_orders a dict by node name."""
    total = node_capacitances(table, stack, drive, result)
    if stack.arrangement == "series":
        return total["n1"], total["n2"]
    return total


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
