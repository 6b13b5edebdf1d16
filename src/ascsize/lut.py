import json
import math
import os
import re
import resource
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import InputError, kit
from .lookup import (AXES, FORMAT, VARIABLES, device_name, read_table, table_path)
from .spec import read_spec

WIDTH_UM = 5.0
OP_NAMES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cjd", "cjs",
            "vth", "vdss", "sid", "sfl", "cgdol", "cgsol")
NODES = ("g", "d", "b")


def default_grid():
    return {
        "L": [0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0],
        "VGS": [round(0.02 * step, 6) for step in range(76)],
        "VDS": [round(0.05 * step, 6) for step in range(31)],
        "VSB": [0.0, 0.2, 0.4, 0.6, 0.8],
    }


def sweep_step(values, axis):
    steps = np.diff(values)
    if len(values) < 2 or values[0] < 0 or not np.allclose(steps, steps[0], rtol=0, atol=1e-9) or steps[0] <= 0:
        raise InputError(f"grid axis {axis} must be evenly spaced from zero or above")
    return float(steps[0])


def table_record(device, process, temp, grid):
    record = {
        "format": FORMAT,
        "generated_by": "ascsize lut",
        "device": device,
        "process": process,
        "temp": int(temp),
        "kit_version": kit.kit_version(),
        "ngspice_version": kit.ngspice_version(),
        "width_um": WIDTH_UM,
        "grid": {axis: [float(value) for value in grid[axis]] for axis in AXES},
        "variables": list(VARIABLES),
    }
    return json.loads(json.dumps(record))


def table_state(path, record):
    try:
        stored, _, _ = read_table(path)
    except InputError as err:
        return "missing" if not Path(path).exists() else f"unreadable: {err}"
    changed = [key for key in sorted(set(stored) | set(record)) if stored.get(key) != record.get(key)]
    if changed:
        return f"record differs in {', '.join(changed)}"
    return None


def volts(value):
    return f"{value + 0.0:.6g}"


def sweep_deck(device, process, temp, length, grid):
    sign = -1 if device.endswith("pmos") else 1
    model = f"n.xm1.n{device}"
    vgs, vds = grid["VGS"], grid["VDS"]
    gate = " ".join(volts(sign * value) for value in (vgs[0], vgs[-1], sweep_step(vgs, "VGS")))
    drain = " ".join(volts(sign * value) for value in (vds[0], vds[-1], sweep_step(vds, "VDS")))
    bulk = " ".join(volts(-sign * value) for value in grid["VSB"])
    saves = " ".join([f"v({node})" for node in NODES] + [f"@{model}[{name}]" for name in OP_NAMES])
    return "\n".join([
        f"* ascsize lut sweep {device} {process} {temp} C L={length:g}u",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        f"xm1 d g 0 b {device} w={WIDTH_UM:g}u l={length:g}u ng=1",
        f".save {saves}",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set filetype=binary",
        "set appendwrite",
        f"foreach vbulk {bulk}",
        "  alter vb dc = $vbulk",
        f"  dc vg {gate} vd {drain}",
        "  write sweep.raw",
        "end",
        ".endc",
        ".end",
        "",
    ])


def header_count(header, field):
    match = re.search(rf"^No\. {field}:\s*(\d+)\s*$", header, re.M)
    if not match:
        raise ValueError(f"no count of {field.lower()} in a plot header")
    return int(match.group(1))


def read_raw_bytes(data):
    """Plots of an ngspice binary raw file, each a dict of name to array."""
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise ValueError("no Binary: section")
        header = data[position:marker].decode("ascii", "replace")
        flags = re.search(r"^Flags:\s*(.*)$", header, re.M)
        if not flags or "real" not in flags.group(1):
            raise ValueError("not a real-valued plot")
        variables = header_count(header, "Variables")
        points = header_count(header, "Points")
        if "Variables:\n" not in header:
            raise ValueError("no variable list in a plot header")
        names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:\n", 1)[1], re.M)
        if len(names) != variables:
            raise ValueError(f"{len(names)} variable names for {variables} variables")
        start = marker + len(b"Binary:\n")
        end = start + 8 * variables * points
        if end > len(data):
            raise ValueError("file ends inside a plot")
        values = np.frombuffer(data[start:end], dtype="<f8").reshape(points, variables)
        plot = {}
        for column, name in enumerate(names):
            op = re.search(r"\[(\w+)\]", name)
            plot[op.group(1) if op else name.lower()] = values[:, column]
        plots.append(plot)
        position = end
    if not plots:
        raise ValueError("no plots")
    return plots


def sweep(device, process, temp, length, grid, folder):
    """One ngspice run over VGS, VDS and VSB at one L; per-um values in table order."""
    folder = kit.prepare_run_folder(folder)
    raw = folder / "sweep.raw"
    raw.unlink(missing_ok=True)
    (folder / "deck.cir").write_text(sweep_deck(device, process, temp, length, grid))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(folder / "ngspice.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=kit.spice_env(),
                                    stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError as err:
        raise InputError("ngspice is not on PATH") from err
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise InputError(f"{folder}: ngspice exited with {result.returncode} (see ngspice.log)")
    if not raw.is_file():
        raise InputError(f"{folder}: ngspice wrote no sweep.raw (see ngspice.log)")
    try:
        plots = read_raw_bytes(raw.read_bytes())
    except ValueError as err:
        raise InputError(f"{folder}: cannot read sweep.raw ({err})") from err

    # every point where it should be
    sign = -1 if device.endswith("pmos") else 1
    vgs, vds, vsb = (np.asarray(grid[axis]) for axis in ("VGS", "VDS", "VSB"))
    count = len(vgs) * len(vds)
    if len(plots) != len(vsb):
        raise InputError(f"{folder}: {len(plots)} sweeps in sweep.raw, expected {len(vsb)}")
    expected = {"g": sign * np.tile(vgs, len(vds)), "d": sign * np.repeat(vds, len(vgs))}
    columns = {name: [] for name in OP_NAMES}
    for index, plot in enumerate(plots):
        missing = [name for name in ("v(g)", "v(d)", "v(b)") + OP_NAMES if name not in plot]
        if missing:
            raise InputError(f"{folder}: sweep {index + 1} lacks {', '.join(missing)}")
        if len(plot["v(g)"]) != count:
            raise InputError(f"{folder}: sweep {index + 1} has {len(plot['v(g)'])} points, expected {count}")
        for node in ("g", "d"):
            if not np.allclose(plot[f"v({node})"], expected[node], rtol=0, atol=1e-6):
                raise InputError(f"{folder}: sweep {index + 1} has v({node}) off the grid")
        if not np.allclose(plot["v(b)"], -sign * vsb[index], rtol=0, atol=1e-6):
            raise InputError(f"{folder}: sweep {index + 1} has v(b) at {plot['v(b)'][0]:g}, expected {-sign * vsb[index]:g}")
        for name in OP_NAMES:
            columns[name].append(plot[name].reshape(len(vds), len(vgs)).T)
    op = {name: np.stack(values, axis=-1) for name, values in columns.items()}
    bad = [name for name, values in op.items() if not np.all(np.isfinite(values))]
    if bad:
        raise InputError(f"{folder}: values that are not finite in {', '.join(bad)}")

    # PSP gives cgg, cgs, cgd and cdd without the overlap terms, and reports the pmos
    # in its own frame (positive ids, gm and vth), so nothing here changes sign.
    cgg = op["cgg"] + op["cgdol"] + op["cgsol"]
    values = {
        "id": op["ids"], "gm": op["gm"], "gds": op["gds"], "gmb": op["gmb"],
        "cgg": cgg, "cgs": op["cgs"] + op["cgsol"], "cgd": op["cgd"] + op["cgdol"],
        "cdd": op["cdd"] + op["cgdol"], "cjd": op["cjd"], "cjs": op["cjs"],
        "sid": op["sid"], "sfl": op["sfl"],
    }
    values = {name: value / WIDTH_UM for name, value in values.items()}
    values["vth"] = op["vth"]
    values["vdsat"] = op["vdss"]
    values["ft"] = op["gm"] / (2 * math.pi * cgg)
    return {name: values[name].astype(np.float32) for name in VARIABLES}, cpu


def write_table(path, record, grid, data):
    path = Path(path)
    partial = path.with_name(path.stem + ".partial.npz")
    arrays = {axis: np.asarray(grid[axis], dtype=float) for axis in AXES}
    arrays.update(data)
    np.savez(partial, record=np.array(json.dumps(record)), **arrays)
    os.replace(partial, path)


def build_tables(points, devices, out="build/lut", jobs=None, grid=None, say=print):
    """Build the tables for (process, temp) points and devices; returns each table's state."""
    grid = grid or default_grid()
    for axis in ("VGS", "VDS"):
        sweep_step(grid[axis], axis)
    out = Path(out)
    jobs = jobs or os.cpu_count() or 1

    states = {}
    pending = {}
    for device in devices:
        for process, temp in points:
            path = table_path(device, process, temp, out)
            record = table_record(device, process, temp, grid)
            reason = table_state(path, record)
            if reason is None:
                say(f"ascsize lut: {path.name} is up to date, skipped")
                states[path] = "skipped"
                continue
            say(f"ascsize lut: {path.name} to build ({reason})")
            states[path] = "built" if reason == "missing" else "rebuilt"
            pending[path] = (device, process, temp, record)
    if not pending:
        return states

    runs = [(path, index, length) for path in pending for index, length in enumerate(grid["L"])]
    results = {path: [None] * len(grid["L"]) for path in pending}
    ngspice_cpu = 0.0
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_before = resource.getrusage(resource.RUSAGE_SELF)
    with ProcessPoolExecutor(max_workers=min(jobs, len(runs))) as pool:
        futures = {}
        for path, index, length in runs:
            device, process, temp, _ = pending[path]
            folder = out / "runs" / f"{device}_{process}_{temp}" / f"L{length:g}"
            futures[pool.submit(sweep, device, process, temp, length, grid, folder)] = (path, index, length)
        done = 0
        for future in as_completed(futures):
            path, index, length = futures[future]
            try:
                data, cpu = future.result()
            except Exception:
                for other in futures:
                    other.cancel()
                raise
            done += 1
            ngspice_cpu += cpu
            results[path][index] = data
            device, process, temp, record = pending[path]
            say(f"ascsize lut: {device} {process} {temp} L={length:g} done ({done}/{len(runs)})")
            if all(part is not None for part in results[path]):
                table = {name: np.stack([part[name] for part in results[path]]) for name in VARIABLES}
                write_table(path, record, grid, table)
                results[path] = None
                say(f"ascsize lut: wrote {path}")
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_after = resource.getrusage(resource.RUSAGE_SELF)
    children = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    own = (own_after.ru_utime - own_before.ru_utime) + (own_after.ru_stime - own_before.ru_stime)

    summary = {
        "generated_by": "ascsize lut",
        "tables": sorted(path.name for path in pending),
        "runs": len(runs),
        "jobs": min(jobs, len(runs)),
        "cpu_seconds": round(children + own, 2),
        "ngspice_cpu_seconds": round(ngspice_cpu, 2),
        "wall_seconds": round(wall, 2),
    }
    out.mkdir(parents=True, exist_ok=True)
    (out / "sweep.json").write_text(json.dumps(summary, indent=2) + "\n")
    say(f"ascsize lut: {len(runs)} runs, CPU {summary['cpu_seconds']:.1f} s "
        f"(ngspice {summary['ngspice_cpu_seconds']:.1f} s), wall {summary['wall_seconds']:.1f} s")
    return states


def register(sub):
    parser = sub.add_parser("lut", help="build the gm/ID lookup tables with ngspice")
    parser.add_argument("--process", action="extend", nargs="+", help="process corners (default: the specification's)")
    parser.add_argument("--temp", action="extend", nargs="+", help="temperatures in C (default: the specification's)")
    parser.add_argument("--device", action="extend", nargs="+", help="devices (default: both)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--out", default="build/lut")
    parser.add_argument("--spec", default="signoff/rxmix.limits.toml")


def temperature(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"temperature {text!r} is not a number") from None
    if value not in kit.TEMPS:
        raise InputError(f"temperature {text} C has no table: ascsize builds {', '.join(map(str, kit.TEMPS))} C")
    return int(value)


def requested_points(args):
    processes = list(dict.fromkeys(args.process or []))
    for process in processes:
        kit.check_process(process)
    temps = list(dict.fromkeys(temperature(text) for text in args.temp or []))
    if processes and temps:
        return [(process, temp) for process in processes for temp in temps]

    corners = read_spec(args.spec).corners
    used = list(dict.fromkeys((corner.process, temperature(corner.temp)) for corner in corners))
    if processes:
        temps = list(dict.fromkeys(temp for _, temp in used))
    elif temps:
        processes = list(dict.fromkeys(process for process, _ in used))
    else:
        return used
    return [(process, temp) for process in processes for temp in temps]


def run(args):
    if args.jobs is not None and args.jobs < 1:
        raise InputError(f"--jobs must be at least 1, found {args.jobs}")
    devices = list(dict.fromkeys(device_name(device) for device in args.device or kit.DEVICES))
    points = requested_points(args)
    build_tables(points, devices, args.out, args.jobs)
