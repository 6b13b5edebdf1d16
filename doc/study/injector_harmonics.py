#!/usr/bin/env python3
"""The injector check of both arrangements at five corners and 1.2 V, and the lv PMOS fT at the
bias that the both-orders devices see at the LO crossings; run after make size:
    python3 doc/study/injector_harmonics.py
"""
import json
import math
import sys
from pathlib import Path

import numpy as np

from ascsize.bench import read_columns
from ascsize.design import Design
from ascsize.injector import (BETWEEN_SPAN, Drive, Stack, half_width, judge, node_capacitances,
                              simulate_all)
from ascsize.lookup import load_table
from ascsize.sizes import read_sizes
from ascsize.spec import read_spec

RUNS = Path("build/study/injector_harmonics")
JOBS = 2
SUPPLY = 1.2
# the limit device of both_orders at VB 0.65 V at tt, then either at the same source-gate voltage
# at every corner or at VB following VCMINJ, as a replica of its own would
LIMIT_VB_TT = 0.65

spec = read_spec("signoff/rxmix.limits.toml")
sizes = read_sizes("design/sizes/rxmix.toml")
design = Design("design/rxmix.toml")
wiring = design.field("wiring.injector_node_ff") * 1e-3
lo_ghz = design.field("signals.lo_ghz")
predictions = json.load(open("build/sizes/rxmix_predictions.json"))

series = Stack(top_w=sizes["MP3"]["w"], bottom_w=sizes["MP4"]["w"], limit_w=sizes["MP1"]["w"],
               finger_w=sizes["MP1"]["wf"], l=sizes["MP1"]["l"], internal_pf=wiring)
position = sizes["MPL1"]["w"]
both = Stack(top_w=position, bottom_w=position, limit_w=position, finger_w=sizes["MPL1"]["wf"],
             l=sizes["MPL1"]["l"], internal_pf=wiring, arrangement="both_orders")
if half_width(position, both.finger_w) != sizes["MPA1"]["w"]:
    sys.exit(f"design/sizes/rxmix.toml: MPA1 is not half of MPL1's {position:g} um in even fingers")


def drive(corner, vb=None):
    row = next((row for row in predictions if row["cell"] == "rxmix_core" and row["corner"] == corner.name
                and row["supply"] == SUPPLY), None)
    if row is None:
        sys.exit(f"build/sizes/rxmix_predictions.json: no rxmix_core row at {corner.name}, {SUPPLY:g} V")
    return Drive(SUPPLY, row["switch_level"], row["vcminj"], row["vb"] if vb is None else vb,
                 row["lo_injector_v"] / 2, lo_ghz)


step = LIMIT_VB_TT - drive(spec.corner("tt")).vcminj
cases = []
for corner in spec.corners:
    cases.append(("series", corner, series, drive(corner)))
    cases.append(("both_orders, fixed VB", corner, both, drive(corner, LIMIT_VB_TT)))
    cases.append(("both_orders, VB following VCMINJ", corner, both, drive(corner, drive(corner).vcminj + step)))
tasks = [(stack, lo, corner, RUNS / f"case_{index}") for index, (_, corner, stack, lo) in enumerate(cases)]
results = simulate_all(tasks, JOBS)

# check figures
print("| Arrangement | Corner | VCMINJ (V) | VB (V) | Tail (V) | LO (V pk per side) | Average (mA) | "
      "Charge per crossing, phase 0 / 0.5 (fC) | Current at crossing, phase 0 / 0.5 (mA) | Trough / peak | "
      "Between / peak | Lag, phase 0 / 0.5 (ps) | Inner nodes with wiring (pF) | Verdict |")
print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
for (label, corner, stack, lo), result in zip(cases, results):
    table = load_table("sg13_lv_pmos", corner.process, corner.temp, "build/lut")
    nodes = node_capacitances(table, stack, lo, result)
    limited = max(nodes[node] for node in stack.limited_nodes) * 1e12 + wiring
    verdict = "accepted" if judge(result["peak"], result["between"]) else "refused"
    print(f"| {label} | {corner.name} | {lo.vcminj:.3f} | {lo.vb:.3f} | {lo.tail:.3f} | "
          f"{lo.amplitude:.3f} | {result['average'] * 1e3:.3f} | "
          f"{' / '.join(f'{value * 1e15:.1f}' for value in result['charges'])} | "
          f"{' / '.join(f'{value * 1e3:.3f}' for value in result['crossings'])} | "
          f"{result['trough'] / result['peak']:.2f} | {result['between'] / result['peak']:.2f} | "
          f"{' / '.join(f'{value:.1f}' for value in result['lags_ps'])} | "
          f"{', '.join(f'{node} {value * 1e12 + wiring:.3f}' for node, value in nodes.items())} | "
          f"{verdict}{'' if limited <= 0.3 else ', node over 0.3 pF'} |")

# a raised cosine at twice the LO frequency, peaking at the crossings
edge = 0.25 - BETWEEN_SPAN
print()
print(f"raised cosine at the edge of the middle quarter: (1 + cos(4 pi x {edge:g})) / 2 = "
      f"{(1 + math.cos(4 * math.pi * edge)) / 2:.3f} of its peak")
print(f"four times the LO frequency: {4 * lo_ghz:.1f} GHz")

# fT of every LO device of both_orders at the crossings, from the mean node voltages there
print()
print("| Corner | Crossing (phase) | Device | VSG (V) | VDS (V) | VSB (V) | fT = gm / (2 pi cgg) (GHz) |")
print("|---|---|---|---|---|---|---|")
for index, ((label, corner, stack, lo), result) in enumerate(zip(cases, results)):
    if label != "both_orders, fixed VB" or corner.name not in ("tt", "ss_hot"):
        continue
    table = load_table("sg13_lv_pmos", corner.process, corner.temp, "build/lut")
    data = read_columns(RUNS / f"case_{index}" / "injector.txt", [f"v({node})" for node in stack.nodes])
    period = 1 / (lo.lo_ghz * 1e9)
    late = data["time"] >= data["time"][-1] - 2 * period
    phase = np.mod(data["time"] / period, 1.0)
    for centre in (0.0, 0.5):
        near = late & (np.abs(np.mod(phase - centre + 0.5, 1.0) - 0.5) < 1 / 200)
        level = {"vddm": SUPPLY, "tail": lo.tail, "gp": lo.vcminj, "gn": lo.vcminj, "vb": lo.vb}
        level.update({node: float(np.mean(data[f"v({node})"][near])) for node in stack.nodes})
        for name, drain, gate, source, _ in stack.devices():
            point = dict(L=stack.l, VGS=level[source] - level[gate], VDS=level[source] - level[drain],
                         VSB=SUPPLY - level[source])
            ft = table.look("gm", **point) / (2 * math.pi * table.look("cgg", **point))
            print(f"| {corner.name} | {centre:g} | {name} | {point['VGS']:.3f} | {point['VDS']:.3f} | "
                  f"{point['VSB']:.3f} | {float(ft) / 1e9:.1f} |")

# where the tables reach four times the LO frequency
print()
for corner in spec.corners:
    if corner.name not in ("tt", "ss_hot"):
        continue
    table = load_table("sg13_lv_pmos", corner.process, corner.temp, "build/lut")
    gates, drains = table.axes["VGS"], table.axes["VDS"]
    vgs, vds = np.meshgrid(gates[(gates > 0.2) & (gates <= SUPPLY)], drains[drains <= SUPPLY], indexing="ij")
    ft = table.look("gm", L=both.l, VGS=vgs, VDS=vds) / (2 * math.pi * table.look("cgg", L=both.l, VGS=vgs, VDS=vds))
    fast = ft >= 4 * lo_ghz * 1e9
    top = np.unravel_index(np.argmax(ft), ft.shape)
    print(f"{corner.name}: fT at L = {both.l:g} um and VSB = 0 reaches {4 * lo_ghz:.1f} GHz only with VSG of at least "
          f"{vgs[fast].min():.2f} V and VDS of at least {vds[fast].min():.2f} V; largest {ft[top] / 1e9:.1f} GHz "
          f"at VSG {vgs[top]:.2f} V and VDS {vds[top]:.2f} V")
