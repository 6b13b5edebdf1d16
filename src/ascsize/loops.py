import json
import math
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import InputError
from .bench import corner_libraries, read_columns, run_deck
from .design import Design
from .report import replace_section
from .spec import read_spec

SECTION = "## Amplifier loops of the bias cell"
# each loop is opened at the gate of the input device that closes it: (instance, gate net)
LOOPS = {"vcmlo": ("XMSR", "VCMLO"), "vtail": ("XMB1", "FR")}
MARGIN_DEG = 45.0


def register(sub):
    parser = sub.add_parser("loops", help="loop gain of the bias cell's amplifiers at every corner")
    parser.add_argument("design", help="design choices, design/rxmix.toml")
    parser.add_argument("--netlist", default="build/netlist/rxmix.spice")
    parser.add_argument("--sizes", default="build/sizes")
    parser.add_argument("--runs", default="build/bench")
    parser.add_argument("--jobs", type=int, default=1)


def opened(netlist_text, instance, gate):
    """The netlist with one device's gate moved to a probe node fed from its net by the test source."""
    pattern = re.compile(rf"^({re.escape(instance)}\s+\S+\s+){re.escape(gate)}(\s)", re.MULTILINE | re.IGNORECASE)
    text, count = pattern.subn(rf"\1{gate}_probe\2", netlist_text)
    if count != 1:
        raise InputError(f"{instance} with gate {gate}: found {count} times in the netlist, expected once")
    body = re.compile(r"^(\.subckt\s+rxmix_bias\b.*?)(^\.ends)", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    source = f"vloop_{gate.lower()} {gate}_probe {gate} dc 0 ac 1\n"
    text, count = body.subn(lambda match: match.group(1) + source + match.group(2), text)
    if count != 1:
        raise InputError("no .subckt rxmix_bias in the netlist")
    return text


def bias_ports(netlist_text):
    match = re.search(r"(?im)^\.subckt\s+rxmix_bias\s+(.*)$", netlist_text)
    if not match:
        raise InputError("no .subckt rxmix_bias in the netlist")
    return {port.lower() for port in match.group(1).split()}


def node_of(net, ports):
    """A net of the bias cell as the deck sees it: a port under the top's instance, an inner net under the cell's."""
    return f"xdut.{net.lower()}" if net.lower() in ports else f"xdut.xbias.{net.lower()}"


def loop_deck(netlist, corner, supply, gate, source_ohm=50.0, ports=()):
    half = source_ohm / 2
    return "\n".join([
        f"loop gain at {gate}",
        f".include {Path(netlist).resolve()}",
        corner_libraries(corner),
        f"vddm vddm 0 {supply:g}",
        f"vddb vddb 0 {supply:g}",
        *(f"r{name} {name} 0 {half:g}" for name in ("rfp", "rfn", "lop", "lon")),
        "cifp ifp 0 1p",
        "cifn ifn 0 1p",
        "xdut vddm vddb 0 rfp rfn lop lon ifp ifn rxmix",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 40 1k 10g",
        f"let gain = -v({node_of(gate, ports)})/v(xdut.xbias.{gate.lower()}_probe)",
        "let magnitude = db(gain)",
        "let phase = 180 / pi * cph(gain)",
        "wrdata loop.txt magnitude phase",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def margins(frequency, magnitude_db, phase_deg):
    """Gain at the lowest frequency, unity-gain frequency and phase margin of a loop gain.

    The phase is unwrapped from the lowest frequency, where a loop with negative feedback sits
    near 0 degrees. A loop that never reaches unity gain, or crosses it more than once, has no
    single margin and fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    phase = np.unwrap(np.radians(np.asarray(phase_deg, dtype=float)))
    if frequency.size < 10 or not (frequency.shape == magnitude_db.shape == phase.shape):
        raise InputError("loop gain: too few or unequal columns")
    if not np.all(np.isfinite(magnitude_db)) or not np.all(np.isfinite(phase)):
        raise InputError("loop gain: values are not all finite")
    if magnitude_db[0] <= 0:
        raise InputError(f"loop gain: {magnitude_db[0]:.1f} dB at {frequency[0]:.3g} Hz, no gain to cross from")
    if abs(phase[0]) > math.pi / 2:
        raise InputError(f"loop gain: phase {math.degrees(phase[0]):.0f} deg at {frequency[0]:.3g} Hz; "
                         "the loop is not negative feedback there")
    below = np.nonzero(np.diff(np.sign(magnitude_db)) != 0)[0]
    if len(below) != 1:
        raise InputError(f"loop gain: crosses 0 dB {len(below)} times")
    k = below[0]
    share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_f = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    return {"dc_db": float(magnitude_db[0]), "unity_hz": 10 ** log_f,
            "margin_deg": float(180.0 + math.degrees(crossing_phase))}


def measure(netlist, corner, supply, loop, folder):
    instance, gate = LOOPS[loop]
    text = opened(Path(netlist).read_text(), instance, gate)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "opened.spice"
    copy.write_text(text)
    run = run_deck(loop_deck(copy, corner, supply, gate, ports=bias_ports(text)), folder)
    data = read_columns(run / "loop.txt", ["magnitude", "phase"], scale="frequency")
    return margins(data["frequency"], data["magnitude"], data["phase"])


def _task(args):
    netlist, corner, supply, loop, folder = args
    return {"corner": corner.name, "supply": supply, "loop": loop, **measure(netlist, corner, supply, loop, folder)}


def loops(design_path, netlist, runs, jobs=1):
    design = Design(design_path)
    spec = read_spec(design.specification)
    if not Path(netlist).is_file():
        raise InputError(f"{netlist}: missing; run make netlist first")
    supplies = design.field("headroom.supply", kind=list)
    tasks = []
    for corner in spec.corners:
        for supply in sorted(set(supplies + [corner.vdd])):
            for loop in LOOPS:
                tasks.append((netlist, corner, supply, loop, Path(runs) / f"loop_{loop}_{corner.name}_{supply:g}"))
    if jobs <= 1:
        return [_task(task) for task in tasks]
    with ProcessPoolExecutor(min(jobs, len(tasks))) as pool:
        return list(pool.map(_task, tasks))


def section(result, command):
    lines = [SECTION, "",
             f"Made by `{command}`: an AC run of the schematic of rxmix at each corner and supply, with "
             "each amplifier's loop opened at the gate of its input device (MA2 for VCMLO, MB1 for VTAIL) "
             "by a 1 V test source in series, so that the loop gain is the ratio of the two sides of the "
             "source. The RF and LO ports are held by their 25 ohm source halves and the IF outputs by "
             f"1 pF. A phase margin under {MARGIN_DEG:g} degrees is marked.", "",
             "| Loop | Corner | Supply (V) | Gain at 1 kHz (dB) | Unity gain (MHz) | Phase margin (deg) |",
             "|---|---|---|---|---|---|"]
    for row in result:
        flag = " MISS" if row["margin_deg"] < MARGIN_DEG else ""
        lines.append(f"| {row['loop']} | {row['corner']} | {row['supply']:g} | {row['dc_db']:.1f} | "
                     f"{row['unity_hz'] / 1e6:.2f} | {row['margin_deg']:.1f}{flag} |")
    return "\n".join(lines) + "\n"


def run(args):
    result = loops(args.design, args.netlist, args.runs, args.jobs)
    sizes = Path(args.sizes)
    (sizes / "rxmix_loops.json").write_text(json.dumps(result, indent=1))
    replace_section(sizes / "rxmix_report.md", SECTION, section(result, f"ascsize loops {args.design}"))
    for row in result:
        print(f"ascsize loops: {row['loop']} {row['corner']} {row['supply']:g} V: "
              f"phase margin {row['margin_deg']:.1f} deg at {row['unity_hz'] / 1e6:.2f} MHz")
    return 0
