#!/usr/bin/env python3
"""The sign-off conv deck on the merged extraction of rxmix, and the operating point of the merged top
and of its schematic at the start-up bench's working state, at the crossings of the specification's
supply and temperature ranges with the kit's process and passive corners.

Run from the repository root after make netlist benches extract:
    python3 doc/study/crossings.py [--jobs N] [--tables]
"""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ascsize import InputError
from ascsize.crossings import LEVELS, condition, short_of
from ascsize.spec import Corner, read_spec

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build/study/crossings"
SPECIFICATION = ROOT / "signoff/rxmix.limits.toml"
MERGED = ROOT / "build/merged/rxmix.spice"
SCHEMATIC = ROOT / "build/netlist/rxmix.spice"
CONV = ROOT / "build/bench/conv.spice"
STARTUP = ROOT / "build/bench/startup.spice"
COMMAND = "python3 doc/study/crossings.py"

SUPPLIES = (1.2, 1.08, 1.32)
# process, passives, temperature and supply beyond the sign-off corners at the three supplies
CROSSINGS = [
    ("tt", "typ", 125, 1.08),
    ("ss", "bcs", -40, 1.2), ("ss", "bcs", -40, 1.08), ("ss", "bcs", 125, 1.2), ("ss", "bcs", 125, 1.08),
    ("ff", "wcs", -40, 1.2), ("ff", "wcs", -40, 1.08), ("ff", "wcs", 125, 1.2), ("ff", "wcs", 125, 1.08),
    ("sf", "typ", -40, 1.2), ("sf", "typ", 27, 1.2), ("sf", "typ", 125, 1.2),
    ("fs", "typ", -40, 1.2), ("fs", "typ", 27, 1.2), ("fs", "typ", 125, 1.2),
]


def conditions(spec):
    points = [(corner.process, corner.res, corner.cap, corner.temp, supply)
              for supply in SUPPLIES for corner in spec.corners]
    points += [(process, passives, passives, temp, supply) for process, passives, temp, supply in CROSSINGS]
    found = []
    for process, res, cap, temp, supply in points:
        passives = res if res == cap else f"{res}/{cap}"
        found.append(Corner(f"{process}, {passives}, {temp:g} C, {supply:g} V", process, supply, temp, res, cap))
    if len({corner.name for corner in found}) != len(found):
        raise InputError("a condition is listed twice")
    return found


def one(corner):
    folder = FOLDER / "runs" / corner.name.replace(", ", "_").replace(" ", "")
    try:
        row = condition(corner, corner.vdd, MERGED, SCHEMATIC, CONV, STARTUP, folder)
    except InputError as err:
        return {"condition": corner.name, "failed": str(err)}
    return {"condition": corner.name, **row}


HEADER = ["Condition", "Gain (dB)", "IDD (mA)", "Tail, VDDM (mA)", "Bias cell, VDDB (mA)",
          *(f"{level} (V)" for level in LEVELS), "Least margin (V)", "Least margin in MT, MG, MS (V)"]


def cells(row):
    if "failed" in row:
        return [row["condition"], "failed"] + [""] * (len(HEADER) - 2)
    merged = row["merged"]
    return [row["condition"], f"{row['gain_db']:.2f}", f"{row['idd_ma']:.2f}", f"{merged['vddm_ma']:.3f}",
            f"{merged['vddb_ma']:.3f}", *(f"{merged[level.lower()]:.3f}" for level in LEVELS),
            f"{row['least_margin']:+.3f} ({row['least_device']})",
            f"{row['core_margin']:+.3f} ({row['core_device'].removeprefix('core ')})"]


def print_table(rows):
    table = [HEADER] + [cells(row) for row in rows]
    widths = [max(len(line[index]) for line in table) for index in range(len(HEADER))]
    for line in table:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    for row in rows:
        if "failed" in row:
            print(f"{row['condition']}: {row['failed']}")


def rst_table(rows):
    lines = [".. list-table:: rxmix at the crossings: the merged top, and the saturation margins of its schematic",
             "   :header-rows: 1", ""]
    for line in [HEADER] + [cells(row) for row in rows]:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}".rstrip() for cell in line[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--tables", action="store_true", help="also print the table as reStructuredText")
    args = parser.parse_args(argv)
    for path, make in ((MERGED, "extract"), (SCHEMATIC, "netlist"), (CONV, "benches"), (STARTUP, "benches")):
        if not path.is_file():
            raise InputError(f"{path}: missing; run make {make} first")
    spec = read_spec(SPECIFICATION)
    if "gain" not in spec.rows or spec.rows["gain"].min is None:
        raise InputError(f"{SPECIFICATION}: no gain row with a minimum")
    minimum = spec.rows["gain"].min

    FOLDER.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(one, conditions(spec)))
    (FOLDER / "result.json").write_text(json.dumps(rows, indent=1))

    print_table(rows)
    done = [row for row in rows if "failed" not in row]
    missed = short_of({row["condition"]: row["gain_db"] for row in done}, minimum)
    print(f"\nunder the gain row's {minimum:g} dB: {'; '.join(missed) if missed else 'none'}")
    if done:
        currents = max(abs(row["merged"][key] - row["schematic"][key])
                       for row in done for key in ("vddm_ma", "vddb_ma"))
        levels = max(abs(row["merged"][level.lower()] - row["schematic"][level.lower()])
                     for row in done for level in LEVELS)
        print(f"operating point of the schematic against the merged top: currents within {currents * 1e3:.2f} uA, "
              f"levels within {levels * 1e3:.2f} mV")
    if args.tables:
        print()
        print(rst_table(rows))
    failed = len(rows) - len(done)
    if failed:
        print(f"{COMMAND}: {failed} of {len(rows)} conditions failed", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as err:
        print(f"{COMMAND}: {err}", file=sys.stderr)
        sys.exit(2)
