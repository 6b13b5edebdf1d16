import json
import os
from pathlib import Path

from . import offset
from .bias import RSIL_SEGMENTS
from .core import CoreModel
from .design import Design
from .injector import BETWEEN_LIMIT, INTERNAL_LIMIT_PF, STOP_NS
from .report import judge, limit_text
from .sizes import write_sizes
from .spec import read_spec


def register(sub):
    parser = sub.add_parser("size", help="size rxmix from the specification and the tables")
    parser.add_argument("design", help="design choices, design/rxmix.toml")
    parser.add_argument("--strict", action="store_true", help="exit 1 on a predicted miss")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--out", default="build/sizes")
    parser.add_argument("--runs", default="build/runs/size", help="run folders of the injector transients")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)


def report(model, predictions, design_path, tail_rows, offset_prediction=None):
    from .supply import section as tail_section
    spec = model.spec
    lines = ["# rxmix sizing report", "",
             f"Written by `ascsize size {design_path}` from the tables in {model.lut_dir}. "
             "Figures are predictions from the tables and from the injector transients, not simulations "
             "of the cells; the rows are judged by sign-off.",
             "", "## Sizes", "", "| Device | Kind | w (um) | wf (um) | ng | l (um) |", "|---|---|---|---|---|---|"]
    for name, entry in model.sizes.items():
        lines.append(f"| {name} | {entry['kind']} | {entry['w']:g} | {entry.get('wf', '')} | "
                     f"{entry.get('ng', '')} | {entry['l']:g} |")
    misses = []
    predictions = ordered(model, predictions)
    nominal = [p for p in predictions if p.supply == spec.corner(p.corner).vdd]
    rows = [("gain", "gain_db", "dB"), ("iip3", "iip3_dbm", "dBm"), ("s11", "s11_db", "dB"),
            ("nf_ssb", "nf_white_db", "dB"), ("current", "supply_ma", "mA")]
    lines += ["", "## Rows at 1.2 V", "",
              "Current is the supply current of the core and the bias cell together. The noise figure is the "
              "white-noise floor (source, termination, transconductor, switches at the crossing and "
              "loads) without flicker noise and without the injectors' own noise, so it can only read low.", "",
              "| Cell | Corner | Row | Predicted | Limit | Margin |", "|---|---|---|---|---|---|"]
    for p in nominal:
        cell = p.values["cell"]
        for name, key, unit in rows:
            row = spec.rows.get(name)
            if row is not None and row.corners and p.corner not in row.corners:
                continue
            margin = judge(row, p.values[key])
            mark = ""
            if margin is not None and margin < 0:
                mark = " MISS"
                misses.append(f"{cell}: {name} at {p.corner}: {p.values[key]:.2f} {unit}")
            lines.append(f"| {cell} | {p.corner} | {name} | {p.values[key]:.2f} {unit} | {limit_text(row)} | "
                         f"{'' if margin is None else f'{margin:.2f}'}{mark} |")
    wiring = model.design.field("wiring.switch_source_ff")
    lines += ["", "## Gain and its losses", "",
              f"The gain carries the layout's wiring ({wiring:g} fF on each switch-source node, "
              f"{model.design.field('wiring.injector_drain_ff'):g} fF more in rxmix_core, "
              f"{model.design.field('wiring.rf_gate_ff'):g} fF on each RF gate); the schematic gain "
              "leaves it out and is the figure compared with the conv bench on the schematic netlists. Each "
              "core is given at every supply that the sizing runs, with the bias, the injector check and the "
              "levels of that supply. The switch-source node is settled over an LO period against its own "
              "capacitance. The output loss is the quad's IF output conductance, averaged over that period, in "
              "parallel with the loads, and the IF pole of the loads against the IF load and the switches' "
              "drains. The drain loss is the RF current that the switches do not take from the switch-source "
              "node because their drain conductance works against the IF nodes at RF, most at the LO peaks "
              "where a switch reaches triode at the low supply. Node, drain and output losses are those of the "
              "gain with wiring.", "",
              "| Cell | Corner | Supply (V) | Ideal (dB) | Switch-source node (dB) | Node (pF) | "
              "LO at switch gates (V pk diff) | Switching (dB) | Drains (dB) | Quad (mS) | Output (dB) | "
              "RF coupling (dB) | Gain (dB) | Schematic gain (dB) | gm/ID of MG |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in predictions:
        v = p.values
        lines.append(f"| {v['cell']} | {p.corner} | {p.supply:g} | {v['gain_ideal_db']:.2f} | "
                     f"{v['gain_node_db']:.2f} | {v['node_pf']:.3f} | {v['lo_gate_v']:.3f} | "
                     f"{v['gain_switching_db']:.2f} | {v['gain_drain_db']:.2f} | {v['quad_conductance_ms']:.2f} | "
                     f"{v['gain_output_db']:.2f} | {v['gain_coupling_db']:.2f} | {v['gain_db']:.2f} | "
                     f"{v['schematic_gain_db']:.2f} | {v['gmid_mg']:.1f} |")
    margin = model.design.field("headroom.saturation_margin")
    switch_floor = model.design.field("headroom.low_supply_switch_margin", positive=False)
    lines += ["", "## Headroom", "",
              f"Saturation margins are VDS - VDSAT in volts; the design asks for {margin:g} V at the nominal "
              "supply. The switch margin is taken with one switch carrying its pair's whole current, less the "
              "injector's current between crossings in rxmix_core. Below the nominal supply a switch may sit "
              f"down to {switch_floor:g} V, in triode at the LO peak where it is fully on. MG's drain is the "
              "switch-source node's mean over an LO period, solved phase by phase, and MG must stay saturated "
              "there, as MT must. At the LO crossings the node falls to the replica's switch level and MG sits "
              "in triode, where the commutation gives its current no weight; that margin is given beside it.", "",
              "| Cell | Corner | Supply (V) | Tail current (mA) | Load drop (V) | IF level (V) | VTAIL (V) | "
              "VCMRF (V) | VCMLO (V) | MG drain (V) | MT margin | MG margin | MS margin | MG at the crossings |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in predictions:
        v = p.values
        flags = []
        low_supply = p.supply < spec.corner(p.corner).vdd
        for key in ("margin_mt", "margin_mg", "margin_ms"):
            flag = f"{v[key]:.3f}"
            floor = switch_floor if key == "margin_ms" and low_supply else 0.0
            if v[key] < floor:
                flag += " MISS"
                misses.append(f"{v['cell']}: {key[7:].upper()} out of saturation at {p.corner}, {p.supply:g} V")
            elif v[key] < 0:
                flag += " (triode at the LO peak)"
            flags.append(flag)
        flags.append(f"{v['margin_mg_crossing']:.3f}")
        lines.append(f"| {v['cell']} | {p.corner} | {p.supply:g} | {v['current_ma']:.2f} | {v['load_drop']:.3f} | "
                     f"{v['if_level']:.3f} | {v['vtail']:.3f} | {v['vcmrf']:.3f} | {v['vcmlo']:.3f} | "
                     f"{v['mg_drain']:.3f} | " + " | ".join(flags) + " |")
    text, bias_misses = bias_section(model, predictions)
    lines += text
    misses += bias_misses
    text, injector_misses = injector_section(model)
    lines += text
    misses += injector_misses
    text, tail_misses = tail_section(model, tail_rows)
    lines += text
    misses += tail_misses
    if offset_prediction is not None:
        text, offset_misses = offset.report_lines(offset_prediction)
        lines += [""] + text
        misses += offset_misses
    lines += ["", "## Predicted misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    return "\n".join(lines) + "\n", misses


def ordered(model, predictions):
    """Predictions by cell, then corner in the specification's order, then supply."""
    cells = {cell: index for index, cell in enumerate(model.cells)}
    corners = {corner.name: index for index, corner in enumerate(model.spec.corners)}
    return sorted(predictions, key=lambda p: (cells.get(p.values["cell"], len(cells)), corners[p.corner], p.supply))


def bias_section(model, predictions):
    bias = model.bias
    ref = model.reference
    lines = ["", "## Bias cell", "",
             f"The reference is a beta multiplier of MRN1 ({bias.mrn1.ng} fingers) and MRN2 "
             f"({bias.mrn2.ng} fingers), L = {bias.mrn1.l:g} um, at a unit current I0 of "
             f"{bias.unit * 1e6:.2f} uA at {ref.name}. Its resistor of {bias.reference_total:.0f} ohm is "
             f"{bias.share:.0%} rsil ({RSIL_SEGMENTS} segments of {bias.rsil.w:g} x {bias.rsil.l:g} um) and the "
             f"rest rppd ({bias.rppd.w:g} x {bias.rppd.l:g} um), the share with the flattest load drop over "
             f"the corners (largest over smallest {bias.drop_spread:.3f}). The core's tail is "
             f"{bias.tail_ratio:g} times the MT replica. The string sets the tail level and the switch-source "
             "level at every supply alike; the core's own tail node follows from VCMRF and the pair's "
             "VGS. Currents are in uA unless marked, margins are VDS - VDSAT in volts, and the feed drop "
             "is the voltage across the VCMLO feed device MF.", "",
             "| Corner | Supply (V) | I0 | Reference (ohm) | Replica | String | MT replica | Core tail (mA) | "
             "Bias cell (mA) | Supply (mA) | Tail level (V) | Core tail node (V) | Switch level (V) | VTAIL (V) | "
             "VCMRF (V) | VCMLO (V) | Feed drop (V) | VB (V) | VCMINJ (V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    seen = set()
    for p in predictions:
        key = (p.corner, p.supply)
        if key in seen:
            continue
        seen.add(key)
        b = p.values["bias"]
        supply_ma = b["core_tail_ma"] + b["bias_ma"]
        lines.append(f"| {p.corner} | {p.supply:g} | {b['unit_ua']:.2f} | {b['reference_ohm']:.0f} | "
                     f"{b['replica_ua']:.1f} | {b['string_ua']:.1f} | {b['mtr_ua']:.1f} | {b['core_tail_ma']:.3f} | "
                     f"{b['bias_ma']:.3f} | {supply_ma:.3f} | {b['tail_level']:.3f} | {b['core_tail_node']:.3f} | "
                     f"{b['switch_level']:.3f} | {b['vtail']:.3f} | {b['vcmrf']:.3f} | {b['vcmlo']:.3f} | "
                     f"{b['feed_drop']:.3f} | {b['vb']:.3f} | {b['vcminj']:.3f} |")
    names = ("mpa", "mpb", "mpc", "mgr", "msr", "mtr", "msb", "msi")
    lines += ["", "Saturation margins of the bias cell's devices. MGR runs at the switch level, where MG sits only at "
              "the LO crossings, so it is in triode as MG is there, and its margin is not judged.", "",
              "| Corner | Supply (V) | " + " | ".join(name.upper() for name in names) + " |",
              "|---|---|" + "---|" * len(names)]
    seen = set()
    for p in predictions:
        key = (p.corner, p.supply)
        if key in seen:
            continue
        seen.add(key)
        b = p.values["bias"]
        cells = []
        for name in names:
            value = b[f"margin_{name}"]
            flag = f"{value:.3f}"
            if value < 0 and name == "mgr":
                flag += " (triode)"
            elif value < 0:
                flag += " MISS"
                misses.append(f"rxmix_bias: {name.upper()} out of saturation at {p.corner}, {p.supply:g} V")
            cells.append(flag)
        lines.append(f"| {p.corner} | {p.supply:g} | " + " | ".join(cells) + " |")
    budget = model.design.field("bias.supply_budget_ma")
    totals = {}
    for p in predictions:
        if p.corner == "ff_hot":
            totals[p.supply] = p.values["bias"]["core_tail_ma"] + p.values["bias"]["bias_ma"]
    if totals:
        figures = ", ".join(f"{total:.3f} mA at {supply:g} V" for supply, total in sorted(totals.items()))
        lines += ["", f"Supply current at ff_hot: {figures}, against the plan's budget of {budget:g} mA."]
        for supply, total in sorted(totals.items()):
            if total > budget:
                misses.append(f"rxmix: supply current {total:.3f} mA at ff_hot, {supply:g} V over {budget:g} mA")
    return lines, misses


NODE_NAMES = {"n1": "under the top LO device", "n2": "above the limit device", "na": "between the LO devices of "
              "the stack whose upper device takes LO+", "nb": "between those of the other stack",
              "ns": "the limit device's drain, shared by both stacks"}


def injector_section(model):
    ref = model.reference
    lines = ["", "## Injectors", "",
             f"Each row is a {STOP_NS:g} ns transient of one injector into the tail node held at its tabled "
             "voltage, with the LO at the injector gates as predicted and VCMINJ and VB from diode replicas at "
             "the supply. The current between crossings is the largest current in the middle quarter of each "
             f"interval between crossings; an injector whose current there exceeds {BETWEEN_LIMIT:.0%} of its peak "
             "is refused. The trough is the least current over the last two LO periods, and the lag is the time "
             "of the largest current after the crossing of the gates' LO, averaged over both crossings. Node "
             "capacitances come from the tables at the run's mean node voltages, with "
             f"{model.stack.internal_pf * 1e3:g} fF of wiring on each, which the transient carries too. The "
             f"{INTERNAL_LIMIT_PF:g} pF limit holds on nodes between two LO devices and on the series stack's "
             "node above its limit device; the both-orders limit device's drain stores the pulse charge and is "
             "judged by the waveform."]
    misses = []
    for arrangement in model.arrangements:
        stack = model.stacks[arrangement]
        runs = model.runs_of(arrangement)
        drawn = arrangement == model.arrangement
        cell = "rxmix_core" if drawn else model.study_cell
        sizing = runs[ref.name, ref.vdd]
        if arrangement == "series":
            shape = (f"a {stack.top_w:g} um and a {stack.bottom_w:g} um LO device over a {stack.limit_w:g} um "
                     "limit device")
        else:
            shape = (f"a {stack.limit_w:g} um limit device at VDDM over two stacks in both LO orders of "
                     f"{stack.top_w:g} um and {stack.bottom_w:g} um per position, each device half of it")
        nodes_text = "; ".join(f"{node} is {NODE_NAMES[node]}" for node in sizing["nodes_pf"])
        lines += ["", f"### {cell} ({arrangement}{', drawn' if drawn else ', schematic only'})", "",
                  f"Each injector is {shape} (L = {stack.l:g} um), sized for "
                  f"{model.injector_choice('charge_fc', arrangement):g} fC per crossing at {ref.name}, which gave "
                  f"{sizing['charge'] * 1e15:.1f} fC. Nodes: {nodes_text}.", "",
                  "| Corner | Supply (V) | VCMINJ (V) | VB (V) | LO at injector gates (V pk per side) | "
                  "Average (mA) | Share of pair current | Peak (mA) | Trough (mA) | Trough / peak | Lag (ps) | "
                  "At crossing (mA) | Between crossings (mA) | Between / peak | Nodes (pF) | Verdict |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for corner in model.spec.corners:
            for supply in model.supplies(corner):
                current = model.tail_current(corner, supply)
                run = runs[corner.name, supply]
                verdict = "accepted" if run["accepted"] else "REFUSED"
                if drawn and not run["accepted"]:
                    misses.append(f"rxmix_core: injector refused at {corner.name}, {supply:g} V: between crossings "
                                  f"{run['between'] / run['peak']:.0%} of the peak")
                nodes = " / ".join(f"{node} {value:.3f}" for node, value in run["nodes_pf"].items())
                if run["limited_pf"] > INTERNAL_LIMIT_PF:
                    nodes += " MISS"
                    if drawn:
                        misses.append(f"rxmix_core: injector node over {INTERNAL_LIMIT_PF:g} pF at "
                                      f"{corner.name}, {supply:g} V")
                lines.append(f"| {corner.name} | {supply:g} | {run['vcminj']:.3f} | {run['vb']:.3f} | "
                             f"{run['amplitude']:.3f} | {run['average'] * 1e3:.3f} | "
                             f"{run['average'] / (current / 2):.3f} | {run['peak'] * 1e3:.3f} | "
                             f"{run['trough'] * 1e3:.3f} | {run['trough'] / run['peak']:.2f} | {run['lag_ps']:.1f} | "
                             f"{run['crossing'] * 1e3:.3f} | {run['between'] * 1e3:.3f} | "
                             f"{run['between'] / run['peak']:.2f} | {nodes} | {verdict} |")
    return lines, misses


def run(args):
    design = Design(args.design)
    spec = read_spec(design.specification)
    model = CoreModel(design, spec, args.lut, runs=args.runs, jobs=args.jobs)
    sizes = model.size()
    predictions = model.predictions()
    from . import supply
    tail_rows = supply.predict(model)
    offset_prediction = offset.from_sizing(model, predictions, args.lut, Path(args.runs) / "offset", args.jobs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_sizes(out / "rxmix.toml", sizes, [
        f"written by ascsize size from {args.design}",
        "design/sizes/rxmix.toml is the accepted copy that the views read"])
    text, misses = report(model, predictions, args.design, tail_rows, offset_prediction)
    (out / "rxmix_report.md").write_text(text)
    (out / "rxmix_offset.json").write_text(json.dumps(offset_prediction, indent=1))
    (out / "rxmix_predictions.json").write_text(json.dumps(
        [{"corner": p.corner, "supply": p.supply, **p.values} for p in predictions], indent=1))
    supply.write(tail_rows, out)
    print(f"ascsize size: {len(sizes)} devices to {out / 'rxmix.toml'}, report {out / 'rxmix_report.md'}")
    for miss in misses:
        print(f"ascsize size: predicted miss: {miss}")
    if misses and args.strict:
        return 1
    return 0
