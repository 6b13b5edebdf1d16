#!/usr/bin/env python3
"""Between-crossing current of one injector over its bias, its LO swing, its size and the LO
frequency, at tt and 1.2 V with the tail node at 0.40 V and the design's wiring on the inner
nodes; run after make size:
    python3 doc/study/injector_reach.py
"""
import itertools
import json
import sys
from pathlib import Path

from ascsize.design import Design
from ascsize.injector import Drive, Stack, simulate_all
from ascsize.sizes import read_sizes
from ascsize.spec import read_spec

RUNS = Path("build/study/injector_reach")
JOBS = 6

corner = read_spec("signoff/rxmix.limits.toml").corner("tt")
sizes = read_sizes("design/sizes/rxmix.toml")
wiring = Design("design/rxmix.toml").field("wiring.injector_node_ff") * 1e-3
design = Stack(top_w=sizes["MP3"]["w"], bottom_w=sizes["MP4"]["w"], limit_w=sizes["MP1"]["w"],
               finger_w=sizes["MP1"]["wf"], l=sizes["MP1"]["l"], internal_pf=wiring)
prediction = next(row for row in json.load(open("build/sizes/rxmix_predictions.json"))
                  if row["cell"] == "rxmix_core" and row["corner"] == "tt" and row["supply"] == 1.2)
swing = prediction["lo_injector_v"] / 2


def scaled(stack, factor):
    def width(value):
        return max(2, 2 * round(value * factor / (2 * stack.finger_w))) * stack.finger_w
    return Stack(width(stack.top_w), width(stack.bottom_w), width(stack.limit_w), stack.finger_w, stack.l,
                 stack.internal_pf)


cases = []
# 1: bias of the LO devices and of the limit device, the design's stack and LO
for vcminj, vb in itertools.product((0.40, 0.46, 0.50, 0.55, 0.60, 0.65), (0.30, 0.40, 0.50, 0.60)):
    cases.append(("bias", design, Drive(1.2, 0.40, vcminj, vb, swing, 5.1)))
# 2: LO swing at the injector gates, up to twice what the 0 dBm port gives unloaded
for amplitude, vcminj in itertools.product((0.30, 0.45, 0.60), (0.46, 0.60, 0.75)):
    cases.append(("swing", design, Drive(1.2, 0.40, vcminj, 0.50, amplitude, 5.1)))
# 3: smaller stacks, which shrink the internal nodes, and a slower LO
for factor in (0.25, 0.5, 1.0):
    cases.append(("size", scaled(design, factor), Drive(1.2, 0.40, 0.50, 0.50, swing, 5.1)))
for (vcminj, amplitude), lo_ghz in itertools.product(((0.50, swing), (0.60, 0.30)), (0.1, 0.5, 1.0, 2.0, 5.1)):
    cases.append(("frequency", design, Drive(1.2, 0.40, vcminj, 0.50, amplitude, lo_ghz, stop_ns=10 / lo_ghz)))

tasks = [(stack, drive, corner, RUNS / f"case_{index}") for index, (_, stack, drive) in enumerate(cases)]
results = simulate_all(tasks, JOBS)

print("| Attempt | Top / bottom / limit (um) | VCMINJ (V) | VB (V) | LO (V pk per side) | LO (GHz) | "
      "Average (mA) | Peak (mA) | Between / peak |")
print("|---|---|---|---|---|---|---|---|---|")
best = {}
for (name, stack, drive), result in zip(cases, results):
    ratio = result["between"] / result["peak"]
    if name not in best or ratio < best[name]:
        best[name] = ratio
    print(f"| {name} | {stack.top_w:g} / {stack.bottom_w:g} / {stack.limit_w:g} | {drive.vcminj:.2f} | "
          f"{drive.vb:.2f} | {drive.amplitude:.3f} | {drive.lo_ghz:g} | {result['average'] * 1e3:.3f} | "
          f"{result['peak'] * 1e3:.3f} | {ratio:.2f} |")
print()
for name, ratio in best.items():
    print(f"lowest between / peak, {name}: {ratio:.2f}")
sys.exit(0)
