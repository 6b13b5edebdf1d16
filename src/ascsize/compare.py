import json
import re
from pathlib import Path

from . import InputError
from .bench import conv_deck, conv_figures, run_deck
from .design import Design
from .spec import read_spec

SECTION = "## Prediction against the conv bench"
TOLERANCE_DB = 1.0


def register(sub):
    parser = sub.add_parser("compare", help="run the conv bench on a schematic netlist and set it beside the prediction")
    parser.add_argument("design", help="design choices, design/rxmix.toml")
    parser.add_argument("--netlist", default="build/netlist/rxmix_core_plain.spice")
    parser.add_argument("--cell", default="rxmix_core_plain")
    parser.add_argument("--sizes", default="build/sizes")
    parser.add_argument("--runs", default="build/bench")


def read_predictions(folder):
    path = Path(folder) / "rxmix_predictions.json"
    if not path.is_file():
        raise InputError(f"{path}: missing; run ascsize size first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise InputError(f"{path}: garbled ({err})") from err


def nominal(predictions, spec):
    """Predictions at each corner's own supply, by corner."""
    rows = {}
    for row in predictions:
        try:
            if row["supply"] == spec.corner(row["corner"]).vdd:
                rows[row["corner"]] = row
        except (KeyError, TypeError) as err:
            raise InputError(f"prediction entry without corner or supply: {row!r}") from err
    return rows


def worst_corner(rows, sizing_corner):
    """The corner with the lowest predicted gain other than the sizing corner."""
    others = {name: row for name, row in rows.items() if name != sizing_corner}
    if not others:
        raise InputError("no corner besides the sizing corner was predicted")
    return min(others, key=lambda name: (others[name]["gain_db"], name))


def simulate(design, spec, prediction, netlist, cell, folder):
    corner = spec.corner(prediction["corner"])
    bias = {"VTAIL": prediction["vtail"], "VCMRF": prediction["vcmrf"], "VCMLO": prediction["vcmlo"]}
    deck = conv_deck(netlist, cell, corner, prediction["supply"], bias,
                     rf_ghz=design.field("signals.rf_ghz"), lo_ghz=design.field("signals.lo_ghz"),
                     source_ohm=design.field("signals.source_ohm"),
                     lo_open_circuit=design.field("signals.lo_open_circuit_v"),
                     load_pf=design.field("signals.if_load_pf"))
    run = run_deck(deck, folder)
    return conv_figures(run / "conv.txt", rf_ghz=design.field("signals.rf_ghz"),
                        lo_ghz=design.field("signals.lo_ghz"))


def compare(design_path, netlist, cell, sizes, runs):
    design = Design(design_path)
    spec = read_spec(design.specification)
    rows = nominal(read_predictions(sizes), spec)
    if design.sizing_corner not in rows:
        raise InputError(f"no prediction at the sizing corner {design.sizing_corner}")
    if not Path(netlist).is_file():
        raise InputError(f"{netlist}: missing; run make netlist first")
    result = []
    for name in (design.sizing_corner, worst_corner(rows, design.sizing_corner)):
        figures = simulate(design, spec, rows[name], netlist, cell, Path(runs) / f"conv_{cell}_{name}")
        result.append({
            "corner": name, "netlist": str(netlist),
            "predicted_gain_db": rows[name]["gain_db"], "simulated_gain_db": figures["gain_db"],
            "predicted_current_ma": rows[name]["current_ma"], "simulated_current_ma": figures["idd_ma"],
        })
    return result


def section(result, command):
    lines = [SECTION, "",
             f"Made by `{command}`: the conv bench (RF -30 dBm at the pins' 50 ohm source, LO 0 dBm, "
             "40 ns, Fourier over the last 10 ns on 8192 points) on the schematic netlist, with the "
             "predicted VTAIL, VCMRF and VCMLO as ideal bench sources. A gain miss of more than "
             f"{TOLERANCE_DB:g} dB is a listed miss.", "",
             "| Corner | Predicted gain (dB) | Simulated gain (dB) | Difference (dB) | "
             "Predicted current (mA) | Simulated current (mA) |", "|---|---|---|---|---|---|"]
    for row in result:
        difference = row["predicted_gain_db"] - row["simulated_gain_db"]
        flag = " MISS" if abs(difference) > TOLERANCE_DB else ""
        lines.append(f"| {row['corner']} | {row['predicted_gain_db']:.2f} | {row['simulated_gain_db']:.2f} | "
                     f"{difference:+.2f}{flag} | {row['predicted_current_ma']:.2f} | {row['simulated_current_ma']:.2f} |")
    return "\n".join(lines) + "\n"


def run(args):
    result = compare(args.design, args.netlist, args.cell, args.sizes, args.runs)
    sizes = Path(args.sizes)
    (sizes / "rxmix_compare.json").write_text(json.dumps(result, indent=1))
    report = sizes / "rxmix_report.md"
    text = report.read_text() if report.is_file() else ""
    text = re.sub(rf"\n{re.escape(SECTION)}.*?(?=\n## |\Z)", "", text, flags=re.DOTALL).rstrip("\n")
    command = f"ascsize compare {args.design} --netlist {args.netlist}"
    report.write_text(text + "\n\n" + section(result, command))
    for row in result:
        print(f"ascsize compare: {row['corner']}: predicted {row['predicted_gain_db']:.2f} dB, "
              f"simulated {row['simulated_gain_db']:.2f} dB")
    return 0
