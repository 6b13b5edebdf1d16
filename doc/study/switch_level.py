#!/usr/bin/env python3
"""The attempts at the gain at low supply: rxmix sized again with other switch-source levels and
load drops, each in a scratch copy of the design, and the sign-off conv and two-tone decks on the
schematic of its top, run by the project's own deck runner with the kit's corner sections.

Run from the repository root after make size benches:
    python3 doc/study/switch_level.py [--jobs N] [--tables]
"""
import argparse
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ascsize.bench import run_deck
from ascsize.compare import top_deck
from ascsize.measure import conv, twotone
from ascsize.spec import read_spec

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build/study/switch_level"
COMMAND = "python3 doc/study/switch_level.py"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
# switch-source level at the sizing corner (V) and the load drop's ceiling (V)
ATTEMPTS = [
    ("before", 0.40, 0.45),
    ("level 0.30", 0.30, 0.45),
    ("level 0.26", 0.26, 0.45),
    ("level 0.26, drop 0.40", 0.26, 0.40),
    ("level 0.30, drop 0.40", 0.30, 0.40),
]
# conv at every corner and both supply ends of the row, two-tone at two corners
RUNS = [("conv", corner, supply) for corner in CORNERS for supply in (1.08, 1.2)]
RUNS += [("twotone", corner, 1.2) for corner in ("tt", "ff_hot")]


def edit(text, key, value):
    pattern = re.compile(rf"^{key} = .*?(\s+#.*)?$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise SystemExit(f"{COMMAND}: design/rxmix.toml holds no single {key} entry")
    return pattern.sub(lambda match: f"{key} = {value}" + (match.group(1) or ""), text)


def shell(command, folder):
    done = subprocess.run(command, shell=True, cwd=folder, capture_output=True, text=True)
    (folder / "commands.log").open("a").write(f"$ {command}\n{done.stdout}{done.stderr}\n")
    if done.returncode:
        raise RuntimeError(f"{command} failed in {folder} (commands.log)")
    return done.stdout


def attempt(entry, jobs):
    name, level, drop = entry
    folder = FOLDER / name.replace(", ", "_").replace(" ", "_")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for part in ("design", "signoff", "xschem", "Makefile"):
        source = ROOT / part
        (shutil.copytree if source.is_dir() else shutil.copy)(source, folder / part)
    (folder / "build").mkdir()
    (folder / "build/lut").symlink_to(ROOT / "build/lut")

    design = folder / "design/rxmix.toml"
    text = edit(design.read_text(), "switch_source", f"[{level:.2f}, {level:.2f}]")
    design.write_text(edit(text, "load_drop_max", f"{drop:.2f}"))

    try:
        shell(f"{sys.executable} -m ascsize size design/rxmix.toml --jobs {jobs}", folder)
    except RuntimeError:
        # a refusal of the sizing is an outcome of the attempt, recorded with its reason
        refusal = [line for line in (folder / "commands.log").read_text().splitlines()
                   if line.startswith("ascsize size:")]
        if not refusal:
            raise
        return {"attempt": name, "level": level, "drop": drop, "refused": refusal[-1].removeprefix("ascsize size: ")}
    shutil.copy(folder / "build/sizes/rxmix.toml", folder / "design/sizes/rxmix.toml")
    shell(f"make netlist benches PYTHON={sys.executable}", folder)

    spec = read_spec(ROOT / "signoff/rxmix.limits.toml")
    netlist = folder / "build/netlist/rxmix.spice"
    figures = {}
    for bench, corner, supply in RUNS:
        deck = top_deck((folder / f"build/bench/{bench}.spice").read_text(), netlist, spec.corner(corner), supply)
        run = run_deck(deck, folder / "runs" / f"{bench}_{corner}_{supply:g}", f"{bench}.sp")
        if bench == "conv":
            measured = conv(run)
            figures[f"conv {corner} {supply:g} gain_db"] = measured["gain_db"]
            figures[f"conv {corner} {supply:g} idd_ma"] = measured["idd_ma"]
        else:
            figures[f"twotone {corner} {supply:g} iip3_dbm"] = min(twotone(run)["iip3_dbm"])
    return {"attempt": name, "level": level, "drop": drop, "figures": figures}


HEADER = ["Attempt", "Switch-source level (V)", "Load drop ceiling (V)", "ff_hot, 1.08 V (dB)",
          *(f"{corner}, 1.2 V (dB)" for corner in CORNERS), "Least at 1.08 V (dB)", "Current at ff_hot (mA)",
          "IIP3 at tt / ff_hot (dBm)"]


def cells(row):
    if "refused" in row:
        return [row["attempt"], f"{row['level']:.2f}", f"{row['drop']:.2f}", f"refused by the sizing: {row['refused']}"] \
            + [""] * (len(HEADER) - 4)
    figures = row["figures"]
    low = min(figures[f"conv {corner} 1.08 gain_db"] for corner in CORNERS)
    return [row["attempt"], f"{row['level']:.2f}", f"{row['drop']:.2f}", f"{figures['conv ff_hot 1.08 gain_db']:.2f}",
            *(f"{figures[f'conv {corner} 1.2 gain_db']:.2f}" for corner in CORNERS), f"{low:.2f}",
            f"{figures['conv ff_hot 1.2 idd_ma']:.2f}",
            f"{figures['twotone tt 1.2 iip3_dbm']:.2f} / {figures['twotone ff_hot 1.2 iip3_dbm']:.2f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--jobs", type=int, default=1, help="attempts side by side")
    parser.add_argument("--threads", type=int, default=2, help="cores of each attempt's sizing and runs")
    parser.add_argument("--tables", action="store_true", help="also print the table as reStructuredText")
    args = parser.parse_args(argv)
    if not (ROOT / "build/lut").is_dir():
        raise SystemExit(f"{COMMAND}: build/lut is missing; run make lut first")

    FOLDER.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(attempt, ATTEMPTS, [args.threads] * len(ATTEMPTS)))
    (FOLDER / "result.json").write_text(json.dumps(rows, indent=1))

    table = [HEADER] + [cells(row) for row in rows]
    widths = [max(len(line[index]) for line in table) for index in range(len(HEADER))]
    for line in table:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    if args.tables:
        print("\n.. list-table:: Attempts at the gain at low supply, schematic of the rxmix top\n   :header-rows: 1\n")
        for line in table:
            print(f"   * - {line[0]}")
            print("\n".join(f"     - {cell}" for cell in line[1:]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
