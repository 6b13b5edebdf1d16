import json
import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import InputError
from .bench import bias_lines, corner_libraries, port_lines, read_columns, run_deck
from .compare import top_deck as bench_on_netlist
from .design import Design
from .lookup import load_table
from .passives import read_models, resistance
from .report import read_sizing, replace_section
from .spec import read_spec

SECTION = "## Offset"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
# how a netlist writes a device of several fingers, and so how often the kit draws w and l
FORMS = ("merged", "schematic", "finger")
# 40 samples estimate sigma only within about 11 %, so the predicted 3 sigma is held below this
GOAL_3SIGMA_MV = 16.0

# transient of one side of the core
PERIODS_SETTLE = 10
PERIODS_AVERAGE = 10
STEPS_PER_PERIOD = 400
STEPS = {"gate": 2e-3, "beta": 0.01, "length": 2e-3, "level": 2e-3}

# side A of rxmix_core for each injector arrangement: instance, kind, drain, gate source, source,
# bulk, and what drives the gate (a bias level, with the LO's sign where the LO rides on it)
QUAD = (
    ("MS1", NMOS, "d1", "vms1", "xp", "0", ("VCMLO", 1)),
    ("MS2", NMOS, "d2", "vms2", "xp", "0", ("VCMLO", -1)),
    ("MG1", NMOS, "xp", "vmg1", "t", "0", ("tail", 0)),
)
SIDES = {
    "series": QUAD + (
        ("MP3", PMOS, "ia1", "vmp3", "vddm", "vddm", ("VCMINJ", 1)),
        ("MP4", PMOS, "ia2", "vmp4", "ia1", "vddm", ("VCMINJ", -1)),
        ("MP1", PMOS, "xp", "vmp1", "ia2", "vddm", ("VB", 0)),
    ),
    "both_orders": QUAD + (
        ("MPL1", PMOS, "sa", "vmpl1", "vddm", "vddm", ("VB", 0)),
        ("MPA1", PMOS, "ia1", "vmpa1", "sa", "vddm", ("VCMINJ", 1)),
        ("MPA2", PMOS, "xp", "vmpa2", "ia1", "vddm", ("VCMINJ", -1)),
        ("MPA3", PMOS, "ic1", "vmpa3", "sa", "vddm", ("VCMINJ", -1)),
        ("MPA4", PMOS, "xp", "vmpa4", "ic1", "vddm", ("VCMINJ", 1)),
    ),
}
INNER_NODES = {"series": ("ia1", "ia2"), "both_orders": ("ia1", "ic1", "sa")}
LEVEL_DEVICES = {"VB": "MVB, MSB", "VCMINJ": "MVI, MSI", "VCMLO": "MSR", "tail": "MT, MTR"}


def group(name):
    return "switch quad" if name.startswith("MS") else "injectors"


def levels(arrangement):
    """Levels of the bias cell that both sides share, and the gate sources that carry them."""
    result = {name: [] for name in LEVEL_DEVICES}
    for _, _, _, source, _, _, (level, _) in SIDES[arrangement]:
        result[level].append(source)
    return {name: tuple(sources) for name, sources in result.items()}


@lru_cache(maxsize=None)
def mos_terms(kind):
    """The kit's mismatch parameters of one lv device: delvto (V um), factuo (um), dw and dl (um)."""
    short = {NMOS: "nmos", PMOS: "pmos"}.get(kind)
    if short is None:
        raise InputError(f"no mismatch terms known for {kind!r}")
    values = {}
    text = read_models("sg13g2_moslv_mismatch.lib")
    for term, scale in (("delvto", 1.0), ("factuo", 1.0), ("dw", 1e6), ("dl", 1e6)):
        name = f"sg13g2_lv_{short}_{term}_mm"
        match = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not match:
            raise InputError(f"sg13g2_moslv_mismatch.lib: no value for {name}")
        values[term] = float(match[1]) * scale

    # the terms are only read as they are meant if the model draws them in this form
    model = read_models("sg13g2_moslv_mod_mismatch.lib")
    for drawn in (f"w='agauss(w, sg13g2_lv_{short}_dw_mm",
                  f"l='agauss(l, sg13g2_lv_{short}_dl_mm",
                  f"delvto='agauss(0, sg13g2_lv_{short}_delvto_mm/sqrt(m*l*w*1e12)",
                  f"factuo='agauss(1, sg13g2_lv_{short}_factuo_mm/sqrt(m*l*w*1e12)"):
        if drawn not in model:
            raise InputError(f"sg13g2_moslv_mod_mismatch.lib: the model no longer draws {drawn}...")
    return values


@lru_cache(maxsize=None)
def resistor_terms(model="rppd"):
    """smm_rsh (% um), smm_w and smm_l (um^1.5) of a kit resistor."""
    text = read_models("resistors_mod_mismatch.lib")
    match = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends\s+{model}\b", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise InputError(f"resistors_mod_mismatch.lib: no subcircuit {model}")
    body = match[0]
    values = {}
    for term in ("smm_rsh", "smm_w", "smm_l"):
        found = re.search(rf"^\+\s*{term}\s*=\s*([-+0-9.eE]+)", body, re.MULTILINE)
        if not found:
            raise InputError(f"resistors_mod_mismatch.lib: {model} has no value for {term}")
        values[term] = float(found[1])
    for term in ("nsmm_rsh", "nsmm_w", "nsmm_l"):
        if not re.search(rf"^\+\s*{term}\s*=", body, re.MULTILINE):
            raise InputError(f"resistors_mod_mismatch.lib: {model} draws no {term}")
    return values


def mos_sigmas(entry, form="merged"):
    """One sigma of each term for one device as the netlist form writes it.

    gate in V, beta relative (factuo and dw together), length in um. delvto and factuo scale
    with the whole area in every form. The kit draws w and l once per instance, so a merged
    instance (w the finger width, m the fingers) moves all its fingers together, the schematic
    (w the total width) does the same with a width term of the total, and one instance per
    finger averages ng independent draws.
    """
    if form not in FORMS:
        raise InputError(f"unknown netlist form {form!r} (known: {', '.join(FORMS)})")
    terms = mos_terms(entry["kind"])
    w, wf, ng, l = entry["w"], entry["wf"], entry["ng"], entry["l"]
    area = w * l
    width = {"merged": terms["dw"] / wf, "schematic": terms["dw"] / w,
             "finger": terms["dw"] / wf / math.sqrt(ng)}[form]
    length = terms["dl"] / math.sqrt(ng) if form == "finger" else terms["dl"]
    return {"gate": terms["delvto"] / math.sqrt(area),
            "beta": math.hypot(terms["factuo"] / math.sqrt(area), width),
            "length": length}


def resistor_sigma(w, l, model="rppd"):
    """Relative one sigma of one resistor. The terms move its body, not its end resistance."""
    terms = resistor_terms(model)
    body = math.sqrt((terms["smm_rsh"] / 100) ** 2 / (w * l)
                     + (terms["smm_w"] / math.sqrt(l) / w) ** 2
                     + (terms["smm_l"] / math.sqrt(w) / l) ** 2)
    whole = resistance(model, w, l)
    return body * (whole - resistance(model, w, 0.0)) / whole


@dataclass
class Side:
    """One side of rxmix_core with its bias as ideal sources, from the sizing's prediction."""

    corner: object
    supply: float
    devices: dict
    if_level: float
    tail_node: float
    vcmrf: float
    vcmlo: float
    vb: float
    vcminj: float
    lo_switch: float
    lo_injector: float
    lo_ghz: float
    switch_source_pf: float = 0.0
    inner_pf: float = 0.0
    shifts: dict = field(default_factory=dict)
    arrangement: str = "series"


def side_deck(side):
    """Transient of MS1, MS2, MG1 and the XP injector, drains held at the IF level."""
    period = 1 / (side.lo_ghz * 1e9)
    step = period / STEPS_PER_PERIOD
    stop = (PERIODS_SETTLE + PERIODS_AVERAGE) * period
    shift = side.shifts
    lines = [
        f"one side of rxmix_core at {side.corner.name}",
        corner_libraries(side.corner),
        ".option reltol=1e-6 abstol=1e-13",
        f"vdd vddm 0 {side.supply:g}",
        f"vd1 d1 0 {side.if_level:.6f}",
        f"vd2 d2 0 {side.if_level:.6f}",
        f"vt t 0 {side.tail_node:.6f}",
    ]
    level_of = {"VCMLO": side.vcmlo, "tail": side.vcmrf, "VCMINJ": side.vcminj, "VB": side.vb}
    swing_of = {"VCMLO": side.lo_switch, "VCMINJ": side.lo_injector}
    for name, kind, drain, gate, source, bulk, (level, sign) in SIDES[side.arrangement]:
        dc = level_of[level] + shift.get(gate, 0.0)
        if sign:
            lines.append(f"{gate} g{gate[1:]} 0 sin({dc:.7f} {sign * swing_of[level]:.6f} {side.lo_ghz:g}g)")
        else:
            lines.append(f"{gate} g{gate[1:]} 0 {dc:.7f}")
    for name, kind, drain, gate, source, bulk, _ in SIDES[side.arrangement]:
        entry = side.devices[name]
        lines.append(f"x{name.lower()} {drain} g{gate[1:]} {source} {bulk} {kind} w={entry['w']:.6g}u "
                     f"l={entry['l']:.6g}u ng={entry['ng']}")
    if side.switch_source_pf > 0:
        lines.append(f"cxp xp 0 {side.switch_source_pf:g}p")
    if side.inner_pf > 0:
        lines += [f"c{node} {node} 0 {side.inner_pf:g}p" for node in INNER_NODES[side.arrangement]]
    lines += [
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata side.txt i(vd1) i(vd2) i(vt)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def side_figures(path, lo_ghz):
    """Mean of I(MS1) - I(MS2) and the mean current of MG1 over the last whole LO periods."""
    data = read_columns(path, ["i(vd1)", "i(vd2)", "i(vt)"])
    time = data["time"]
    period = 1 / (lo_ghz * 1e9)
    stop = time[-1]
    start = stop - PERIODS_AVERAGE * period
    if start < time[0] + period:
        raise InputError(f"{path}: the run holds fewer than {PERIODS_AVERAGE + 1} LO periods")
    grid = np.linspace(start, stop, PERIODS_AVERAGE * STEPS_PER_PERIOD, endpoint=False)
    # each drain source delivers the switch's current, so its own current is negative
    difference = np.interp(grid, time, data["i(vd2)"] - data["i(vd1)"])
    pair = np.interp(grid, time, data["i(vt)"])
    if not (np.all(np.isfinite(difference)) and np.all(np.isfinite(pair))):
        raise InputError(f"{path}: currents are not finite")
    return {"difference": float(np.mean(difference)), "pair": float(np.mean(pair))}


def _side_task(args):
    side, folder = args
    run = run_deck(side_deck(side), folder, "side.sp")
    return side_figures(run / "side.txt", side.lo_ghz)


def perturbations(arrangement="series"):
    """Every change that the sensitivities need, as ((device or "level", term), step)."""
    cases = []
    for name, *_ in SIDES[arrangement]:
        if name == "MG1":
            continue
        for term in ("gate", "beta", "length"):
            cases.append(((name, term), STEPS[term]))
    for level in levels(arrangement):
        cases.append((("level", level), STEPS["level"]))
    return cases


def perturbed(side, key, step):
    """A copy of side with one device term or one shared level moved by step."""
    owner, term = key
    if owner == "level":
        return replace(side, shifts={source: step for source in levels(side.arrangement)[term]})
    devices = {name: dict(entry) for name, entry in side.devices.items()}
    if term == "gate":
        source = next(entry[3] for entry in SIDES[side.arrangement] if entry[0] == owner)
        # a PMOS threshold moves the other way in VGS, which the variance does not see
        return replace(side, shifts={source: step})
    if term == "beta":
        devices[owner]["w"] *= 1 + step
    elif term == "length":
        devices[owner]["l"] += step
    else:
        raise InputError(f"unknown term {term!r}")
    return replace(side, devices=devices)


def side_runs(side, folder, jobs=1):
    """The nominal side and every perturbation, each in its own run folder."""
    cases = [(("nominal", None), 0.0)] + perturbations(side.arrangement)
    tasks = [(side if key[0] == "nominal" else perturbed(side, key, step),
              Path(folder) / "_".join(str(part) for part in key if part is not None).lower())
             for key, step in cases]
    if jobs <= 1:
        results = [_side_task(task) for task in tasks]
    else:
        with ProcessPoolExecutor(min(jobs, len(tasks))) as pool:
            results = list(pool.map(_side_task, tasks))
    return {key: (step, result) for (key, step), result in zip(cases, results)}


def dlnid_dl(table, l, vgs, vds, vsb=0.0):
    """d ln(ID) / dL (1/um) at fixed voltages, from the tables' L points around l.

    At the shortest L the secant to the next point is taken. A parabola through the first three
    points read 15 % steeper there than an ngspice operating point at 0.128 and 0.132 um, and the
    secant 4 %.
    """
    axis = table.axes["L"]
    index = int(np.searchsorted(axis, l - 1e-9))
    if index >= len(axis):
        raise InputError(f"{table.device}: L = {l:g} um is outside the table")

    def log_id(x):
        return math.log(float(table.look("id", L=x, VGS=vgs, VDS=vds, VSB=vsb)))

    if index == 0 or index == len(axis) - 1:
        low, high = (axis[0], axis[1]) if index == 0 else (axis[-2], axis[-1])
        return (log_id(high) - log_id(low)) / (high - low)
    points = axis[index - 1:index + 2]
    coefficients = np.polyfit(points, [log_id(x) for x in points], 2)
    return float(2 * coefficients[0] * l + coefficients[1])


def gate_sigma(table, entry, vgs, vds, vsb=0.0, form="merged"):
    """One sigma of a device's VGS at a fixed current, every kit term referred to the gate."""
    sigmas = mos_sigmas(entry, form)
    point = dict(L=entry["l"], VGS=vgs, VDS=vds, VSB=vsb)
    gmid = float(table.look("gmid", **point))
    slope = dlnid_dl(table, entry["l"], vgs, vds, vsb)
    return math.sqrt(sigmas["gate"] ** 2 + (sigmas["beta"] / gmid) ** 2
                     + (sigmas["length"] * slope / gmid) ** 2), gmid


def bias_sigmas(tables, sizes, bias, supply, form="merged"):
    """One sigma of the shared levels from the devices of the bias cell that set them.

    VB and VCMINJ are diode-connected PMOS replicas on sinks mirrored from MND, so MND moves
    both and is kept apart as a correlated term. The tail current is MT mirrored from MTR and
    VCMLO is the replica switch MSR over the string's level.
    """
    nmos, pmos = tables[NMOS], tables[PMOS]
    result = {}
    gmids = {}
    sink_unit = bias["vb_ua"] * 1e-6 / sizes["MSB"]["ng"]
    vgs_nd = diode_vgs(nmos, "MND", sizes["MND"], sink_unit * sizes["MND"]["ng"])
    for level, replica, sink in (("VB", "MVB", "MSB"), ("VCMINJ", "MVI", "MSI")):
        if not bias[f"{level.lower()}_ua"] > 0:
            raise InputError(f"rxmix_bias: no current in {replica}")
        vsg = supply - bias[level.lower()]
        replica_sigma, replica_gmid = gate_sigma(pmos, sizes[replica], vsg, vsg, form=form)
        sink_sigma, sink_gmid = gate_sigma(nmos, sizes[sink], vgs_nd, bias[level.lower()], form=form)
        current_sigma = sink_gmid * sink_sigma
        result[level] = math.hypot(replica_sigma, current_sigma / replica_gmid)
        gmids[level] = replica_gmid
    nd_sigma, nd_gmid = gate_sigma(nmos, sizes["MND"], vgs_nd, vgs_nd, form=form)
    result["MND"] = nd_gmid * nd_sigma

    tail, node = bias["tail_level"], bias["core_tail_node"]
    mt_sigma, mt_gmid = gate_sigma(nmos, sizes["MT"], bias["vtail"], node, form=form)
    mtr_sigma, mtr_gmid = gate_sigma(nmos, sizes["MTR"], bias["vtail"], tail, form=form)
    result["tail"] = math.hypot(mt_gmid * mt_sigma, mtr_gmid * mtr_sigma)

    source, vcmrf = bias["switch_level"], bias["vcmrf"]
    result["VCMLO"], _ = gate_sigma(nmos, sizes["MSR"], bias["vcmlo"] - source, vcmrf - source, source, form=form)
    return result, gmids


def diode_vgs(table, name, entry, current):
    """VGS of a diode-connected device at a current, from the tables."""
    axis = table.axes["VGS"]
    axis = axis[axis > 0]
    density = np.array([float(table.look("id", L=entry["l"], VGS=v, VDS=v)) for v in axis])
    target = current / entry["w"]
    if not density[0] < target < density[-1]:
        raise InputError(f"{name}: {current * 1e6:.3g} uA is outside the {table.device} table at L = {entry['l']} um")
    return float(np.interp(math.log(target), np.log(np.maximum(density, 1e-30)), axis))


def side_from(design, sizes, row, corner, wiring=True):
    """The side of the core that the prediction row describes, with the layout's wiring or without."""
    arrangement = design.field("injector.arrangement", kind=str)
    if arrangement not in SIDES:
        raise InputError(f"{design.path}: injector.arrangement {arrangement!r} is not one of {', '.join(SIDES)}")
    devices = {}
    for name, kind, *_ in SIDES[arrangement]:
        if name not in sizes:
            raise InputError(f"the sizes hold no {name}")
        entry = sizes[name]
        if entry.get("kind") != kind:
            raise InputError(f"{name}: kind {entry.get('kind')!r}, expected {kind}")
        devices[name] = entry
    switch_source = inner = 0.0
    if wiring:
        switch_source = (design.field("wiring.switch_source_ff") + design.field("wiring.injector_drain_ff")) * 1e-3
        inner = design.field("wiring.injector_node_ff") * 1e-3
    try:
        return Side(corner=corner, supply=row["supply"], devices=devices, if_level=row["if_level"],
                    tail_node=row["tail_node"], vcmrf=row["vcmrf"], vcmlo=row["vcmlo"], vb=row["vb"],
                    vcminj=row["vcminj"], lo_switch=row["lo_gate_v"] / 2, lo_injector=row["lo_injector_v"] / 2,
                    lo_ghz=design.field("signals.lo_ghz"), switch_source_pf=switch_source, inner_pf=inner,
                    arrangement=arrangement)
    except KeyError as err:
        raise InputError(f"the prediction of rxmix_core at {corner.name} has no {err}") from err


def predict(design, sizes, row, corner, lut_dir, folder, form="merged", wiring=True, jobs=1):
    """Offset of rxmix at one corner: the systematic part and every kit term's contribution.

    The sensitivities do not depend on how the netlist writes the fingers, so the spread is
    also given for the other forms.
    """
    side = side_from(design, sizes, row, corner, wiring)
    runs = side_runs(side, folder, jobs)
    _, nominal = runs["nominal", None]
    output_ohm = 1 / (1 / row["load_ohm"] + row["quad_conductance_ms"] * 1e-3)

    def volts(result):
        return -output_ohm * (result["difference"] - nominal["difference"])

    sensitivities = {}
    for (owner, term), (step, result) in runs.items():
        if owner == "level" and term == "tail":
            share = (result["pair"] - nominal["pair"]) / nominal["pair"]
            if share == 0:
                raise InputError("moving MG1's gate did not move its current")
            # both sides move together
            sensitivities[owner, term] = 2 * volts(result) / share
        elif owner == "level":
            sensitivities[owner, term] = 2 * volts(result) / step
        elif owner != "nominal":
            sensitivities[owner, term] = volts(result) / step

    tables = {kind: load_table(kind, corner.process, int(corner.temp), lut_dir=lut_dir) for kind in (NMOS, PMOS)}
    load = sizes["RL"]
    parts = design.field("loads.parts")
    load_part = resistor_sigma(load["w"], load["l"])
    load_sensitivity = row["load_drop"] * output_ohm / row["load_ohm"]

    def contributions(netlist_form):
        terms = []
        for (owner, term), sensitivity in sensitivities.items():
            if owner == "level":
                continue
            sigma = mos_sigmas(sizes[owner], netlist_form)[term]
            # the mirror device on side B carries the same contribution
            terms.append({"device": owner, "group": group(owner), "term": term, "sigma": sigma,
                          "sensitivity": sensitivity, "mv": abs(sensitivity * sigma) * 1e3, "count": 2})
        level_sigmas, gmids = bias_sigmas(tables, sizes, row["bias"], row["supply"], netlist_form)
        for level, devices in LEVEL_DEVICES.items():
            sensitivity = sensitivities["level", level]
            terms.append({"device": devices, "group": "bias cell", "term": level, "sigma": level_sigmas[level],
                          "sensitivity": sensitivity, "mv": abs(sensitivity * level_sigmas[level]) * 1e3,
                          "count": 1})
        # MND moves the currents of both sinks, so VB and VCMINJ together
        shared = sensitivities["level", "VB"] / gmids["VB"] + sensitivities["level", "VCMINJ"] / gmids["VCMINJ"]
        terms.append({"device": "MND", "group": "bias cell", "term": "sink current", "sigma": level_sigmas["MND"],
                      "sensitivity": shared, "mv": abs(shared * level_sigmas["MND"]) * 1e3, "count": 1})
        # each side's load is parts in parallel, drawn as the same instances in every form
        sigma = load_part / math.sqrt(parts)
        terms.append({"device": "RL1, RL2", "group": "loads", "term": "rppd", "sigma": sigma,
                      "sensitivity": load_sensitivity, "mv": load_sensitivity * sigma * 1e3, "count": 2})

        groups = {}
        for item in terms:
            groups[item["group"]] = groups.get(item["group"], 0.0) + item["count"] * item["mv"] ** 2
        groups = {name: math.sqrt(value) for name, value in groups.items()}
        groups["RF pair"] = 0.0
        return terms, groups, math.sqrt(sum(value ** 2 for value in groups.values()))

    terms, groups, sigma = contributions(form)
    forms = {}
    for other in FORMS:
        _, other_groups, other_sigma = contributions(other)
        forms[other] = {"sigma_mv": other_sigma, "groups": other_groups}
    systematic = -2 * output_ohm * nominal["difference"] * 1e3
    return {"corner": corner.name, "form": form, "wiring": wiring, "output_ohm": output_ohm,
            "systematic_mv": systematic, "sigma_mv": sigma, "groups": groups, "terms": terms, "forms": forms}


def largest(groups):
    """Name of the group with the largest contribution; ties go to the first name in order."""
    if not groups:
        raise InputError("no contributions to compare")
    return max(sorted(groups), key=lambda name: groups[name])


def judge(mean_mv, sigma_mv, low=-20.0, high=20.0, goal=GOAL_3SIGMA_MV):
    """Margins of mean minus and plus 3 sigma against the limits, and of 3 sigma against the goal."""
    for value in (mean_mv, sigma_mv):
        if not math.isfinite(value):
            raise InputError(f"offset figure {value} is not a number")
    if sigma_mv < 0:
        raise InputError(f"sigma {sigma_mv} mV is negative")
    return {"low": mean_mv - 3 * sigma_mv - low, "high": high - (mean_mv + 3 * sigma_mv),
            "goal": goal - 3 * sigma_mv}


def from_sizing(model, predictions, lut_dir, folder, jobs=1):
    """The prediction for the merged rxmix at the sizing corner, from a sizing that has just run."""
    corner = model.reference
    rows = [p for p in predictions if p.corner == corner.name and p.supply == corner.vdd
            and p.values.get("cell") == "rxmix_core"]
    if len(rows) != 1:
        raise InputError(f"no single prediction of rxmix_core at {corner.name}, {corner.vdd:g} V")
    row = {"supply": rows[0].supply, **rows[0].values}
    return predict(model.design, model.sizes, row, corner, lut_dir, folder, jobs=jobs)


def report_lines(prediction, runs=None, command=None):
    """The section of the sizing report, with the sample runs beside the prediction when there are any."""
    groups = prediction["groups"]
    total = prediction["sigma_mv"] ** 2
    form = {"merged": "the merged extraction (w the finger width, m the fingers), as sign-off judges it",
            "schematic": "the schematic netlist (w the total width)",
            "finger": "a netlist with one instance per finger"}[prediction["form"]]
    lines = [SECTION, "",
             f"The prediction stands for {form}, at {prediction['corner']}. Its sensitivities come from a "
             "transient of one side of rxmix_core (MS1, MS2, MG1 and the injector on XP) with the predicted "
             "levels, LO amplitudes and IF level as ideal sources"
             + (", with the layout's wiring on XP and on the injector's inner nodes" if prediction["wiring"] else "")
             + ". Each device term or shared level is moved in turn, and the change of I(MS1) - I(MS2) reaches "
             f"the IF through the loads in parallel with the quad's output conductance "
             f"({prediction['output_ohm']:.1f} ohm). The devices of the other side contribute the same. delvto "
             "and factuo scale with the whole area, while the kit draws the width and length terms once per "
             "instance. A change of MG1 against MG2 moves pair current from one side to the other, and both "
             "sides carry the same systematic part, so the RF pair reaches the IF only in second order. The "
             "coupling capacitors carry no DC. The bias cell counts with the replicas that set VB, VCMINJ, "
             "VCMLO and the tail current. Its reference, mirror tree, string and amplifiers are left out.", "",
             "| Group | sigma (mV) | Share of the variance |", "|---|---|---|"]
    for name in sorted(groups, key=lambda name: -groups[name]):
        share = groups[name] ** 2 / total if total > 0 else 0.0
        lines.append(f"| {name} | {groups[name]:.2f} | {share:.0%} |")
    lines += ["", f"The largest contribution is that of the {largest(groups)}.", "",
              "| Device | Term | One sigma | Sensitivity | Contribution (mV) | Instances |",
              "|---|---|---|---|---|---|"]
    units = {"gate": ("mV", 1e3, "mV/mV", 1.0), "beta": ("%", 1e2, "mV/%", 10.0),
             "length": ("nm", 1e3, "mV/nm", 1.0), "rppd": ("%", 1e2, "mV/%", 10.0),
             "tail": ("%", 1e2, "mV/%", 10.0), "sink current": ("%", 1e2, "mV/%", 10.0)}
    for item in prediction["terms"]:
        unit, scale, per, factor = units.get(item["term"], ("mV", 1e3, "mV/mV", 1.0))
        lines.append(f"| {item['device']} | {item['term']} | {item['sigma'] * scale:.3g} {unit} | "
                     f"{item['sensitivity'] * factor:.3g} {per} | {item['mv']:.3f} | {item['count']} |")
    sigma, systematic = prediction["sigma_mv"], prediction["systematic_mv"]
    forms = prediction["forms"]
    finger = forms["finger"]
    lines += ["", f"With the same sensitivities the schematic netlist gives a sigma of "
              f"{forms['schematic']['sigma_mv']:.2f} mV and one instance per finger {finger['sigma_mv']:.2f} mV "
              f"(switch quad {finger['groups']['switch quad']:.2f} mV), so the merged netlist reads "
              f"{forms['merged']['sigma_mv'] / finger['sigma_mv']:.2f} times the per-finger spread (switch quad "
              f"{forms['merged']['groups']['switch quad'] / finger['groups']['switch quad']:.2f} times)."]
    margins = judge(systematic, sigma)
    misses = []
    lines += ["", f"Predicted sigma {sigma:.2f} mV, 3 sigma {3 * sigma:.2f} mV against the design's "
              f"{GOAL_3SIGMA_MV:g} mV. The systematic part of the same transient (no mismatch) is "
              f"{systematic:.2f} mV, so the predicted mean minus and plus 3 sigma are {systematic - 3 * sigma:.2f} "
              f"and {systematic + 3 * sigma:.2f} mV against the specification's -20 to 20 mV."]
    if margins["goal"] < 0:
        misses.append(f"rxmix: offset 3 sigma {3 * sigma:.2f} mV over the design's {GOAL_3SIGMA_MV:g} mV")
    if min(margins["low"], margins["high"]) < 0:
        misses.append(f"rxmix: offset mean and 3 sigma {systematic - 3 * sigma:.2f} to "
                      f"{systematic + 3 * sigma:.2f} mV outside -20 to 20 mV (systematic part {systematic:.2f} mV)")
    if runs is None:
        lines += ["", "The sample run beside it is added by `make offset`."]
        return lines, misses
    stats = runs["statistics"]
    lines += ["", f"Made by `{command}`: the sign-off offset deck on {runs['netlist']} at {runs['corner']}, "
              f"{stats['count']} samples with the kit's mismatch sections and seeds {runs['seeds']}, and one run "
              "without mismatch for the systematic part.", "",
              "| Figure | Predicted (mV) | Simulated (mV) |", "|---|---|---|",
              f"| systematic part | {systematic:.2f} | {runs['nominal_mv']:.2f} |",
              f"| mean | {systematic:.2f} | {stats['mean']:.2f} |",
              f"| sigma | {sigma:.2f} | {stats['sigma']:.2f} |",
              f"| mean - 3 sigma | {systematic - 3 * sigma:.2f} | {stats['low']:.2f} |",
              f"| mean + 3 sigma | {systematic + 3 * sigma:.2f} | {stats['high']:.2f} |", "",
              f"The predicted sigma is {sigma / stats['sigma']:.2f} times the simulated one."]
    return lines, misses


# sample runs of the offset deck

SAMPLES = 40
PERIODS = 51
STOP_NS = 20.0
FIGURE = re.compile(r"^\s*offset_mv\s*=\s*(\S+)", re.MULTILINE)


def register(sub):
    parser = sub.add_parser("offset", help="the offset deck on the merged top with mismatch, beside the prediction")
    parser.add_argument("design", help="design choices, design/rxmix.toml")
    parser.add_argument("--bench", default="build/bench/offset.spice", help="sign-off offset deck")
    parser.add_argument("--netlist", default="build/merged/rxmix.spice", help="merged extraction of the top")
    parser.add_argument("--sizes", default="build/sizes")
    parser.add_argument("--runs", default="build/bench/offset")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=1)


def mismatched(deck, corner, seed):
    """The deck with the corner's model sections swapped for the kit's mismatch sections and a seed."""
    plain = corner_libraries(corner)
    if deck.count(plain) != 1:
        raise InputError(f"the deck does not load the models of {corner.name} exactly once")
    sections = "\n".join([f".lib cornerMOSlv.lib mos_{corner.process}_mismatch",
                          f".lib cornerRES.lib res_{corner.res}_mismatch",
                          f".lib cornerCAP.lib cap_{corner.cap}_mismatch",
                          f".temp {corner.temp:g}", f".option seed={seed}"])
    return deck.replace(plain, sections)


def top_deck(bench_text, netlist, corner, supply, seed=None):
    """The sign-off offset deck on a netlist of the top, without mismatch when seed is None."""
    deck = bench_on_netlist(bench_text, netlist, corner, supply)
    return deck if seed is None else mismatched(deck, corner, seed)


def core_deck(netlist, cell, corner, supply, bias, design, seed=None):
    """The offset bench around one core with its bias as ideal sources."""
    lo_ghz = design.field("signals.lo_ghz")
    start = STOP_NS - PERIODS / lo_ghz
    lines = bias_lines("offset bench", netlist, cell, corner, supply, bias, "1e-4")
    lines += [
        "vrfp srfp 0 0",
        "vrfn srfn 0 0",
        *port_lines(cell, design.field("signals.source_ohm"), design.field("signals.lo_open_circuit_v"), lo_ghz,
                    design.field("signals.if_load_pf")),
        f".tran 2p {STOP_NS:g}n 0 2p",
        f".meas tran offset_mv avg par('1000*(v(ifp)-v(ifn))') from={start:.9g}n to={STOP_NS:g}n",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    deck = "\n".join(lines) + "\n"
    return deck if seed is None else mismatched(deck, corner, seed)


def read_offset(path):
    """The one offset_mv that a run printed."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the run left no output")
    found = FIGURE.findall(path.read_text())
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} lines of offset_mv, expected one")
    try:
        value = float(found[0])
    except ValueError as err:
        raise InputError(f"{path}: offset_mv = {found[0]} is not a number") from err
    if not math.isfinite(value):
        raise InputError(f"{path}: offset_mv = {found[0]} is not a number")
    return value


def _sample_task(args):
    deck, folder = args
    run = run_deck(deck, folder, "offset.sp")
    return read_offset(run / "ngspice.out")


def run_all(tasks, jobs=1):
    if jobs <= 1 or len(tasks) == 1:
        return [_sample_task(task) for task in tasks]
    with ProcessPoolExecutor(min(jobs, len(tasks))) as pool:
        return list(pool.map(_sample_task, tasks))


def statistics(values):
    """Mean, sample sigma and mean minus and plus 3 sigma, as the 3sigma statistic of sign-off takes them."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise InputError(f"{values.size} samples, at least two are needed for a sigma")
    if not np.all(np.isfinite(values)):
        raise InputError("a sample is not a number")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"count": int(values.size), "mean": mean, "sigma": sigma, "low": mean - 3 * sigma,
            "high": mean + 3 * sigma}


def sample(make_deck, folder, samples, jobs=1):
    """One run without mismatch and samples runs with seeds 1 to samples."""
    if samples < 2:
        raise InputError(f"{samples} samples, at least two are needed for a sigma")
    folder = Path(folder)
    tasks = [(make_deck(None), folder / "nominal")]
    tasks += [(make_deck(seed), folder / f"sample_{seed}") for seed in range(1, samples + 1)]
    values = run_all(tasks, jobs)
    return {"nominal_mv": values[0], "samples_mv": values[1:], "seeds": f"1 to {samples}",
            "statistics": statistics(values[1:])}


def read_prediction(folder):
    path = Path(folder) / "rxmix_offset.json"
    prediction = read_sizing(path)
    missing = [key for key in ("corner", "form", "wiring", "output_ohm", "systematic_mv", "sigma_mv", "groups",
                               "terms", "forms") if not isinstance(prediction, dict) or key not in prediction]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return prediction


def run(args):
    design = Design(args.design)
    spec = read_spec(design.specification)
    prediction = read_prediction(args.sizes)
    corner = spec.corner(prediction["corner"])
    for path, make in ((args.bench, "benches"), (args.netlist, "extract")):
        if not Path(path).is_file():
            raise InputError(f"{path}: missing; run make {make} first")
    bench = Path(args.bench).read_text()
    runs = sample(lambda seed: top_deck(bench, args.netlist, corner, corner.vdd, seed), args.runs, args.samples,
                  args.jobs)
    runs.update(corner=corner.name, netlist=args.netlist)
    sizes = Path(args.sizes)
    (sizes / "rxmix_offset_runs.json").write_text(json.dumps(runs, indent=1))
    lines, _ = report_lines(prediction, runs, f"ascsize offset {args.design}")
    replace_section(sizes / "rxmix_report.md", SECTION, "\n".join(lines) + "\n")
    stats = runs["statistics"]
    print(f"ascsize offset: {corner.name}: without mismatch {runs['nominal_mv']:.2f} mV, {stats['count']} samples "
          f"mean {stats['mean']:.2f} mV, sigma {stats['sigma']:.2f} mV (predicted {prediction['sigma_mv']:.2f} mV), "
          f"mean - 3 sigma {stats['low']:.2f} mV, mean + 3 sigma {stats['high']:.2f} mV")
    return 0
