#!/usr/bin/env python3
"""The both-orders injector against the series stack, at the bias cell's own VB and VCMINJ.

Run from the repository root after make size netlist benches:
    python3 doc/study/injector_study.py [--jobs N] [--widths 100,120,150] [--replicas 6:6,3:6,2:5]

Each point puts the both-orders injector (width per position W, the limit device W and each LO
device W/2) into the rxmix schematic netlist as its core, and sets the VB replica MVB and its sink
MSB to the given finger counts, which sets the replica's density. The series stack runs the same
way as the reference row, with the 30 uA/um replica it was sized with. At every corner each point
runs the sign-off conv deck (gain, VB and VCMINJ at the schematic operating point, the switch
pair's current at the crossing), the sign-off offset deck without mismatch (the systematic IF
offset), the conv deck at ff_hot and 1.08 V, and the 2 ns injector check at the schematic
operating point and at the bias cell's predicted levels. The loads stay those of the netlist.
"""
import argparse
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from ascsize import InputError  # noqa: E402
from ascsize import crossing, injector  # noqa: E402
from ascsize.bench import read_columns, run_deck  # noqa: E402
from ascsize.compare import top_deck as conv_top_deck  # noqa: E402
from ascsize.design import Design  # noqa: E402
from ascsize.lookup import load_table  # noqa: E402
from ascsize.measure import conv as conv_figures  # noqa: E402
from ascsize.offset import read_offset, top_deck as offset_top_deck  # noqa: E402
from ascsize.report import read_sizing  # noqa: E402
from ascsize.sizes import read_sizes  # noqa: E402
from ascsize.spec import read_spec  # noqa: E402

FOLDER = ROOT / "build/study/injector"
COMMAND = "python3 doc/study/injector_study.py"
FINGER_UM = 5.0
LOW_SUPPLY = ("ff_hot", 1.08)
PROBE_DATA = "probes.txt"
# widths of rxmix_core drawn by make layout with one injector row: the series stack in 120 fingers,
# and the both-orders injector in 120 and in 144 fingers
CORE_WIDTH_UM = {"series": (120, 233.28), "both_orders": (120, 236.88)}
WIDTH_PER_FINGER_UM = (249.12 - 236.88) / 24


def even(width):
    count = max(2, 2 * round(width / (2 * FINGER_UM)))
    return count * FINGER_UM, count


def subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends\b[^\n]*\n", text)
    if not match:
        raise InputError(f"no subcircuit {name}")
    return match


def with_core(top_text, core_text, name):
    """The top with its rxmix_core replaced by the subcircuit name of core_text."""
    core = subckt(core_text, name).group(0).replace(f".subckt {name}", ".subckt rxmix_core", 1)
    old = subckt(top_text, "rxmix_core")
    return top_text[:old.start()] + core + top_text[old.end():]


def with_replica(text, replica, sink):
    """The VB replica MVB and its sink MSB at the given finger counts, each at its own finger width."""
    for device, count in (("MVB", replica), ("MSB", sink)):
        def refinger(match):
            finger = float(match.group(2)) / int(match.group(4))
            return f"{match.group(1)} w={count * finger:g}u l={match.group(3)} ng={count} m=1"

        text, found = re.subn(rf"(?m)^(X{device} .*? sg13_lv_[np]mos) w=(\S+)u l=(\S+) ng=(\d+) m=1", refinger, text)
        if found != 1:
            raise InputError(f"the bias cell has no {device} to resize")
    return text


def candidate_netlist(top_text, candidate_text, name, width, replica, sink):
    """The top with the both-orders core at width per position and the VB replica resized."""
    text = with_core(top_text, candidate_text, name)
    limit_w, limit_ng = even(width)
    half_w, half_ng = even(width / 2)

    def resize(match):
        w, ng = (limit_w, limit_ng) if match.group(1).startswith("MPL") else (half_w, half_ng)
        return f"{match.group(0).split(' w=')[0]} w={w:g}u l=0.13u ng={ng} m=1"

    text, count = re.subn(r"(?m)^X(MPL\d|MP[AB]\d) .*? sg13_lv_pmos w=\S+ l=\S+ ng=\d+ m=1", resize, text)
    if count != 10:
        raise InputError(f"the candidate core holds {count} injector devices, expected 10")
    return with_replica(text, replica, sink)


def tail_devices(netlist):
    """Names of the core's PMOS devices whose drain is XP, as the compare flow finds them."""
    return [f"x{device.name.lower()}" for device in crossing.tail_side(netlist, "rxmix_core").injectors]


def probed(deck, devices):
    """The conv deck with the core's gates, levels and device currents written beside its own data."""
    vectors = ["v(xdut.xcore.glp)", "v(xdut.xcore.gln)", "v(xdut.xcore.gip)", "v(xdut.xcore.gin)",
               "v(xdut.xcore.xp)", "v(xdut.vb)", "v(xdut.vcminj)", "@n.xdut.xcore.xmg1.nsg13_lv_nmos[ids]"]
    vectors += [f"@n.xdut.xcore.{name}.nsg13_lv_pmos[ids]" for name in devices]
    deck, count = re.subn(r"(?m)^(save .*)$", lambda m: m.group(1) + " " + " ".join(vectors), deck)
    if count != 1:
        raise InputError("the conv deck has no save line")
    deck, count = re.subn(r"(?m)^(wrdata conv\.txt .*)$",
                          lambda m: m.group(1) + f"\nwrdata {PROBE_DATA} " + " ".join(vectors), deck)
    if count != 1:
        raise InputError("the conv deck writes no conv.txt")
    return deck, vectors


def crossing_current(path, vectors, devices, lo_ghz, window_ns=10.0, stop_ns=40.0):
    """Switch pair current of the XP side at the switch gates' crossings and between them, and the
    core's levels, over the conv deck's last whole LO periods."""
    data = read_columns(path, vectors)
    # ngspice gives a PMOS's ids as the current out of its drain, an NMOS's as the current into it
    pair = data[vectors[7]] - sum(data[f"@n.xdut.xcore.{name}.nsg13_lv_pmos[ids]"] for name in devices)
    result = crossing.pair_at_crossings(data["time"], pair, data[vectors[0]] - data[vectors[1]], stop_ns * 1e-9,
                                        window_ns * 1e-9, lo_ghz * 1e9)
    keep = data["time"] >= (stop_ns - window_ns) * 1e-9
    gate = data[vectors[2]][keep]
    return {"rising_ma": result["rising_ma"], "falling_ma": result["falling_ma"], "crossing_ma": result["mean_ma"],
            "between_ma": result["between_ma"], "vb": float(data[vectors[5]][keep].mean()),
            "vcminj": float(data[vectors[6]][keep].mean()), "xp": float(data[vectors[4]][keep].mean()),
            "lo_injector_v": float(0.5 * (gate.max() - gate.min()))}


def conv_task(args):
    name, netlist, corner, supply, devices, lo_ghz = args
    folder = FOLDER / name / f"conv_{corner.name}_{supply:g}"
    deck = conv_top_deck((ROOT / "build/bench/conv.spice").read_text(), netlist, corner, supply)
    deck, vectors = probed(deck, devices)
    run = run_deck(deck, folder, "conv.sp")
    figures = conv_figures(run)
    figures.update(crossing_current(run / PROBE_DATA, vectors, devices, lo_ghz))
    return figures


def offset_task(args):
    name, netlist, corner, supply = args
    deck = offset_top_deck((ROOT / "build/bench/offset.spice").read_text(), netlist, corner, supply)
    run = run_deck(deck, FOLDER / name / f"offset_{corner.name}", "offset.sp")
    return {"offset_mv": read_offset(run / "ngspice.out")}


def check_task(args):
    stack, drive, corner, folder, lut = args
    result = injector.simulate(stack, drive, corner, folder)
    result["vb"], result["vcminj"], result["tail"] = drive.vb, drive.vcminj, drive.tail
    table = load_table("sg13_lv_pmos", corner.process, int(corner.temp), lut_dir=lut)
    result["nodes_pf"] = {node: value * 1e12 + stack.wiring(node) for node, value in
                          injector.node_capacitances(table, stack, drive, result).items()}
    return result


def dispatch(task):
    kind, args = task
    return {"conv": conv_task, "offset": offset_task, "check": check_task}[kind](args)


def core_width(width, arrangement):
    """Width of the injector row in fingers, the figure that grows the core."""
    if arrangement == "series":
        return 6 * even(width)[1]
    return 2 * (even(width)[1] + 4 * even(width / 2)[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--widths", default="100,120,150")
    parser.add_argument("--replicas", default="6:6,3:6,2:5",
                        help="VB replica as MVB:MSB finger counts (1 um and 5 um fingers)")
    parser.add_argument("--design", default=str(ROOT / "design/rxmix.toml"))
    parser.add_argument("--tables", action="store_true",
                        help="print the reStructuredText tables of the last run's summary.json and run nothing")
    args = parser.parse_args(argv)

    design = Design(args.design)
    spec = read_spec(ROOT / design.specification)
    if args.tables:
        summary = json.loads((FOLDER / "summary.json").read_text())
        print_rst(summary, spec)
        return 0
    lo_ghz = design.field("signals.lo_ghz")
    predictions = read_sizing(ROOT / "build/sizes/rxmix_predictions.json")
    top_text = (ROOT / "build/netlist/rxmix.spice").read_text()
    drawn = design.field("injector.arrangement", kind=str)
    cores = {arrangement: ("rxmix_core" if arrangement == drawn else f"rxmix_core_{arrangement}")
             for arrangement in ("series", "both_orders")}
    texts = {arrangement: (ROOT / f"build/netlist/{name}.spice").read_text() for arrangement, name in cores.items()}
    FOLDER.mkdir(parents=True, exist_ok=True)

    # the series stack with the replica it was designed with, 30 uA/um
    points = [("series", "series", None, (2, 6))]
    for width in (float(v) for v in args.widths.split(",")):
        for pair in args.replicas.split(","):
            replica, sink = (int(v) for v in pair.split(":"))
            points.append((f"both_w{width:g}_mvb{replica}_msb{sink}", "both_orders", width, (replica, sink)))

    tasks, keys = [], []
    for name, arrangement, width, fingers in points:
        netlist = FOLDER / name / "rxmix.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        if arrangement == "series":
            text = with_replica(with_core(top_text, texts["series"], cores["series"]), *fingers)
        else:
            text = candidate_netlist(top_text, texts["both_orders"], cores["both_orders"], width, *fingers)
        netlist.write_text(text)
        devices = tail_devices(netlist)
        for corner in spec.corners:
            tasks.append(("conv", (name, netlist, corner, corner.vdd, devices, lo_ghz)))
            keys.append((name, "conv", corner.name, corner.vdd))
            tasks.append(("offset", (name, netlist, corner, corner.vdd)))
            keys.append((name, "offset", corner.name, corner.vdd))
        corner = spec.corner(LOW_SUPPLY[0])
        tasks.append(("conv", (name, netlist, corner, LOW_SUPPLY[1], devices, lo_ghz)))
        keys.append((name, "conv", corner.name, LOW_SUPPLY[1]))

    with ProcessPoolExecutor(args.jobs) as pool:
        results = dict(zip(keys, pool.map(dispatch, tasks)))

    # injector checks at the schematic operating point and at the predicted bias levels
    tasks, keys = [], []
    lut = ROOT / "build/lut"
    sizes = read_sizes(ROOT / "design/sizes/rxmix.toml")
    replica_finger = design.field("bias.level_finger_width")
    for name, arrangement, width, fingers in points:
        for corner in spec.corners:
            conv = results[name, "conv", corner.name, corner.vdd]
            row = next(r for r in predictions if r["cell"] == "rxmix_core" and r["corner"] == corner.name
                       and r["supply"] == corner.vdd)
            if arrangement == "series":
                series = sizes["MP1"]["w"]
                stack = injector.Stack(top_w=series, bottom_w=series, limit_w=series, finger_w=FINGER_UM, l=0.13,
                                       internal_pf=design.field("wiring.injector_node_ff") * 1e-3)
            else:
                stack = injector.Stack(top_w=width, bottom_w=width, limit_w=width, finger_w=FINGER_UM, l=0.13,
                                       internal_pf=design.field("wiring.injector_node_ff") * 1e-3,
                                       shared_pf=design.field("wiring.injector_shared_ff") * 1e-3,
                                       arrangement="both_orders")
            replica, sink = fingers
            current = row["bias"]["vb_ua"] * 1e-6 * sink / sizes["MSB"]["ng"]
            predicted_vb = predicted_level(current, replica * replica_finger, corner, lut)
            for source, vb, vcminj, tail in (("schematic", conv["vb"], conv["vcminj"], conv["xp"]),
                                             ("predicted", predicted_vb, row["vcminj"], row["switch_level"])):
                drive = injector.Drive(supply=corner.vdd, tail=tail, vcminj=vcminj, vb=vb,
                                       amplitude=conv["lo_injector_v"], lo_ghz=lo_ghz)
                tasks.append(("check", (stack, drive, corner, FOLDER / name / f"check_{corner.name}_{source}", lut)))
                keys.append((name, "check", corner.name, source))
    with ProcessPoolExecutor(args.jobs) as pool:
        results.update(zip(keys, pool.map(dispatch, tasks)))

    # the sizing resizes the core's loads for the plain core's IF level at the sizing corner; to first
    # order that scales the gain by the ratio of load drops at tt against the series stack
    reference = design.sizing_corner
    series_drop = spec.corner(reference).vdd - results["series", "conv", reference, spec.corner(reference).vdd]["if_cm_v"]
    summary = []
    for name, arrangement, width, fingers in points:
        drop = spec.corner(reference).vdd - results[name, "conv", reference, spec.corner(reference).vdd]["if_cm_v"]
        load_db = 20 * np.log10(series_drop / drop)
        fingers_in_row = core_width(width or 100.0, arrangement)
        base_fingers, base_width = CORE_WIDTH_UM[arrangement]
        entry = {"point": name, "arrangement": arrangement, "width_um": width, "replica_fingers": fingers,
                 "row_fingers": fingers_in_row, "core_width_um": base_width + WIDTH_PER_FINGER_UM * (fingers_in_row - base_fingers),
                 "load_db": float(load_db), "corners": {}}
        for corner in spec.corners:
            item = dict(results[name, "conv", corner.name, corner.vdd])
            item.update(results[name, "offset", corner.name, corner.vdd])
            item["gain_resized_db"] = item["gain_db"] + load_db
            for source in ("schematic", "predicted"):
                check = results[name, "check", corner.name, source]
                item[f"check_{source}"] = {key: check[key] for key in check if key != "accepted"} | \
                    {"accepted": bool(check["accepted"])}
            entry["corners"][corner.name] = item
        entry["low_supply_gain_db"] = results[name, "conv", LOW_SUPPLY[0], LOW_SUPPLY[1]]["gain_db"]
        summary.append(entry)
    (FOLDER / "summary.json").write_text(json.dumps(summary, indent=1, default=float))
    print_table(summary, spec)
    print_rst(summary, spec)
    return 0


def rst_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def point_name(entry):
    if entry["arrangement"] == "series":
        return "series, 100 um"
    replica, sink = entry["replica_fingers"]
    return f"both orders, {entry['width_um']:g} um, {sink * 10 / replica:g} uA/um"


def print_rst(summary, spec):
    """The study's two tables as they stand in the rxmix design notes."""
    rows = []
    for entry in summary:
        tt = entry["corners"]["tt"]
        check = tt["check_schematic"]
        offsets = [entry["corners"][corner.name]["offset_mv"] for corner in spec.corners]
        nodes = check["nodes_pf"]
        inner = max(value for node, value in nodes.items() if node in ("n1", "n2", "na", "nb"))
        shared = nodes.get("ns")
        rows.append([point_name(entry), f"{tt['vb']:.3f} / {tt['check_predicted']['vb']:.3f}",
                     f"{check['charge'] * 1e15:.1f}", f"{check['trough'] / check['peak']:.2f}",
                     f"{check['between'] / check['peak']:.2f}", f"{check['lag_ps']:.1f}",
                     f"{min(offsets):.2f} to {max(offsets):.2f}", f"{inner:.3f}",
                     "none" if shared is None else f"{shared:.3f}", f"{entry['core_width_um']:.0f}",
                     f"{entry['low_supply_gain_db']:.2f}"])
    print(rst_table("Injector study at tt: VB at the schematic operating point and predicted, the check at the "
                    "schematic operating point, and the systematic IF offset over the five corners",
                    ["Point", "VB (V)", "Charge per crossing (fC)", "Trough / peak", "Between / peak", "Lag (ps)",
                     "Systematic offset (mV)", "Nodes between LO devices (pF)", "Limit drain node (pF)",
                     "Core width (um)", "Gain at ff_hot, 1.08 V (dB)"], rows))
    rows = []
    for entry in summary:
        cells = [point_name(entry)]
        for corner in spec.corners:
            item = entry["corners"][corner.name]
            cells.append(f"{item['gain_db']:.2f} / {0.5 * (item['rising_ma'] + item['falling_ma']):.2f}")
        rows.append(cells)
    print(rst_table("Injector study at five corners: rxmix schematic conv gain (dB) and the switch pair's current "
                    "at the crossing, averaged over both crossings (mA)",
                    ["Point"] + [corner.name for corner in spec.corners], rows))


def predicted_level(current, replica_width, corner, lut):
    """VB of a diode replica of replica_width carrying current, from the tables."""
    table = load_table("sg13_lv_pmos", corner.process, int(corner.temp), lut_dir=lut)
    density = current / replica_width
    return corner.vdd - injector.diode_vsg(table, density, 0.13, corner.vdd)


def print_table(summary, spec):
    print(f"# {COMMAND}")
    print("point | corner | VB sch / pred (V) | gain (dB, with resized load) | offset (mV) | pair at crossing rise / fall / "
          "between (mA) | charge (fC) | trough/peak | between/peak | lag (ps) | nodes (pF) | supply (mA)")
    for entry in summary:
        for corner in spec.corners:
            item = entry["corners"][corner.name]
            check = item["check_schematic"]
            nodes = " ".join(f"{k} {v:.3f}" for k, v in check["nodes_pf"].items())
            print(f"{entry['point']} | {corner.name} | {item['vb']:.3f} / {item['check_predicted']['vb']:.3f} "
                  f"| {item['gain_db']:.2f} ({item['gain_resized_db']:.2f}) | {item['offset_mv']:.2f} | {item['rising_ma']:.3f} / "
                  f"{item['falling_ma']:.3f} / {item['between_ma']:.3f} | {check['charge'] * 1e15:.1f} | "
                  f"{check['trough'] / check['peak']:.2f} | {check['between'] / check['peak']:.2f} | "
                  f"{check['lag_ps']:.1f} | {nodes} | {item['idd_ma']:.3f}")
        print(f"{entry['point']} | ff_hot 1.08 V gain {entry['low_supply_gain_db']:.2f} dB | row fingers "
              f"{entry['row_fingers']}, core about {entry['core_width_um']:.0f} um wide | load {entry['load_db']:+.2f} dB")


if __name__ == "__main__":
    sys.exit(main())
