#!/usr/bin/env python3
"""CPU-seconds per simulated ns of the conv bench at tt, on a netlist of rxmix_core_plain.

Run after make size and `signoff extract signoff/rxmix.toml rxmix_core_plain`:
    python3 doc/study/simulation_rate.py build/extracted/rxmix_core_plain.spice
"""
import json
import resource
import sys
import time

from ascsize.bench import conv_deck, conv_figures, run_deck
from ascsize.spec import read_spec

netlist = sys.argv[1]
spec = read_spec("signoff/rxmix.limits.toml")
corner = spec.corner("tt")
prediction = next(row for row in json.load(open("build/sizes/rxmix_predictions.json"))
                  if row["cell"] == "rxmix_core_plain" and row["corner"] == "tt" and row["supply"] == 1.2)
bias = {"VTAIL": prediction["vtail"], "VCMRF": prediction["vcmrf"], "VCMLO": prediction["vcmlo"]}
folder = f"build/bench/rate_{netlist.replace('/', '_')}"
before = resource.getrusage(resource.RUSAGE_CHILDREN)
start = time.time()
run = run_deck(conv_deck(netlist, "rxmix_core_plain", corner, 1.2, bias), folder)
after = resource.getrusage(resource.RUSAGE_CHILDREN)
cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
figures = conv_figures(run / "conv.txt")
print(f"{netlist}: {cpu:.1f} CPU-s for 40 ns, {cpu / 40:.3f} CPU-s/ns, wall {time.time() - start:.1f} s, "
      f"gain {figures['gain_db']:.2f} dB, supply current {figures['idd_ma']:.2f} mA")
