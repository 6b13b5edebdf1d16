import argparse
import os
import sys
from pathlib import Path

from . import InputError, twotone as two_tone
from .bench import MAX_STEP_PS, check_steps, conv_figures, read_columns
from .p1db import figures as p1db_figures
from .spectrum import GRID_POINTS
from .startup import figures as startup_figures

CONV_DATA = "conv.txt"
SUPPLIES = ("i(vddm)", "i(vddb)")
STOP_NS = 40.0
WINDOW_NS = 10.0


def conv(folder, points=GRID_POINTS, window_ns=WINDOW_NS, stop_ns=STOP_NS):
    figures = conv_figures(Path(folder) / CONV_DATA, window_ns=window_ns, stop_ns=stop_ns,
                           supplies=SUPPLIES, points=points, max_step_ps=MAX_STEP_PS)
    return {"gain_db": figures["gain_db"], "idd_ma": figures["idd_ma"],
            "if_cm_v": figures["if_common_v"]}


TWOTONE_DATA = "twotone.txt"


def twotone(folder, points=GRID_POINTS, window_ns=two_tone.WINDOW_NS):
    """Intercept and IM3 slope of each side, lower then upper, so that each is judged."""
    path = Path(folder) / TWOTONE_DATA
    data = read_columns(path, two_tone.COLUMNS)
    _, windows, _ = two_tone.timing(window_ns=window_ns)
    check_steps(path, data["time"], windows[0][0] * 1e-9, MAX_STEP_PS)
    try:
        figures = two_tone.measure(data, window_ns=window_ns, points=points)
    except InputError as err:
        raise InputError(f"{path}: {err}") from err
    return {"iip3_dbm": (figures["iip3_lower_dbm"], figures["iip3_upper_dbm"]),
            "im3_slope": (figures["im3_slope_lower"], figures["im3_slope_upper"]),
            "gain_db": figures["gain_db"], "if_cm_v": figures["if_common_v"]}


BENCHES = {"conv": conv, "p1db": p1db_figures, "startup": startup_figures, "twotone": twotone}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ascsize.measure",
                                     description="figures of a bench run, as 'name = number'")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--points", type=int, default=GRID_POINTS,
                        help=f"spectrum grid over the window, at least {GRID_POINTS}")
    args = parser.parse_args(argv)

    # every figure is computed before the first is printed, so a failed run prints none
    try:
        if not args.folder:
            raise InputError("no run folder: SIGNOFF_DIR is not set and --folder is not given")
        figures = BENCHES[args.bench](args.folder, points=args.points)
    except InputError as err:
        print(f"ascsize.measure {args.bench}: {err}", file=sys.stderr)
        return 2
    # a figure that the circuit never reached is printed as ngspice prints a failed measure
    for name, value in figures.items():
        for each in value if isinstance(value, tuple) else (value,):
            print(f"{name} = failed" if each is None else f"{name} = {each:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
