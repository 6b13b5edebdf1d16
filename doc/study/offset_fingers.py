#!/usr/bin/env python3
"""Spread of the IF offset of the switch quad and of the loads, with the switches written as
merged instances (w the finger width, m the fingers, as build/merged holds them) and as one
instance per finger.

Run from the repository root after make size:
    python3 doc/study/offset_fingers.py [--samples 40] [--jobs N]

The quad is fed by ideal tail currents and driven by an ideal LO at the predicted amplitude and
level of rxmix_core at tt. Each group is run with only its own models drawn from the kit's
mismatch sections, seeds 1 to N, so the two forms see the same kind of draws.
"""
import argparse
import json
import resource
from pathlib import Path

from ascsize import InputError
from ascsize.offset import PERIODS, run_all, statistics
from ascsize.sizes import read_sizes

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build/study/offset_fingers"
PREDICTIONS = ROOT / "build/sizes/rxmix_predictions.json"
SIZES = ROOT / "design/sizes/rxmix.toml"
STOP_NS = 14.0
# switch, drain, gate, source
QUAD = (("ms1", "ifp", "glp", "xp"), ("ms2", "ifn", "gln", "xp"), ("ms3", "ifn", "glp", "xn"),
        ("ms4", "ifp", "gln", "xn"))
GROUPS = {"switch quad": ("_mismatch", ""), "loads": ("", "_mismatch")}


def prediction():
    if not PREDICTIONS.is_file():
        raise InputError(f"{PREDICTIONS}: missing; run make size first")
    rows = json.loads(PREDICTIONS.read_text())
    for row in rows:
        if row.get("cell") == "rxmix_core" and row.get("corner") == "tt" and row.get("supply") == 1.2:
            return row
    raise InputError(f"{PREDICTIONS}: no prediction of rxmix_core at tt, 1.2 V")


def deck(row, sizes, form, group, seed):
    switch, load = sizes["MS1"], sizes["RL"]
    lo_ghz = 5.1
    mos, res = GROUPS[group]
    pair = (row["current_ma"] / 2 - row["injector_ma"]) * 1e-3
    amplitude = row["lo_gate_v"] / 2
    lines = [
        f"quad and loads, {form}, {group}",
        f".lib cornerMOSlv.lib mos_tt{mos}",
        f".lib cornerRES.lib res_typ{res}",
        f".option seed={seed} reltol=1e-4",
        f"vdd vddm 0 {row['supply']:g}",
        f"vlp glp 0 sin({row['vcmlo']:.6f} {amplitude:.6f} {lo_ghz:g}g)",
        f"vln gln 0 sin({row['vcmlo']:.6f} {-amplitude:.6f} {lo_ghz:g}g)",
        f"ixp xp 0 {pair:.6e}",
        f"ixn xn 0 {pair:.6e}",
        "cifp ifp 0 1p",
        "cifn ifn 0 1p",
    ]
    for side in ("ifp", "ifn"):
        for part in ("a", "b"):
            lines.append(f"xrl_{side}{part} vddm {side} 0 rppd w={load['w']:g}u l={load['l']:g}u")
    for name, drain, gate, source in QUAD:
        if form == "merged":
            lines.append(f"x{name} {drain} {gate} {source} 0 sg13_lv_nmos w={switch['wf']:g}u l={switch['l']:g}u "
                         f"m={switch['ng']}")
        else:
            lines += [f"x{name}_{k} {drain} {gate} {source} 0 sg13_lv_nmos w={switch['wf']:g}u l={switch['l']:g}u"
                      for k in range(switch["ng"])]
    start = STOP_NS - PERIODS / lo_ghz
    lines += [f".tran 2p {STOP_NS:g}n 0 2p",
              f".meas tran offset_mv avg par('1000*(v(ifp)-v(ifn))') from={start:.9g}n to={STOP_NS:g}n",
              ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
    row = prediction()
    sizes = read_sizes(SIZES)
    result = {}
    for group in GROUPS:
        for form in ("merged", "finger"):
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            tasks = [(deck(row, sizes, form, group, seed), FOLDER / f"{group.replace(' ', '_')}_{form}_{seed}")
                     for seed in range(1, args.samples + 1)]
            values = run_all(tasks, args.jobs)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            result[group, form] = statistics(values)
            result[group, form]["cpu_s"] = after.ru_utime - before.ru_utime
    print(f"python3 doc/study/offset_fingers.py --samples {args.samples}: seeds 1 to {args.samples}, "
          f"MS1 to MS4 of {sizes['MS1']['ng']} fingers")
    print("| Group | Merged mean (mV) | Merged sigma (mV) | Per finger mean (mV) | Per finger sigma (mV) | "
          "Ratio of sigmas | CPU-s |")
    print("|---|---|---|---|---|---|---|")
    for group in GROUPS:
        merged, finger = result[group, "merged"], result[group, "finger"]
        print(f"| {group} | {merged['mean']:.3f} | {merged['sigma']:.3f} | {finger['mean']:.3f} | "
              f"{finger['sigma']:.3f} | {merged['sigma'] / finger['sigma']:.2f} | "
              f"{merged['cpu_s'] + finger['cpu_s']:.0f} |")
    return 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except InputError as err:
        raise SystemExit(f"offset_fingers: {err}")
