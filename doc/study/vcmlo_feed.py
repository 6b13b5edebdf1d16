#!/usr/bin/env python3
"""VCMLO from a resistor feed (drop following absolute temperature, set at tt) against the level
that the sizing's headroom needs; reads build/sizes/rxmix_predictions.json from make size."""
import json
import sys

from ascsize.spec import read_spec

spec = read_spec("signoff/rxmix.limits.toml")
temps = {corner.name: corner.temp for corner in spec.corners}
rows = [row for row in json.load(open("build/sizes/rxmix_predictions.json")) if row["cell"] == "rxmix_core_plain"]
tt = next(row for row in rows if row["corner"] == "tt" and row["supply"] == 1.2)
drop_tt = 1.2 - tt["vcmlo"]
print("corner supply needed resistor shortfall")
for row in rows:
    drop = drop_tt * (temps[row["corner"]] + 273.15) / (27 + 273.15)
    fed = row["supply"] - drop
    print(f"{row['corner']} {row['supply']:g} {row['vcmlo']:.3f} {fed:.3f} {row['vcmlo'] - fed:+.3f}")
sys.exit(0)
