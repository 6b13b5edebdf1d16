#!/usr/bin/env python3
"""CPU-seconds per simulated ns of the conv bench at tt, on netlists of one cell.

Run from the project's root after make size extract and `signoff extract signoff/rxmix.toml CELL`:
    python3 doc/study/simulation_rate.py CELL build/merged/CELL.spice build/extracted/CELL.spice

Each netlist runs alone, one after the other, so that the CPU time of each ngspice run is its own.
"""
import json
import resource
import sys
import time
from pathlib import Path

from ascsize.bench import bias_ports, conv_deck, conv_figures, run_deck
from ascsize.spec import read_spec

cell, netlists = sys.argv[1], sys.argv[2:]
if not netlists:
    sys.exit("usage: simulation_rate.py CELL NETLIST [NETLIST ...]")
spec = read_spec("signoff/rxmix.limits.toml")
corner = spec.corner("tt")
prediction = next(row for row in json.load(open("build/sizes/rxmix_predictions.json"))
                  if row["cell"] == cell and row["corner"] == "tt" and row["supply"] == corner.vdd)
bias = {name: prediction[name.lower()] for name in bias_ports(cell)}
for netlist in netlists:
    folder = Path("build/bench") / f"rate_{netlist.replace('/', '_')}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    run = run_deck(conv_deck(netlist, cell, corner, corner.vdd, bias), folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures = conv_figures(run / "conv.txt")
    print(f"{netlist}: {cpu:.1f} CPU-s for 40 ns, {cpu / 40:.3f} CPU-s/ns, wall {time.time() - start:.1f} s, "
          f"gain {figures['gain_db']:.3f} dB, supply current {figures['idd_ma']:.4f} mA")
