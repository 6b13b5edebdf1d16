import math
import os
import re
from pathlib import Path

import numpy as np

from . import InputError
from .bench import check_steps, corner_libraries, read_columns, run_deck
from .report import read_sizing
from .spec import read_spec

OPERATING_DATA = "startup_op.txt"
RAMPS = (("startup_1us.txt", 1.0), ("startup_100us.txt", 100.0))
PREDICTIONS = Path("build/sizes/rxmix_predictions.json")
SPECIFICATION = Path("signoff/rxmix.limits.toml")
SUPPLY = "i(vddm)"

BAND = 0.05
AFTER_US = 4.0
MAX_STEP_NS = 5.0
# A run that starts drawing more than this share of the reference was not started from zero supply.
START_SHARE = 0.01
# start-up devices of rxmix_bias, and the diode whose drain current is I0
STARTUP_DEVICE = re.compile(r"(?i)^x(msu\d+|csu)$")
REFERENCE_DIODE = "XMRN1"
# working state of the loop for the operating points, as the bench deck sets it
NODESET = {"nb": 0.25, "pb": 0.73}

# The reference must come from the working state: a loop that the .nodeset did not reach, or a
# node that the netlist lacks, leaves the tail far below the sizing's prediction.
TAIL_SHARE = 0.5


def settle_ns(time, current, reference, ramp_end, band=BAND):
    """Time from ramp_end until current enters and stays within band of reference, in ns, or None
    if the last sample is still outside."""
    limit = band * abs(reference)
    outside = np.abs(current - reference) > limit
    if outside[-1]:
        return None
    late = np.nonzero(outside & (time >= ramp_end))[0]
    if not late.size:
        return 0.0
    k = late[-1]
    edge = reference + math.copysign(limit, current[k] - reference)
    entry = time[k] + (edge - current[k]) / (current[k + 1] - current[k]) * (time[k + 1] - time[k])
    return (entry - ramp_end) * 1e9


def operating_point(path):
    """The one row of the operating point's wrdata, by column name in lower case."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the simulation wrote no operating point")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise InputError(f"{path}: expected a header and one row, found {len(lines)} lines")
    header, row = lines[0].lower().split(), lines[1].split()
    if len(header) != len(row):
        raise InputError(f"{path}: {len(header)} names for {len(row)} values")
    try:
        values = dict(zip(header, (float(value) for value in row)))
    except ValueError as err:
        raise InputError(f"{path}: unreadable number ({err})") from err
    if SUPPLY not in values:
        raise InputError(f"{path}: no column {SUPPLY} (found {' '.join(header)})")
    return values


def predicted_tail_ma(corner, supply, predictions=PREDICTIONS, specification=SPECIFICATION):
    """The sizing's tail at the corner and supply. The sizing predicts the specification's corners; at a
    corner that only the sign-off configuration adds, the least tail predicted at that supply stands in."""
    path = Path(predictions)
    rows = read_sizing(path)
    try:
        tails = [(row["corner"], row["bias"]["core_tail_ma"]) for row in rows
                 if row["cell"] == "rxmix_core" and abs(row["supply"] - supply) < 1e-6]
    except (KeyError, TypeError) as err:
        raise InputError(f"{path}: garbled ({err})") from err
    found = [tail for name, tail in tails if name == corner]
    if len(found) == 1:
        return found[0]
    named = {entry.name for entry in read_spec(specification).corners}
    if not found and corner not in named and tails:
        return min(tail for _, tail in tails)
    raise InputError(f"{path}: no single prediction of the rxmix_core tail at {corner}, {supply:g} V")


def reference_ma(folder, corner, supply, predictions=PREDICTIONS, specification=SPECIFICATION):
    """Core supply current of the operating point, refused below TAIL_SHARE of the prediction."""
    measured = -operating_point(Path(folder) / OPERATING_DATA)[SUPPLY] * 1e3
    predicted = predicted_tail_ma(corner, supply, predictions, specification)
    if not measured >= TAIL_SHARE * predicted:
        raise InputError(f"the operating point draws {measured:.4g} mA from VDDM against {predicted:.4g} mA "
                         f"predicted at {corner}, {supply:g} V, so the .nodeset did not hold the loop in its "
                         f"working state")
    return measured, predicted


def ramp_settle_ns(path, ramp_us, reference_a):
    data = read_columns(path, [SUPPLY])
    time, current = data["time"], -data[SUPPLY]
    ramp_end = ramp_us * 1e-6
    if not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise InputError(f"{path}: times out of order or values that are not finite")
    if time[0] != 0 or abs(current[0]) > START_SHARE * reference_a:
        raise InputError(f"{path}: the run starts at {time[0]:.4g} s drawing {current[0] * 1e3:.4g} mA, "
                         f"not from zero supply")
    if time[-1] < ramp_end + AFTER_US * 1e-6 * (1 - 1e-9):
        raise InputError(f"{path}: the run ends {(time[-1] - ramp_end) * 1e6:.4g} us after the ramp, "
                         f"short of {AFTER_US:g} us")
    check_steps(path, time, 0.0, MAX_STEP_NS * 1e3)
    return settle_ns(time, current, reference_a, ramp_end)


def figures(folder, points=None, corner=None, supply=None, predictions=PREDICTIONS):
    """settle_ns of each ramp, None where the current never stays in the band, and the reference.
    corner and supply default to sign-off's SIGNOFF_CORNER and SIGNOFF_VDD."""
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise InputError("no corner: SIGNOFF_CORNER is not set")
    if supply is None:
        try:
            supply = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as err:
            raise InputError("no supply: SIGNOFF_VDD is not set to a number") from err
    measured, predicted = reference_ma(folder, corner, supply, predictions)
    settled = tuple(ramp_settle_ns(Path(folder) / name, ramp_us, measured * 1e-3) for name, ramp_us in RAMPS)
    return {"settle_ns": settled, "reference_ma": measured, "predicted_ma": predicted}


def element_nodes(words):
    """Indices of the node words of an X element: those between its name and its subcircuit."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return plain[1:-1]


def probed_bias(text, cell="rxmix_bias"):
    """The netlist with a 0 V source on every terminal by which a start-up device reaches a net
    of the rest of the cell other than VSS, and on the drain of the reference diode.

    Returns the text, the start-up probes and the probe of the diode, each as the name of its
    current vector with the drawn sense positive."""
    lines = text.split("\n")
    begin = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)^\.subckt\s+{cell}\s", line)), None)
    if begin is None:
        raise InputError(f"the netlist has no .subckt {cell}")
    end = next((index for index in range(begin, len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])), None)
    if end is None:
        raise InputError(f"the .subckt {cell} has no .ends")
    body = [line.split() for line in lines[begin + 1:end]]
    elements = [words for words in body if words and words[0][0] in "Xx"]
    startup = [words for words in elements if STARTUP_DEVICE.match(words[0])]
    if not startup:
        raise InputError(f"{cell} has no start-up device (MSU1, CSU and the like)")
    diode = [words for words in elements if words[0].upper() == REFERENCE_DIODE]
    if len(diode) != 1:
        raise InputError(f"{cell} has no single reference diode {REFERENCE_DIODE}")
    ports = {word.upper() for word in lines[begin].split()[2:] if "=" not in word}
    outside = ports | {words[index].upper() for words in elements if words not in startup
                       for index in element_nodes(words)}

    sources = []

    def probe(words, index):
        name = f"vprobe{len(sources)}"
        net = words[index]
        words[index] = f"{net}_{name}"
        sources.append(f"{name} {net} {net}_{name} 0")
        return f"i(v.xdut.xbias.{name})"

    probes = [probe(words, index) for words in startup for index in element_nodes(words)
              if words[index].upper() != "VSS" and words[index].upper() in outside]
    if not probes:
        raise InputError(f"no start-up device of {cell} reaches the rest of the cell")
    reference = probe(diode[0], element_nodes(diode[0])[0])
    text = "\n".join(lines[:begin + 1] + [" ".join(words) for words in body] + sources + lines[end:])
    return text, probes, reference


def draw_deck(netlist, corner, supply):
    """Operating point of the rxmix top at its working state with the start-up devices probed."""
    text, startup, diode = probed_bias(Path(netlist).read_text())
    nodeset = " ".join(f"v(xdut.xbias.{net})={volts:g}" for net, volts in NODESET.items())
    lines = [
        "start-up current of rxmix_bias at its working state",
        text,
        corner_libraries(corner),
        f"vddm vddm 0 {supply:g}",
        f"vddb vddb 0 {supply:g}",
        *(f"r{name} {name} 0 25" for name in ("rfp", "rfn", "lop", "lon")),
        "xdut vddm vddb 0 rfp rfn lop lon ifp ifn rxmix",
        f".nodeset {nodeset}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata draw.txt {' '.join(startup)} {diode} i(vddm)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", startup, diode


def startup_draw(netlist, corner, supply, folder):
    """Current that the start-up devices draw from the rest of the cell, I0 and the core's
    supply current, in A, at the working state."""
    deck, startup, diode = draw_deck(netlist, corner, supply)
    run_deck(deck, folder, "draw.sp")
    values = operating_point(Path(folder) / "draw.txt")
    missing = [name for name in startup + [diode] if name not in values]
    if missing:
        raise InputError(f"{folder}/draw.txt: no column {', '.join(missing)}")
    return (sum(abs(values[name]) for name in startup), abs(values[diode]), -values[SUPPLY])
