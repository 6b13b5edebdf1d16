#!/usr/bin/env python3
"""rxmix_core with the injector of XP opened, against the intact core, on schematic copies.

Run from the repository root:
    python3 doc/study/open_injector.py              conv and two-tone benches at five corners
    python3 doc/study/open_injector.py --settling   two-tone IIP3 against the window start
"""
import hashlib
import json
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from ascsize import InputError
from ascsize.bench import bias_ports, conv_deck, conv_figures, read_columns, run_deck
from ascsize.export import tcl_text
from ascsize.kit import spice_env
from ascsize.sizes import read_sizes
from ascsize.spec import read_spec
from ascsize.spectrum import amplitude, db
from ascsize.twotone import (COLUMNS, LEVELS_DBM, SETTLE_NS, WINDOW_NS, products, timing,
                             twotone_deck, twotone_figures)

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build/study/open_injector"
PATCH = ROOT / "tests/faults/open_injector_schematic.patch"
SPECIFICATION = ROOT / "signoff/rxmix.limits.toml"
SIZES = ROOT / "design/sizes/rxmix.toml"
PREDICTIONS = ROOT / "build/sizes/rxmix_predictions.json"
CELL = "rxmix_core"
OPEN_NET = "INJA_OPEN"
TAIL_NET = "XP"
VARIANTS = ("intact", "open")
WORKERS = 6
XSCHEM = ["xschem", "--rcfile", "xschem/xschemrc", "-n", "-s", "-q", "-x"]
COMMAND = "python3 doc/study/open_injector.py"
SETTLING_CORNERS = ("tt", "ss_cold", "ff_hot")
SETTLING_SETTLE_NS = (100.0, 100.0)
SETTLING_STARTS_NS = tuple(range(0, 101, 10))

# bias at 1.2 V until the predictions carry rows of rxmix_core (vtail, vcmrf, vcmlo, vb, vcminj)
PROVISIONAL = {
    "tt": (0.360, 0.754, 0.985, 0.497, 0.497),
    "ss_hot": (0.375, 0.771, 1.015, 0.460, 0.460),
    "ss_cold": (0.424, 0.817, 1.041, 0.415, 0.415),
    "ff_hot": (0.294, 0.675, 0.922, 0.608, 0.608),
    "ff_cold": (0.338, 0.725, 0.950, 0.545, 0.545),
}


def run(command, cwd, **options):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, **options)
    if result.returncode != 0:
        raise InputError(f"{' '.join(map(str, command))} in {cwd} failed (exit {result.returncode}):\n"
                         f"{result.stdout}{result.stderr}")
    return result


def netlist(variant, tcl):
    tree = FOLDER / variant
    shutil.copytree(ROOT / "xschem", tree / "xschem")
    (tree / "build/sizes").mkdir(parents=True)
    (tree / "build/sizes/rxmix.tcl").write_text(tcl)
    if variant == "open":
        run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i", str(PATCH)], tree)

    # xschem exits 0 even when a tcleval fails, so look for its marks
    run(XSCHEM + ["--tcl", "set undo_type memory; set top_is_subckt 1; source build/sizes/rxmix.tcl",
                  "-o", "netlist", f"xschem/{CELL}.sch"], tree, env=spice_env())
    path = tree / "netlist" / f"{CELL}.spice"
    if not path.is_file():
        raise InputError(f"xschem wrote no netlist of {variant} {CELL}")
    text = path.read_text()
    if re.search(r"=\?|tcleval|\?$", text, re.MULTILINE):
        raise InputError(f"{path}: unevaluated sizes")
    return path


def injector_drains(path):
    """PMOS devices by drain net, for XP and the opened net, and the lines that name the opened net."""
    lines = [line.split() for line in path.read_text().splitlines()]
    devices = [fields for fields in lines if fields and fields[0].upper().startswith("X")
               and "sg13_lv_pmos" in fields]
    drains = {net: sorted(fields[0] for fields in devices if fields[1] == net) for net in (TAIL_NET, OPEN_NET)}
    users = sorted(fields[0] for fields in lines if OPEN_NET in fields)
    return drains, users


def check_fault(paths):
    """The opened netlist moves the drain of every injector device that reaches XP, and nothing else."""
    texts = [[line for line in path.read_text().splitlines() if not line.startswith("** sch_path")]
             for path in paths]
    (intact, _), (opened, users) = (injector_drains(path) for path in paths)
    reaching = intact[TAIL_NET]
    if not reaching or intact[OPEN_NET]:
        raise InputError(f"{paths[0]}: no injector device has its drain on {TAIL_NET}, or one is on {OPEN_NET} already")
    if opened[TAIL_NET] or opened[OPEN_NET] != reaching or users != reaching:
        raise InputError(f"the opened netlist does not move exactly {', '.join(reaching)} from {TAIL_NET} to "
                         f"{OPEN_NET}: {opened[TAIL_NET]} still on {TAIL_NET}, {users} on {OPEN_NET}")
    changed = [pair for pair in zip(*texts) if pair[0] != pair[1]]
    if len(texts[0]) != len(texts[1]) or sorted(pair[0].split()[0] for pair in changed) != reaching:
        raise InputError(f"the opened netlist differs from the intact one in more than {', '.join(reaching)}: {changed}")
    return reaching


def biases(spec):
    if not PREDICTIONS.is_file():
        raise InputError(f"{PREDICTIONS}: missing; run make size first")
    try:
        rows = json.loads(PREDICTIONS.read_text())
    except json.JSONDecodeError as err:
        raise InputError(f"{PREDICTIONS}: garbled ({err})") from err
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise InputError(f"{PREDICTIONS}: not a list of prediction rows")
    if not any("cell" in row for row in rows):
        result = {}
        for corner in spec.corners:
            if corner.vdd != 1.2 or corner.name not in PROVISIONAL:
                raise InputError(f"no provisional bias for {corner.name} at {corner.vdd:g} V")
            result[corner.name] = dict(zip(bias_ports(CELL), PROVISIONAL[corner.name]))
        return "provisional values at 1.2 V", result

    result = {}
    for corner in spec.corners:
        found = [row for row in rows if row.get("cell") == CELL and row.get("corner") == corner.name
                 and row.get("supply") == corner.vdd]
        if len(found) != 1:
            raise InputError(f"{PREDICTIONS}: {len(found)} rows of {CELL} at {corner.name}, {corner.vdd:g} V")
        try:
            result[corner.name] = {name: float(found[0][name.lower()]) for name in bias_ports(CELL)}
        except KeyError as err:
            raise InputError(f"{PREDICTIONS}: {CELL} at {corner.name} has no {err}") from err
    return "rows of rxmix_core in build/sizes/rxmix_predictions.json", result


def intercepts(path):
    """IIP3 of both sides against the start of the window after each level change."""
    data = read_columns(path, COLUMNS)
    step, _, _ = timing(SETTLING_SETTLE_NS, WINDOW_NS)
    output = data["v(ifp)"] - data["v(ifn)"]
    rows = []
    for offset in SETTLING_STARTS_NS:
        row = [offset]
        for level, change in zip(LEVELS_DBM, (0.0, step)):
            start = (change + offset) * 1e-9
            for fundamental, im3 in products().values():
                pair = [amplitude(data["time"], output, hz, start, start + WINDOW_NS * 1e-9)
                        for hz in (fundamental, im3)]
                row.append(level + db(pair[0] / pair[1]) / 2)
        rows.append(row)
    return rows


def simulate(job):
    bench, variant, corner, supply, bias, path = job
    folder = FOLDER / ("settling" if bench == "settling" else "runs") / f"{bench}_{variant}_{corner.name}"
    if bench == "conv":
        deck, data, reader = conv_deck(path, CELL, corner, supply, bias), "conv.txt", conv_figures
    elif bench == "settling":
        deck = twotone_deck(path, CELL, corner, supply, bias, settle_ns=SETTLING_SETTLE_NS)
        data, reader = "twotone.txt", intercepts
    else:
        deck, data, reader = twotone_deck(path, CELL, corner, supply, bias), "twotone.txt", twotone_figures
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    run_deck(deck, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures = reader(folder / data)
    return {"bench": bench, "variant": variant, "corner": corner.name, "cpu_s": cpu,
            "wall_s": time.time() - start, "figures": figures}


def limit_text(row):
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}"
    return f"at least {row.min:g}" if row.min is not None else f"at most {row.max:g}"


def tables(spec, results):
    figure = {(item["bench"], item["variant"], item["corner"]): item["figures"] for item in results}
    rows = [
        ("Conversion gain (dB)", "conv", "gain_db", "{:.2f}", "gain"),
        ("IIP3, lower side (dBm)", "twotone", "iip3_lower_dbm", "{:.2f}", "iip3"),
        ("IIP3, upper side (dBm)", "twotone", "iip3_upper_dbm", "{:.2f}", "iip3"),
        ("IM3 slope, lower side (dB/dB)", "twotone", "im3_slope_lower", "{:.3f}", "im3_slope"),
        ("IM3 slope, upper side (dB/dB)", "twotone", "im3_slope_upper", "{:.3f}", "im3_slope"),
        ("Supply current (mA)", "conv", "idd_ma", "{:.3f}", "current"),
        ("IF common mode (V)", "twotone", "if_common_v", "{:.3f}", None),
    ]
    text = []
    for corner in spec.corners:
        text += [f".. list-table:: {corner.name} ({corner.vdd:g} V, {corner.temp:g} C)",
                 "   :header-rows: 1", "",
                 "   * - Figure", "     - Intact", "     - Open", "     - Limit"]
        for label, bench, key, form, spec_row in rows:
            values = [form.format(figure[(bench, variant, corner.name)][key]) for variant in VARIANTS]
            limit = limit_text(spec.rows[spec_row]) if spec_row else ""
            text += [f"   * - {label}", f"     - {values[0]}", f"     - {values[1]}", f"     - {limit}".rstrip()]
        text.append("")

    iip3 = spec.rows["iip3"]
    text += [".. list-table:: iip3 row on the open injector", "   :header-rows: 1", "",
             "   * - Corner", "     - Lowest IIP3 of both sides, open (dBm)", "     - Limit (dBm)", "     - Row"]
    for corner in spec.corners:
        figures = figure[("twotone", "open", corner.name)]
        lowest = min(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"])
        verdict = "fails" if lowest < iip3.min else "passes"
        text += [f"   * - {corner.name}", f"     - {lowest:.2f}", f"     - {limit_text(iip3)}",
                 f"     - {verdict}"]
    return "\n".join(text) + "\n"


def run_all(jobs):
    results, failures = [], []
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        pending = {pool.submit(simulate, job): job for job in jobs}
        for future in as_completed(pending):
            bench, variant, corner = pending[future][:3]
            try:
                item = future.result()
            except Exception as err:
                failures.append(f"{bench} {variant} {corner.name}: {err}")
                print(f"FAILED {bench} {variant} {corner.name}: {err}", flush=True)
                continue
            results.append(item)
            print(f"{bench} {variant} {corner.name}: {item['cpu_s']:.1f} CPU-s", flush=True)
    if failures:
        raise InputError(f"{len(failures)} of {len(jobs)} runs failed:\n" + "\n".join(failures))
    return sorted(results, key=lambda item: (item["bench"], item["corner"], item["variant"]))


def settling_text(results):
    lines = [f"IIP3 (dBm) against the start of a {WINDOW_NS:g} ns window after each level change",
             "start_ns  -25dBm_lower  -25dBm_upper  -20dBm_lower  -20dBm_upper"]
    for item in results:
        lines.append(f"{item['variant']} {item['corner']}")
        for offset, *values in item["figures"]:
            lines.append(f"{offset:8g}  " + "  ".join(f"{value:12.2f}" for value in values))
    return "\n".join(lines) + "\n"


def main(argv):
    settling = argv == ["--settling"]
    if argv and not settling:
        raise InputError(f"unknown arguments {' '.join(argv)}; the only option is --settling")
    spec = read_spec(SPECIFICATION)
    source, bias = biases(spec)
    for name in ("intact", "open", "settling" if settling else "runs"):
        shutil.rmtree(FOLDER / name, ignore_errors=True)
    FOLDER.mkdir(parents=True, exist_ok=True)

    # netlists of both copies
    sizes_text = SIZES.read_bytes()
    digest = hashlib.sha256(sizes_text).hexdigest()[:16]
    tcl = tcl_text(read_sizes(SIZES), "design/sizes/rxmix.toml")
    (FOLDER / "sizes.toml").write_bytes(sizes_text)
    paths = [netlist(variant, tcl) for variant in VARIANTS]
    check_fault(paths)
    about = f"sizes design/sizes/rxmix.toml (sha256 {digest}), bias from {source}"

    if settling:
        corners = [spec.corner(name) for name in SETTLING_CORNERS]
        jobs = [("settling", variant, corner, corner.vdd, bias[corner.name], path)
                for corner in corners for variant, path in zip(VARIANTS, paths)]
        text = f"{COMMAND} --settling, {about}\n" + settling_text(run_all(jobs))
        (FOLDER / "settling.txt").write_text(text)
        print(text)
        return 0

    # two-tone first because it runs longest
    jobs = [(bench, variant, corner, corner.vdd, bias[corner.name], path)
            for bench in ("twotone", "conv") for corner in spec.corners
            for variant, path in zip(VARIANTS, paths)]
    results = run_all(jobs)
    settle = " and ".join(f"{value:g}" for value in SETTLE_NS)
    header = [f".. made by {COMMAND}", f".. {about}",
              f".. two-tone settling {settle} ns, windows {WINDOW_NS:g} ns", ""]
    text = "\n".join(header) + "\n" + tables(spec, results)
    (FOLDER / "table.rst").write_text(text)
    record = {"command": COMMAND, "sizes_sha256": digest, "bias_source": source, "bias": bias,
              "runs": results}
    (FOLDER / "results.json").write_text(json.dumps(record, indent=1))
    print(text)
    for item in results:
        print(f"{item['bench']:8s} {item['corner']:8s} {item['variant']:7s} {item['cpu_s']:7.1f} CPU-s")
    print(f"total {sum(item['cpu_s'] for item in results) / 60:.1f} CPU-minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except InputError as err:
        print(f"open_injector: {err}", file=sys.stderr)
        sys.exit(2)
