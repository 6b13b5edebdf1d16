import json
import math
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import InputError
from .bench import read_columns, run_deck
from .compare import TOP, TOP_CORE, nominal, read_predictions, top_deck
from .design import Design
from .report import replace_section
from .spec import read_spec
from .spectrum import GRID_POINTS, amplitude, db
from .twotone import LEVELS_DBM, RF_GHZ, SETTLE_NS, WINDOW_NS, timing, twotone_figures

SECTION = "## Linearity"
TOP_BENCH = "build/bench/twotone.spice"
DATA = "twotone.txt"
# zero-volt sources in series with the RF pair's drains, in the core of the schematic
PROBES = {"XMG1": "vpair1", "XMG2": "vpair2"}
# a stage whose input-referred intercept lies within this of the other's shares the intercept
SHARED_DB = 3.0


def register(sub):
    parser = sub.add_parser("linearity", help="two-tone runs of the top beside the transconductor's predicted IIP3")
    parser.add_argument("design", help="design choices, design/rxmix.toml")
    parser.add_argument("--bench", default=TOP_BENCH, help="sign-off two-tone deck")
    parser.add_argument("--merged", default="build/merged/rxmix.spice", help="merged extraction of the top")
    parser.add_argument("--schematic", default="build/netlist/rxmix.spice", help="schematic netlist of the top")
    parser.add_argument("--sizes", default="build/sizes")
    parser.add_argument("--runs", default="build/bench")
    parser.add_argument("--jobs", type=int, default=1)


def corners_to_run(rows):
    """tt and the corner with the lowest predicted transconductor IIP3."""
    if "tt" not in rows:
        raise InputError("no prediction at tt")
    try:
        worst = min(rows, key=lambda name: (rows[name]["iip3_dbm"], name))
    except KeyError as err:
        raise InputError(f"a prediction has no transconductor IIP3 ({err})") from err
    return ["tt"] if worst == "tt" else ["tt", worst]


def probed(netlist_text):
    """The schematic with a zero-volt source in series with the drain of MG1 and of MG2."""
    text = netlist_text
    for instance, source in PROBES.items():
        pattern = re.compile(rf"^({instance})\s+(\S+)(\s.*)$", re.MULTILINE | re.IGNORECASE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise InputError(f"the schematic holds {len(found)} instances {instance}, expected one")
        text = pattern.sub(lambda m: f"{m[1]} {m[2]}_{source}{m[3]}\n{source} {m[2]} {m[2]}_{source} 0", text)
    return text


def with_probes(deck, vectors):
    """The two-tone deck with the probe currents saved and written beside its own columns."""
    lines = deck.split("\n")
    written = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\s*wrdata\s+{re.escape(DATA)}\s", line)]
    if len(written) != 1:
        raise InputError(f"the two-tone deck writes {DATA} {len(written)} times, expected once")
    saved = [k for k, line in enumerate(lines) if re.match(r"(?i)^\s*save\s", line)]
    for k in written + saved:
        lines[k] = lines[k] + " " + " ".join(vectors)
    return "\n".join(lines)


def pair_intercepts(path, levels_dbm=LEVELS_DBM, rf_ghz=RF_GHZ, settle_ns=SETTLE_NS, window_ns=WINDOW_NS,
                    points=GRID_POINTS):
    """IIP3 of the RF pair's differential drain current, by side, at the lower level."""
    names = [f"i(v.xdut.xcore.{source})" for source in PROBES.values()]
    data = read_columns(path, names)
    current = data[names[0]] - data[names[1]]
    _, windows, _ = timing(settle_ns, window_ns)
    start, end = (t * 1e-9 for t in windows[0])
    low, high = (ghz * 1e9 for ghz in rf_ghz)
    tones = {"lower": (low, 2 * low - high), "upper": (high, 2 * high - low)}
    result = {}
    for side, (fundamental, im3) in tones.items():
        ratio = amplitude(data["time"], current, fundamental, start, end, points) / \
            amplitude(data["time"], current, im3, start, end, points)
        result[side] = levels_dbm[0] + db(ratio) / 2
    return result


def setting_part(pair_dbm, total_dbm, shared_db=SHARED_DB):
    """Which part of the chain sets the intercept, from the pair's and the whole chain's IIP3.

    IM3 of cascaded stages adds in amplitude, so 1/A_total^2 = 1/A_pair^2 + 1/A_rest^2, with A the
    input-referred intercept amplitude. Returns the part and the rest's input-referred IIP3 in dBm
    (None where the chain is more linear than the pair, so the later stages cancel part of its IM3).
    """
    for value in (pair_dbm, total_dbm):
        if not math.isfinite(value):
            raise InputError(f"intercept {value} dBm is not a number")
    pair, total = 10 ** (pair_dbm / 10), 10 ** (total_dbm / 10)
    if total >= pair:
        return "pair", None
    rest_dbm = -10 * math.log10(1 / total - 1 / pair)
    if abs(rest_dbm - pair_dbm) <= shared_db:
        return "both", rest_dbm
    return ("pair" if pair_dbm < rest_dbm else "rest"), rest_dbm


def run_corner(args):
    spec, prediction, bench, merged, schematic, folder = args
    corner = spec.corner(prediction["corner"])
    supply = prediction["supply"]
    text = Path(bench).read_text()
    folder = Path(folder)

    run = run_deck(top_deck(text, merged, corner, supply), folder / "merged", "twotone.sp")
    extracted = twotone_figures(run / DATA)

    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "probed.spice"
    copy.write_text(probed(Path(schematic).read_text()))
    vectors = [f"i(v.xdut.xcore.{source})" for source in PROBES.values()]
    run = run_deck(with_probes(top_deck(text, copy, corner, supply), vectors), folder / "schematic", "twotone.sp")
    drawn = twotone_figures(run / DATA)
    pair = pair_intercepts(run / DATA)

    row = {"corner": corner.name, "predicted_dbm": prediction["iip3_dbm"], "pair_dbm": pair}
    for name, figures in (("schematic", drawn), ("merged", extracted)):
        row[f"{name}_dbm"] = {side: figures[f"iip3_{side}_dbm"] for side in ("lower", "upper")}
        row[f"{name}_slope"] = {side: figures[f"im3_slope_{side}"] for side in ("lower", "upper")}
    parts = {side: setting_part(pair[side], drawn[f"iip3_{side}_dbm"]) for side in ("lower", "upper")}
    row["setting"] = {side: part for side, (part, _) in parts.items()}
    row["rest_dbm"] = {side: rest for side, (_, rest) in parts.items()}
    return row


def linearity(design_path, bench, merged, schematic, sizes, runs, jobs=1):
    design = Design(design_path)
    spec = read_spec(design.specification)
    rows = nominal(read_predictions(sizes), spec, TOP_CORE)
    for path, make in ((bench, "benches"), (merged, "extract"), (schematic, "netlist")):
        if not Path(path).is_file():
            raise InputError(f"{path}: missing; run make {make} first")
    tasks = [(spec, rows[name], bench, merged, schematic, Path(runs) / f"twotone_{TOP}_{name}")
             for name in corners_to_run(rows)]
    if jobs <= 1:
        return [run_corner(task) for task in tasks]
    with ProcessPoolExecutor(min(jobs, len(tasks))) as pool:
        return list(pool.map(run_corner, tasks))


WORDS = {"pair": "the RF pair", "rest": "the switches and the loads at the IF level",
         "both": "the RF pair and the switches with the loads together"}


def section(result, command):
    lines = [SECTION, "",
             f"Made by `{command}`: the sign-off two-tone deck on the merged extraction of the top and on its "
             "schematic, at tt and at the corner with the lowest predicted transconductor IIP3. The "
             "transconductor IIP3 is the prediction from the tables for the RF pair with an ideal tail. The "
             "pair's IIP3 in the running top is taken from the IM3 of the pair's differential drain current "
             "at 5.19 and 5.22 GHz in the schematic run, against the same available input power. The rest of "
             "the chain is found from the cascade rule 1/A^2 = 1/A_pair^2 + 1/A_rest^2 on the schematic's "
             f"figures, and a part whose intercept lies within {SHARED_DB:g} dB of the other's shares it.", "",
             "| Corner | Transconductor predicted (dBm) | Pair in the top, lower / upper (dBm) | "
             "Schematic at IF, lower / upper (dBm) | Merged at IF, lower / upper (dBm) | "
             "Merged IM3 slope, lower / upper | Rest of the chain, lower / upper (dBm) | Set by |",
             "|---|---|---|---|---|---|---|---|"]

    def pair_of(values, fmt="{:.2f}"):
        return " / ".join("-" if values[side] is None else fmt.format(values[side]) for side in ("lower", "upper"))

    for row in result:
        setting = row["setting"]
        words = WORDS[setting["lower"]] if setting["lower"] == setting["upper"] else \
            f"lower: {WORDS[setting['lower']]}, upper: {WORDS[setting['upper']]}"
        lines.append(f"| {row['corner']} | {row['predicted_dbm']:.2f} | {pair_of(row['pair_dbm'])} | "
                     f"{pair_of(row['schematic_dbm'])} | {pair_of(row['merged_dbm'])} | "
                     f"{pair_of(row['merged_slope'], '{:.3f}')} | {pair_of(row['rest_dbm'])} | {words} |")
    return "\n".join(lines) + "\n"


def run(args):
    result = linearity(args.design, args.bench, args.merged, args.schematic, args.sizes, args.runs, args.jobs)
    sizes = Path(args.sizes)
    (sizes / "rxmix_linearity.json").write_text(json.dumps(result, indent=1))
    replace_section(sizes / "rxmix_report.md", SECTION, section(result, f"ascsize linearity {args.design}"))
    for row in result:
        print(f"ascsize linearity: {row['corner']}: predicted {row['predicted_dbm']:.2f} dBm, "
              f"merged {row['merged_dbm']['lower']:.2f} / {row['merged_dbm']['upper']:.2f} dBm, "
              f"set by {row['setting']['lower']} / {row['setting']['upper']}")
    return 0
