import math
from pathlib import Path

from . import InputError
from .bench import MAX_STEP_PS, check_steps, read_columns
from .spectrum import GRID_POINTS, amplitude, db, open_circuit

COLUMNS = ("v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(srfp)", "v(srfn)")
DATA = "p1db_{step}.txt"
LEVELS_DBM = (-40.0, -22.0, -19.5, -17.0, -14.5, -12.0, -9.5, -7.0, -4.5)
COMPRESSION_DB = 1.0
RF_GHZ = 5.2
LO_GHZ = 5.1
SOURCE_OHM = 50.0
STOP_NS = 40.0
WINDOW_NS = 10.0
LEVEL_TOLERANCE_DB = 0.05


def compression_point(levels_dbm, gains_db, compression_db=COMPRESSION_DB):
    """Input level at which the gain has fallen by compression_db from the first step's gain,
    linear in dB between the two steps around it."""
    levels = [float(level) for level in levels_dbm]
    gains = [float(gain) for gain in gains_db]
    if len(levels) != len(gains) or len(levels) < 2:
        raise InputError(f"compression: {len(levels)} levels against {len(gains)} gains")
    if not all(math.isfinite(value) for value in levels + gains):
        raise InputError("compression: levels and gains must be finite")
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise InputError(f"compression: levels {levels} dBm must rise")

    drops = [gains[0] - gain for gain in gains]
    for step in range(1, len(drops)):
        if drops[step] >= compression_db:
            fraction = (compression_db - drops[step - 1]) / (drops[step] - drops[step - 1])
            return levels[step - 1] + fraction * (levels[step] - levels[step - 1])
    raise InputError(f"the gain falls by at most {max(drops[1:]):.3f} dB up to {levels[-1]:g} dBm, "
                     f"never by {compression_db:g} dB")


def step_amplitudes(path, dbm, points=GRID_POINTS):
    """IF, pin and source amplitudes of one step, refused unless its grid and level are right."""
    data = read_columns(path, COLUMNS)
    time = data["time"]
    stop = STOP_NS * 1e-9
    if abs(time[-1] - stop) > 1e-12:
        raise InputError(f"{path}: the transient ends at {time[-1]:.4g} s, not {stop:.4g} s")
    start = stop - WINDOW_NS * 1e-9
    check_steps(path, time, start, MAX_STEP_PS)

    if_hz = abs(RF_GHZ - LO_GHZ) * 1e9
    try:
        output = amplitude(time, data["v(ifp)"] - data["v(ifn)"], if_hz, start, stop, points)
        pins = amplitude(time, data["v(rfp)"] - data["v(rfn)"], RF_GHZ * 1e9, start, stop, points)
        source = amplitude(time, data["v(srfp)"] - data["v(srfn)"], RF_GHZ * 1e9, start, stop, points)
    except InputError as err:
        raise InputError(f"{path}: {err}") from err
    if min(output, pins, source) <= 0:
        raise InputError(f"{path}: no {RF_GHZ:g} GHz input or no IF output")

    offset = db(source / open_circuit(dbm, SOURCE_OHM))
    if abs(offset) > LEVEL_TOLERANCE_DB:
        raise InputError(f"{path}: the source is at {dbm + offset:.3f} dBm, not {dbm:g} dBm")
    return output, pins, source


def figures(folder, points=GRID_POINTS, levels_dbm=LEVELS_DBM):
    """P1dB and the small-signal gain at the pins. Compression is taken on the gain from the
    source's open-circuit voltage, so an input impedance that changes with drive counts too."""
    folder = Path(folder)
    extra = folder / DATA.format(step=len(levels_dbm))
    if extra.exists():
        raise InputError(f"{extra}: the bench ran more steps than the {len(levels_dbm)} levels known here")

    gains = []
    for step, dbm in enumerate(levels_dbm):
        output, pins, source = step_amplitudes(folder / DATA.format(step=step), dbm, points)
        if step == 0:
            small_signal = db(output / pins)
        gains.append(db(output / source))
    return {"p1db_dbm": compression_point(levels_dbm, gains), "gain_db": small_signal}
