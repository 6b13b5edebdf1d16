import json
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import InputError, crossing
from .bench import bias_ports, conv_deck, conv_figures, corner_libraries, run_deck
from .measure import conv as top_conv
from .design import Design
from .report import read_sizing, replace_section
from .spec import read_spec, supply_range

SECTION = "## Prediction against the conv bench"
CROSSING_SECTION = "## Switch pair current at the crossing"
MERGED_SECTION = "## Prediction against the conv bench after extraction"
TOLERANCE_DB = 1.0
# the LO at both kinds of gate
SWITCH_GATE = "v(xdut.glp)"
INJECTOR_GATE = "v(xdut.gip)"
TOP = "rxmix"
# the top holds rxmix_core, whose prediction it carries with the bias cell's current added
TOP_CORE = "rxmix_core"
TOP_BENCH = "build/bench/conv.spice"
CORES = ("rxmix_core_plain", "rxmix_core")


def register(sub):
    parser = sub.add_parser("compare", help="run the conv bench on schematic netlists and set it beside the prediction")
    parser.add_argument("design", help="design choices, design/rxmix.toml")
    parser.add_argument("--cell", action="append", dest="cells",
                        help="cell to compare (repeatable); default rxmix_core_plain, rxmix_core, rxmix and "
                        "every other core that has predictions and a netlist")
    parser.add_argument("--netlists", help="folder of the netlists; default build/netlist, or build/merged "
                        "with --extracted")
    parser.add_argument("--extracted", action="store_true",
                        help="run on the merged extraction and set it beside the gain with the layout's wiring")
    parser.add_argument("--bench", default=TOP_BENCH, help="conv deck of the top, for --cell rxmix")
    parser.add_argument("--sizes", default="build/sizes")
    parser.add_argument("--runs", default="build/bench")
    parser.add_argument("--supply", type=float, action="append", dest="supplies",
                        help="supply (V) at which every corner runs, repeatable; default each corner's own")
    parser.add_argument("--supply-ends", action="store_true",
                        help="each corner's own supply and both ends of the specification's supply range")
    parser.add_argument("--jobs", type=int, default=1)


def read_predictions(folder):
    return read_sizing(Path(folder) / "rxmix_predictions.json")


def nominal(predictions, spec, cell):
    """Predictions of one cell at each corner's own supply, by corner."""
    return at_supply(predictions, spec, cell)


def at_supply(predictions, spec, cell, supply=None):
    """Predictions of one cell at one supply, or at each corner's own supply for None, by corner."""
    rows = {}
    for row in predictions:
        try:
            wanted = spec.corner(row["corner"]).vdd if supply is None else supply
            if row["cell"] == cell and abs(row["supply"] - wanted) < 1e-9:
                rows[row["corner"]] = row
        except (KeyError, TypeError) as err:
            raise InputError(f"prediction entry without cell, corner or supply: {row!r}") from err
    if not rows:
        raise InputError(f"no predictions for {cell}" + ("" if supply is None else f" at {supply:g} V"))
    return rows


def run_folder(runs, kind, cell, corner, supply, extracted):
    """Run folder of one bench, named by the supply where it is not the corner's own."""
    name = f"{kind}_{'merged_' if extracted else ''}{cell}_{corner.name}"
    if supply is not None and abs(supply - corner.vdd) > 1e-9:
        name += f"_{supply:g}"
    return Path(runs) / name


def simulate(design, spec, prediction, netlist, cell, folder, extracted=False):
    corner = spec.corner(prediction["corner"])
    bias = {name: prediction[name.lower()] for name in bias_ports(cell)}
    # Magic names the extracted devices its own way, so only nets are probed there
    probes = [SWITCH_GATE]
    side = None
    if not extracted:
        side = crossing.tail_side(netlist, cell)
        probes += [probe for probe in side.probes if probe not in probes]
        if "injector_ma" in prediction and not side.injectors:
            raise InputError(f"{netlist}: {cell} has an injector prediction but no injector device at "
                             f"{crossing.TAIL_NODE}")
    if "injector_ma" in prediction:
        probes.append(INJECTOR_GATE)
    deck = conv_deck(netlist, cell, corner, prediction["supply"], bias,
                     rf_ghz=design.field("signals.rf_ghz"), lo_ghz=design.field("signals.lo_ghz"),
                     source_ohm=design.field("signals.source_ohm"),
                     lo_open_circuit=design.field("signals.lo_open_circuit_v"),
                     load_pf=design.field("signals.if_load_pf"), probes=probes)
    run = run_deck(deck, folder)
    figures = conv_figures(run / "conv.txt", rf_ghz=design.field("signals.rf_ghz"),
                           lo_ghz=design.field("signals.lo_ghz"), probes=probes)
    if side:
        figures["crossing"] = crossing.figures(run / "conv.txt", side, design.field("signals.lo_ghz"))
    return figures


def entry(design, spec, prediction, netlist, cell, folder, extracted=False):
    figures = simulate(design, spec, prediction, netlist, cell, folder, extracted)
    row = {
        "cell": cell, "corner": prediction["corner"], "supply": prediction["supply"], "netlist": str(netlist),
        "predicted_gain_db": prediction["gain_db" if extracted else "schematic_gain_db"],
        "simulated_gain_db": figures["gain_db"],
        "predicted_current_ma": prediction["current_ma"], "simulated_current_ma": figures["idd_ma"],
        "predicted_lo_gate_v": prediction["lo_gate_v"], "simulated_lo_gate_v": swing(figures[SWITCH_GATE]),
    }
    if INJECTOR_GATE in figures:
        row.update(predicted_lo_injector_v=prediction["lo_injector_v"],
                   simulated_lo_injector_v=swing(figures[INJECTOR_GATE]))
    pair = figures.get("crossing")
    if pair:
        row.update(injector_devices=pair["injectors"], crossing_rising_ma=pair["rising_ma"],
                   crossing_falling_ma=pair["falling_ma"], crossing_ma=pair["mean_ma"],
                   between_crossings_ma=pair["between_ma"], crossing_periods=pair["periods"])
    if pair and "injector_ma" in prediction:
        if not pair["injector_mean_ma"] > 0:
            raise InputError(f"{folder}: the injector's mean drain current {pair['injector_mean_ma']:g} mA "
                             "is not positive")
        row.update(predicted_injector_ma=prediction["injector_ma"], simulated_injector_ma=pair["injector_mean_ma"],
                   predicted_injector_peak_ma=prediction["injector_peak_ma"],
                   simulated_injector_peak_ma=pair["injector_peak_ma"])
    return row


def top_deck(bench_text, netlist, corner, supply):
    """The sign-off conv deck with its own cells and hand-run models replaced by a netlist and a corner."""
    text = re.sub(r"(?ims)^\.subckt\b.*?^\.ends\b[^\n]*\n", "", bench_text)
    if re.search(r"(?im)^\.subckt\b", text):
        raise InputError("a subcircuit of the conv deck has no .ends")
    text = re.sub(r"(?im)^\.lib\s.*\n", "", text)
    text, count = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*\n", "", text)
    if count != 1:
        raise InputError(f"the conv deck sets vdd {count} times, expected once")
    lines = text.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise InputError("the conv deck does not end with .end")
    return "\n".join(lines[:-1] + [f".include {Path(netlist).resolve()}", corner_libraries(corner),
                                     f".param vdd={supply:g}", ".end"]) + "\n"


def top_entry(spec, prediction, netlist, bench, folder, extracted=False):
    corner = spec.corner(prediction["corner"])
    deck = top_deck(Path(bench).read_text(), netlist, corner, prediction["supply"])
    figures = top_conv(run_deck(deck, folder, "conv.sp"))
    return {
        "cell": TOP, "corner": prediction["corner"], "supply": prediction["supply"], "netlist": str(netlist),
        "predicted_gain_db": prediction["gain_db" if extracted else "schematic_gain_db"],
        "simulated_gain_db": figures["gain_db"],
        "predicted_current_ma": prediction["supply_ma"], "simulated_current_ma": figures["idd_ma"],
    }


def run_tasks(function, tasks, jobs):
    if jobs <= 1:
        return [function(task) for task in tasks]
    with ProcessPoolExecutor(min(jobs, len(tasks))) as pool:
        return list(pool.map(function, tasks))


def _top_task(args):
    return top_entry(*args)


def compare_top(design_path, netlists, sizes, runs, bench, jobs=1, extracted=False, supplies=(None,)):
    """The sign-off conv deck of the top at every corner, beside the core's prediction."""
    design = Design(design_path)
    spec = read_spec(design.specification)
    predictions = read_predictions(sizes)
    netlist = Path(netlists) / f"{TOP}.spice"
    if not netlist.is_file():
        raise InputError(f"{netlist}: missing; run make {'extract' if extracted else 'netlist'} first")
    if not Path(bench).is_file():
        raise InputError(f"{bench}: missing; run make benches first")
    tasks = []
    for supply in supplies:
        rows = at_supply(predictions, spec, TOP_CORE, supply)
        for corner in spec.corners:
            if corner.name not in rows:
                raise InputError(f"no prediction of {TOP_CORE} at {corner.name}{where(supply)}")
            folder = run_folder(runs, "conv", TOP, corner, supply, extracted)
            tasks.append((spec, rows[corner.name], netlist, bench, folder, extracted))
    return run_tasks(_top_task, tasks, jobs)


def swing(probe):
    """Peak differential LO of a gate pair, from the swing of one side."""
    return probe["max"] - probe["min"]


def _task(args):
    return entry(*args)


def where(supply):
    return "" if supply is None else f", {supply:g} V"


def compare(design_path, netlists, cells, sizes, runs, jobs=1, extracted=False, supplies=(None,)):
    """The conv bench of each cell at every corner of the specification, beside its prediction.

    supplies lists the supplies to run at, None standing for each corner's own.
    """
    design = Design(design_path)
    spec = read_spec(design.specification)
    predictions = read_predictions(sizes)
    tasks = []
    for cell in cells:
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise InputError(f"{netlist}: missing; run make {'extract' if extracted else 'netlist'} first")
        for supply in supplies:
            rows = at_supply(predictions, spec, cell, supply)
            for corner in spec.corners:
                if corner.name not in rows:
                    raise InputError(f"no prediction of {cell} at {corner.name}{where(supply)}")
                folder = run_folder(runs, "conv", cell, corner, supply, extracted)
                tasks.append((design, spec, rows[corner.name], netlist, cell, folder, extracted))
    return run_tasks(_task, tasks, jobs)


def section(result, command, extracted=False):
    if extracted:
        lines = [MERGED_SECTION, "",
                 f"Made by `{command}`: the conv bench as below, at the supply of each row, on the merged "
                 "extraction in build/merged, "
                 "against the gain with the layout's wiring. Magic names the extracted devices its own way, "
                 "so the injector's current is not probed here. The rxmix rows run sign-off's own conv deck "
                 "on the merged top with its bias cell.", ""]
    else:
        lines = [SECTION, "",
                 f"Made by `{command}`: the conv bench (RF -30 dBm at the pins' 50 ohm source, LO 0 dBm, "
                 "40 ns, Fourier over the last 10 ns on 8192 points) on the schematic netlists at the supply of "
                 "each row, with the bias predicted for that supply as ideal bench sources, against the "
                 "schematic gain. A gain miss of more than "
                 f"{TOLERANCE_DB:g} dB is a listed miss. The injector current is the summed drain current "
                 "of the injector devices whose drain is XP (MP1 in the series arrangement) over the same "
                 "window. The rxmix rows run sign-off's own "
                 f"conv deck ({TOP_BENCH}) on the top with its bias cell, against the prediction of "
                 "rxmix_core at the bias cell's predicted levels, and its current is the summed supply "
                 "current of VDDM and VDDB.", ""]
    lines += [
             "| Cell | Corner | Supply (V) | Predicted gain (dB) | Simulated gain (dB) | Difference (dB) | "
             "Predicted current (mA) | Simulated current (mA) | Injector predicted / simulated (mA) | "
             "Injector peak predicted / simulated (mA) | LO at switch gates predicted / simulated (V pk diff) | "
             "LO at injector gates predicted / simulated (V pk diff) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in result:
        difference = row["predicted_gain_db"] - row["simulated_gain_db"]
        flag = " MISS" if abs(difference) > TOLERANCE_DB else ""
        if row["cell"] == TOP:
            lines.append(f"| {row['cell']} | {row['corner']} | {row['supply']:g} | {row['predicted_gain_db']:.2f} | "
                         f"{row['simulated_gain_db']:.2f} | {difference:+.2f}{flag} | "
                         f"{row['predicted_current_ma']:.2f} | {row['simulated_current_ma']:.2f} | | | | |")
            continue
        injector = peak = injector_gate = ""
        if "simulated_injector_ma" in row:
            injector = f"{row['predicted_injector_ma']:.3f} / {row['simulated_injector_ma']:.3f}"
            peak = f"{row['predicted_injector_peak_ma']:.3f} / {row['simulated_injector_peak_ma']:.3f}"
        if "simulated_lo_injector_v" in row:
            injector_gate = f"{row['predicted_lo_injector_v']:.3f} / {row['simulated_lo_injector_v']:.3f}"
        switch_gate = f"{row['predicted_lo_gate_v']:.3f} / {row['simulated_lo_gate_v']:.3f}"
        lines.append(f"| {row['cell']} | {row['corner']} | {row['supply']:g} | {row['predicted_gain_db']:.2f} | "
                     f"{row['simulated_gain_db']:.2f} | {difference:+.2f}{flag} | "
                     f"{row['predicted_current_ma']:.2f} | {row['simulated_current_ma']:.2f} | {injector} | {peak} | "
                     f"{switch_gate} | {injector_gate} |")
    return "\n".join(lines) + "\n"


def default_cells(predictions, netlists, extracted=False):
    """The two cores and the top, then every other cell that has predictions and a netlist."""
    named = []
    for row in predictions:
        cell = row.get("cell") if isinstance(row, dict) else None
        if not isinstance(cell, str):
            raise InputError(f"prediction entry without cell: {row!r}")
        if cell not in CORES and cell not in named:
            named.append(cell)
    cells = [*CORES, TOP]
    for cell in named:
        # study cells are drawn as schematics only
        if extracted and not (Path(netlists) / f"{cell}.spice").is_file():
            print(f"ascsize compare: {cell} has no netlist in {netlists}, left out")
            continue
        cells.append(cell)
    for netlist in sorted(Path(netlists).glob("rxmix_core*.spice")):
        if netlist.stem not in cells:
            print(f"ascsize compare: {netlist} has no predictions, left out")
    return cells


def crossing_section(result, command):
    rows = [row for row in result if "crossing_ma" in row]
    periods = "/".join(str(count) for count in sorted({row["crossing_periods"] for row in rows}))
    lines = [CROSSING_SECTION, "",
             f"Made by `{command}`, from the same schematic conv runs. The switch pair's current is I(MG1) "
             f"less the summed drain currents of the PMOS devices whose drain is {crossing.TAIL_NODE}, found "
             "in each cell's netlist. It is interpolated at every zero crossing of v(GLP) - v(GLN) over the "
             f"last {periods} whole LO periods of the run and averaged over the rising and the falling "
             "crossings apart. Between crossings is its mean at the midpoints of consecutive crossings. "
             "The merged extraction renames devices, so this figure is never taken from it.", "",
             "| Cell | Corner | Supply (V) | Injector devices at XP | Rising crossing (mA) | Falling crossing (mA) | "
             "Mean at the crossing (mA) | Between crossings (mA) |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        devices = ", ".join(row["injector_devices"]) or "none"
        lines.append(f"| {row['cell']} | {row['corner']} | {row['supply']:g} | {devices} | "
                     f"{row['crossing_rising_ma']:.3f} | "
                     f"{row['crossing_falling_ma']:.3f} | {row['crossing_ma']:.3f} | "
                     f"{row['between_crossings_ma']:.3f} |")
    return "\n".join(lines) + "\n"


def run_supplies(design_path, supplies, ends):
    """The supplies that compare runs at, None standing for each corner's own."""
    chosen = list(supplies or [])
    if ends:
        chosen = [None, *supply_range(read_spec(Design(design_path).specification)), *chosen]
    for supply in chosen:
        if supply is not None and not supply > 0:
            raise InputError(f"supply {supply:g} V is not positive")
    unique = []
    for supply in chosen or [None]:
        if supply not in unique:
            unique.append(supply)
    return unique


def run(args):
    netlists = args.netlists or ("build/merged" if args.extracted else "build/netlist")
    cells = args.cells or default_cells(read_predictions(args.sizes), netlists, args.extracted)
    supplies = run_supplies(args.design, args.supplies, args.supply_ends)
    result = []
    if TOP in cells:
        result += compare_top(args.design, netlists, args.sizes, args.runs, args.bench, args.jobs, args.extracted,
                              supplies)
    cores = [cell for cell in cells if cell != TOP]
    if cores:
        result += compare(args.design, netlists, cores, args.sizes, args.runs, args.jobs, args.extracted, supplies)
    sizes = Path(args.sizes)
    name = "rxmix_compare_merged.json" if args.extracted else "rxmix_compare.json"
    (sizes / name).write_text(json.dumps(result, indent=1))
    title = MERGED_SECTION if args.extracted else SECTION
    command = (f"ascsize compare {args.design} " + ("--extracted " if args.extracted else "")
               + ("--supply-ends " if args.supply_ends else "")
               + "".join(f"--supply {supply:g} " for supply in args.supplies or [])
               + " ".join(f"--cell {cell}" for cell in cells))
    replace_section(sizes / "rxmix_report.md", title, section(result, command, args.extracted))
    if any("crossing_ma" in row for row in result):
        replace_section(sizes / "rxmix_report.md", CROSSING_SECTION, crossing_section(result, command))
    for row in result:
        print(f"ascsize compare: {row['cell']} {row['corner']} {row['supply']:g} V: "
              f"predicted {row['predicted_gain_db']:.2f} dB, "
              f"simulated {row['simulated_gain_db']:.2f} dB")
    return 0
