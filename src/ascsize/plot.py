from pathlib import Path

import numpy as np

from . import InputError
from .lookup import load_table

LENGTHS = (0.13, 0.2, 0.5, 1.0, 2.0)
PANELS = (
    ("id", "ID/W (A/um)", True),
    ("gain", "gm/gds", True),
    ("ft", "fT (Hz)", True),
    ("vdsat", "vdsat (V)", False),
)


def register(sub):
    parser = sub.add_parser("plot", help="draw gm/ID charts from a table")
    parser.add_argument("--device", required=True, help="nmos or pmos")
    parser.add_argument("--process", required=True)
    parser.add_argument("--temp", type=int, default=27)
    parser.add_argument("--vds", type=float, default=0.6, help="VDS of the charts in V")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--out", default="build/plots")


def run(args):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as err:
        raise InputError("matplotlib is missing: install the plot extra (pip install -e .[plot])") from err

    table = load_table(args.device, args.process, args.temp, args.lut)
    figure, axes = plt.subplots(2, 2, figsize=(10, 8), sharex=True)
    for length in LENGTHS:
        vgs = table.axes["VGS"]
        gmid = table.look("gmid", length, vgs, args.vds)

        # strong-inversion side of the gm/ID peak only
        branch = slice(int(np.nanargmax(gmid)), None)
        values = {name: table.look(name, length, vgs, args.vds)[branch] for name in ("id", "ft", "vdsat")}
        values["gain"] = (table.look("gm", length, vgs, args.vds) / table.look("gds", length, vgs, args.vds))[branch]
        for axis, (name, label, logarithmic) in zip(axes.flat, PANELS):
            axis.plot(gmid[branch], values[name], label=f"L = {length:g} um")
            axis.set_ylabel(label)
            if logarithmic:
                axis.set_yscale("log")

    for axis in axes.flat:
        axis.grid(True, which="both", alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("gm/ID (1/V)")
    axes[0][0].legend()
    figure.suptitle(f"{table.device} {table.process} {table.temp} C, VDS = {args.vds:g} V, VSB = 0")
    figure.tight_layout()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{table.device}_{table.process}_{table.temp}_gmid.png"
    figure.savefig(path, dpi=120)
    plt.close(figure)
    print(f"ascsize plot: wrote {path}")
