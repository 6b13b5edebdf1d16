#!/usr/bin/env python3
"""The sign-off two-tone deck on the merged extraction of rxmix, intact and with injector A opened
in the layout, at every corner of the specification.

Run from the repository root after make benches extract:
    python3 doc/study/open_injector_iip3.py [--jobs N]

The opened layout is built in a copy of the repository under build/study/open_injector_iip3 with
tests/faults/open_injector_iip3.patch applied and make export netlist benches layout extract.
"""
import argparse
import json
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ascsize import InputError
from ascsize.bench import run_deck
from ascsize.compare import top_deck
from ascsize.measure import twotone
from ascsize.spec import read_spec

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build/study/open_injector_iip3"
PATCH = ROOT / "tests/faults/open_injector_iip3.patch"
SPECIFICATION = ROOT / "signoff/rxmix.limits.toml"
BENCH = ROOT / "build/bench/twotone.spice"
INTACT = ROOT / "build/merged/rxmix.spice"
COMMAND = "python3 doc/study/open_injector_iip3.py"


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise InputError(f"{' '.join(command)} in {cwd} failed (exit {result.returncode}):\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result


def opened_copy():
    copy = FOLDER / "project"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    run(["patch", "-p1", "-i", str(PATCH)], copy)
    run(["make", "export", "netlist", "benches", "layout", "extract"], copy)
    netlist = copy / "build/merged/rxmix.spice"
    if not netlist.is_file():
        raise InputError(f"{netlist}: the opened copy wrote no merged netlist")
    return netlist


def one(task):
    variant, corner, netlist = task
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    folder = run_deck(top_deck(BENCH.read_text(), netlist, corner, corner.vdd),
                      FOLDER / f"{variant}_{corner.name}", "twotone.sp")
    figures = twotone(folder)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return {"variant": variant, "corner": corner.name, "iip3_dbm": list(figures["iip3_dbm"]),
            "im3_slope": list(figures["im3_slope"]), "gain_db": figures["gain_db"], "cpu_s": used}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    for path, make in ((BENCH, "benches"), (INTACT, "extract")):
        if not path.is_file():
            raise InputError(f"{path}: missing; run make {make} first")
    FOLDER.mkdir(parents=True, exist_ok=True)
    opened = opened_copy()
    spec = read_spec(SPECIFICATION)
    tasks = [(variant, corner, netlist) for corner in spec.corners
             for variant, netlist in (("intact", INTACT), ("open", opened))]
    with ProcessPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(one, tasks))
    (FOLDER / "result.json").write_text(json.dumps(rows, indent=1))

    print(f"{'corner':8s} {'variant':7s} {'iip3 lower':>11s} {'iip3 upper':>11s} {'slope lower':>12s} "
          f"{'slope upper':>12s} {'gain':>7s} {'cpu s':>7s}")
    for row in rows:
        print(f"{row['corner']:8s} {row['variant']:7s} {row['iip3_dbm'][0]:11.3f} {row['iip3_dbm'][1]:11.3f} "
              f"{row['im3_slope'][0]:12.4f} {row['im3_slope'][1]:12.4f} {row['gain_db']:7.3f} {row['cpu_s']:7.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as err:
        print(f"{COMMAND}: {err}", file=sys.stderr)
        sys.exit(2)
