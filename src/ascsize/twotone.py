import math

import numpy as np

from . import InputError
from .bench import bias_lines, port_lines, read_columns
from .spectrum import GRID_POINTS, amplitude, db, open_circuit, resample

COLUMNS = ("v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)")
LEVELS_DBM = (-25.0, -20.0)
RF_GHZ = (5.2, 5.21)
SETTLE_NS = (50.0, 10.0)
WINDOW_NS = 100.0
RAMP_NS = 1.0
STEP_TOLERANCE_DB = 0.1


def timing(settle_ns=SETTLE_NS, window_ns=WINDOW_NS):
    """Step time, the window at each level and the stop time, all in ns."""
    if len(settle_ns) != 2 or settle_ns[0] < 0 or window_ns <= 0:
        raise InputError(f"two-tone timing: settling {settle_ns} ns and window {window_ns} ns")
    if settle_ns[1] < RAMP_NS:
        raise InputError(f"two-tone timing: the second window starts inside the {RAMP_NS:g} ns level ramp")
    first = (settle_ns[0], settle_ns[0] + window_ns)
    step = first[1]
    second = (step + settle_ns[1], step + settle_ns[1] + window_ns)
    return step, (first, second), second[1]


def products(rf_ghz=RF_GHZ, lo_ghz=5.1):
    """IF tones and IM3 products in Hz, by side."""
    low, high = (round(ghz * 1e9) for ghz in rf_ghz)
    lo = round(lo_ghz * 1e9)
    if not low < high:
        raise InputError(f"two-tone: the tones {rf_ghz} GHz must be given in rising order")
    return {
        "lower": (abs(low - lo), abs(2 * low - high - lo)),
        "upper": (abs(high - lo), abs(2 * high - low - lo)),
    }


def twotone_deck(netlist, cell, corner, supply, bias, levels_dbm=LEVELS_DBM, rf_ghz=RF_GHZ,
                 lo_ghz=5.1, source_ohm=50.0, lo_open_circuit=0.632, load_pf=1.0,
                 settle_ns=SETTLE_NS, window_ns=WINDOW_NS):
    lines = bias_lines("two-tone bench", netlist, cell, corner, supply, bias, "1e-5")
    step, _, stop = timing(settle_ns, window_ns)
    first, second = (open_circuit(level, source_ohm) / 2 for level in levels_dbm)
    carrier = " + ".join(f"sin({2 * math.pi * ghz * 1e9:.15g}*time)" for ghz in rf_ghz)

    # the level step is a ramp on a B-source envelope, because a delayed sin source holds
    # VA*sin(phase) before its delay instead of zero
    lines += [
        f"venv env 0 pwl(0 {first:.9g} {step:g}n {first:.9g} {step + RAMP_NS:g}n {second:.9g})",
        f"brfp srfp 0 v = v(env)*({carrier})",
        f"brfn srfn 0 v = -v(env)*({carrier})",
        *port_lines(cell, source_ohm, lo_open_circuit, lo_ghz, load_pf),
        f".tran 2p {stop:g}n 0 2p",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(COLUMNS),
        "run",
        "wrdata twotone.txt " + " ".join(COLUMNS),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def twotone_figures(path, levels_dbm=LEVELS_DBM, rf_ghz=RF_GHZ, lo_ghz=5.1,
                    settle_ns=SETTLE_NS, window_ns=WINDOW_NS, points=GRID_POINTS):
    data = read_columns(path, COLUMNS)
    try:
        return measure(data, levels_dbm, rf_ghz, lo_ghz, settle_ns, window_ns, points)
    except InputError as err:
        raise InputError(f"{path}: {err}") from err


def measure(data, levels_dbm=LEVELS_DBM, rf_ghz=RF_GHZ, lo_ghz=5.1,
            settle_ns=SETTLE_NS, window_ns=WINDOW_NS, points=GRID_POINTS):
    spacing = abs(rf_ghz[1] - rf_ghz[0]) * 1e9
    periods = spacing * window_ns * 1e-9
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-6 * periods:
        raise InputError(f"a window of {window_ns:g} ns does not hold whole periods of the "
                         f"{spacing / 1e6:g} MHz tone spacing")
    _, windows, stop = timing(settle_ns, window_ns)
    time = data["time"]
    if abs(time[-1] - stop * 1e-9) > 1e-12:
        raise InputError(f"the transient ends at {time[-1]:.6g} s, not {stop * 1e-9:.6g} s")

    output = data["v(ifp)"] - data["v(ifn)"]
    pins = data["v(rfp)"] - data["v(rfn)"]
    tones = products(rf_ghz, lo_ghz)
    levels = []
    for start, end in windows:
        start, end = start * 1e-9, end * 1e-9
        level = {side: [amplitude(time, output, hz, start, end, points) for hz in pair]
                 for side, pair in tones.items()}
        level["rf"] = [amplitude(time, pins, ghz * 1e9, start, end, points) for ghz in rf_ghz]
        levels.append(level)

    # the bench must have stepped both tones by the nominal amount
    step_db = levels_dbm[1] - levels_dbm[0]
    if step_db <= 0:
        raise InputError(f"two-tone levels {levels_dbm} dBm must rise")
    rf_step = [db(after / before) for before, after in zip(levels[0]["rf"], levels[1]["rf"])]
    for ghz, measured in zip(rf_ghz, rf_step):
        if abs(measured - step_db) > STEP_TOLERANCE_DB:
            raise InputError(f"the {ghz:g} GHz tone at the pins rose by {measured:.3f} dB, "
                             f"not {step_db:g} dB")

    figures = {"rf_step_db": rf_step}
    for side in tones:
        fundamental, im3 = levels[0][side]
        figures[f"iip3_{side}_dbm"] = levels_dbm[0] + db(fundamental / im3) / 2
        figures[f"im3_slope_{side}"] = db(levels[1][side][1] / im3) / step_db
        figures[f"if_{side}_v"] = [level[side][0] for level in levels]
        figures[f"im3_{side}_v"] = [level[side][1] for level in levels]
    figures["gain_db"] = db(levels[0]["lower"][0] / levels[0]["rf"][0])
    start, end = windows[0]
    _, common = resample(time, (data["v(ifp)"] + data["v(ifn)"]) / 2, start * 1e-9, end * 1e-9, points)
    figures["if_common_v"] = float(np.mean(common))
    return figures
