#!/usr/bin/env python3
"""CPU time of each sign-off bench at each corner, from the run folders of the last signoff run.

Run from the repository root after signoff run signoff/rxmix.toml:
    python3 doc/study/bench_cost.py [--jobs N] [--runs FOLDER] [BENCH ...]

Each run folder of build/signoff/rxmix/spec (or FOLDER/spec, for the output of signoff sim) is
copied with sign-off's .spiceinit to build/study/bench_cost and its deck is run again by ngspice
alone, one thread, under getrusage.
"""
import argparse
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build/signoff/rxmix"
FOLDER = ROOT / "build/study/bench_cost"
COMMAND = "python3 doc/study/bench_cost.py"


def one(task):
    runs, bench, corner = task
    source = runs / "spec" / bench / corner
    target = FOLDER / f"{bench}_{corner}"
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(source / name, target / name)
    shutil.copy(runs / "spice/.spiceinit", target / ".spiceinit")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {target} (exit {result.returncode})")
    return bench, corner, used


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("benches", nargs="*", default=["conv", "twotone", "p1db", "sparam"])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--runs", type=Path, default=RUNS, help="output folder of signoff run or signoff sim")
    args = parser.parse_args(argv)
    runs = ROOT / args.runs
    init = runs / "spice/.spiceinit"
    if not init.is_file():
        print(f"{COMMAND}: {init} is missing; run signoff run signoff/rxmix.toml first", file=sys.stderr)
        return 2
    tasks = []
    for bench in args.benches:
        corners = sorted(path.name for path in (runs / "spec" / bench).glob("*") if (path / "run.sp").is_file())
        if not corners:
            print(f"{COMMAND}: no run folders of {bench} in {runs / 'spec'}", file=sys.stderr)
            return 2
        tasks += [(runs, bench, corner) for corner in corners]
    with ProcessPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(one, tasks))
    totals = {}
    for bench, corner, used in rows:
        print(f"{bench:8s} {corner:8s} {used:8.1f} CPU-s")
        totals[bench] = totals.get(bench, 0.0) + used
    for bench, total in totals.items():
        print(f"{bench:8s} five corners {total / 60:.1f} CPU-min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
