import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import InputError
from .bias import PMOS, density_at
from .core import CORE
from .operating import switch_quad
from .passives import resistance
from .report import judge, limit_text, read_sizing
from .spec import SUPPLY_ROW as ROW, row_supplies

SECTION = "## Tail current against the supply"
DATA = "rxmix_supply.json"
# I0 is searched within this factor of the bias cell model's value
SPAN = 1.3


def bench_supplies(spec):
    """The supplies at which the specification's row judges the tail current."""
    return row_supplies(spec, ROW)


def injector_share(model, corner, supply):
    """Average injector share of the pair current, between the supplies that the injector check ran at."""
    runs = sorted((level, model.injector_runs[corner.name, level]["average"] / (model.tail_current(corner, level) / 2))
                  for level in model.supplies(corner))
    levels, shares = zip(*runs)
    return float(np.interp(supply, levels, shares))


def gate_voltage(table, device, current, vds=None, vsb=0.0):
    """VGS at which device carries current, from one sweep over the table's VGS points (vds None for a diode)."""
    axis = table.axes["VGS"]
    drain = axis if vds is None else min(max(vds, 0.0), 1.5)
    density = table.look("id", L=device.l, VGS=axis, VDS=drain, VSB=min(max(vsb, 0.0), 0.8))
    logs = np.log(np.maximum(density, 1e-30))
    target = math.log(current / device.w)
    if not logs[0] < target < logs[-1]:
        raise InputError(f"{device.name}: {current * 1e6:.3g} uA is outside the {table.device} table at "
                         f"L = {device.l} um ({table.process}, {table.temp} C)")
    return float(np.interp(target, logs, axis))


def reference_current(bias, corner, supply, guess):
    """I0 of the beta multiplier with MRP2 at its own drain voltage.

    The bias cell's model holds MRP1 and MRP2 at 1:1. MRP1 is a diode, while MRP2 feeds MRN1
    with the whole supply less VGS of MRN1 across it, so its output conductance carries the
    supply into the loop, and every current of the cell is a mirror of PB.
    """
    table = bias.table(corner)
    ptable = bias.table(corner, PMOS)
    ohm = bias.reference_ohm(corner)
    diode, mirror = bias.mirror["MRP1"], bias.mirror["MRP2"]

    def excess(log_current):
        current = math.exp(log_current)
        vsg = gate_voltage(ptable, diode, current)
        # MRN1's VGS hardly moves with MRP2's share, so one correction settles it
        vgs1 = gate_voltage(table, bias.mrn1, current)
        fed = mirror.w * density_at(ptable, mirror.l, vsg, supply - vgs1)
        vgs1 = gate_voltage(table, bias.mrn1, fed)
        drop = current * ohm
        vgs2 = gate_voltage(table, bias.mrn2, current, supply - vsg - drop, drop)
        return vgs1 - vgs2 - drop

    start = math.log(guess)
    try:
        return math.exp(brentq(excess, start - math.log(SPAN), start + math.log(SPAN), xtol=1e-7))
    except ValueError as err:
        raise InputError(f"rxmix_bias: the reference has no operating point with MRP2 at its own drain "
                         f"voltage ({corner.name}, {supply:g} V)") from err


def tail_with_lo(model, corner, supply):
    """The core's tail current and the mean switch-source level with the LO running and no RF.

    The bias cell's prediction sets VTAIL and VCMRF. The switch-source node then sits at the
    mean, over an LO period, of the level at which the quad carries the pair current, and MG
    takes its VDS from that level rather than from the replica's, which has no LO. The quad is
    solved once, at the current of the operating point, which the LO moves by about 1 %.
    """
    table = model.table(corner)
    bias = model.bias_point(corner, supply)
    static = bias["core_tail_ma"] * 1e-3
    share = injector_share(model, corner, supply)
    amplitude = model.lo_levels(corner, supply, CORE, model.switch_gates(corner, supply))["switch"]
    rl = resistance("rppd", model.rl_core.w, model.rl_core.l, corner.res, corner.temp) / model.load_parts
    switched = static / 2 * (1 - share)
    level = supply - rl * switched
    quad = switch_quad(table, model.ms, switched, bias["vcmlo"], amplitude, level, 0.0)
    running = dict(bias, switch_level=quad["source_mean"])
    current, node = model.bias.core_tail(corner, supply, running, model.mt, model.mg)

    # every current of the bias cell follows I0
    unit = reference_current(model.bias, corner, supply, bias["unit_ua"] * 1e-6)
    scale = unit / (bias["unit_ua"] * 1e-6)
    return {"corner": corner.name, "supply": supply, "tail_ma": current * scale * 1e3,
            "static_tail_ma": static * scale * 1e3, "unit_ua": unit * 1e6,
            "switch_source_v": quad["source_mean"], "replica_switch_v": bias["switch_level"],
            "tail_node_v": node, "if_level_v": level, "injector_share": share}


def predict(model):
    """tail_dev_pct at each of the row's supplies against the corner's own supply, at every corner."""
    rows = []
    for corner in model.spec.corners:
        nominal = tail_with_lo(model, corner, corner.vdd)
        for supply in bench_supplies(model.spec):
            point = tail_with_lo(model, corner, supply)
            point["nominal_tail_ma"] = nominal["tail_ma"]
            point["tail_dev_pct"] = 100 * (point["tail_ma"] / nominal["tail_ma"] - 1)
            point["static_dev_pct"] = 100 * (point["static_tail_ma"] / nominal["static_tail_ma"] - 1)
            point["unit_dev_pct"] = 100 * (point["unit_ua"] / nominal["unit_ua"] - 1)
            rows.append(point)
    return rows


def section(model, rows):
    row = model.spec.rows[ROW]
    lines = ["", SECTION, "",
             f"tail_dev_pct is the core's tail current, which is the VDDM current, at each supply of the "
             f"specification's {ROW} row against the same corner at its own supply, both with the LO running and "
             "no RF. The supply reaches "
             "the tail through the reference current I0. MRP2 feeds MRN1 with the supply less VGS of MRN1 across "
             "it while MRP1 is a diode, MRN2 has the supply on its drain, and every current of the bias cell is a "
             "mirror of PB. I0 is therefore solved with MRP2 at its own drain voltage, and the tail that the bias "
             "cell's model gives is scaled by it. With the LO running, the switch-source node sits at the mean "
             "over an LO period of the level at which the quad carries the pair current less the injector's "
             "average share (interpolated between the supplies of the injector check), and MG takes its VDS "
             "from that level. The column LO off keeps the replica's switch-source level, as an operating point "
             "would.", "",
             "| Corner | Supply (V) | I0 (%) | Switch source, LO running (V) | Replica switch level (V) | "
             "Tail, nominal supply (mA) | Tail (mA) | LO off (%) | tail_dev_pct (%) | Limit | Margin |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for point in rows:
        margin = judge(row, point["tail_dev_pct"])
        mark = ""
        if margin < 0:
            mark = " MISS"
            misses.append(f"rxmix: {ROW} at {point['corner']}, {point['supply']:g} V: "
                          f"{point['tail_dev_pct']:+.2f} %")
        lines.append(f"| {point['corner']} | {point['supply']:g} | {point['unit_dev_pct']:+.2f} | "
                     f"{point['switch_source_v']:.3f} | {point['replica_switch_v']:.3f} | "
                     f"{point['nominal_tail_ma']:.3f} | {point['tail_ma']:.3f} | {point['static_dev_pct']:+.2f} | "
                     f"{point['tail_dev_pct']:+.2f} | {limit_text(row)} | {margin:.2f}{mark} |")
    return lines, misses


def write(rows, folder):
    Path(folder, DATA).write_text(json.dumps(rows, indent=1))


def read(folder):
    path = Path(folder) / DATA
    rows = read_sizing(path)
    if not isinstance(rows, list) or not rows:
        raise InputError(f"{path}: holds no predictions")
    found = {}
    for point in rows:
        try:
            value = float(point["tail_dev_pct"])
            key = (point["corner"], float(point["supply"]))
        except (KeyError, TypeError, ValueError) as err:
            raise InputError(f"{path}: entry without corner, supply or tail_dev_pct: {point!r}") from err
        if not math.isfinite(value):
            raise InputError(f"{path}: tail_dev_pct at {key[0]}, {key[1]:g} V is {value}")
        found[key] = value
    return found
