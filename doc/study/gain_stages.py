#!/usr/bin/env python3
"""Stage-by-stage gain of the conv bench on the schematics, beside the prediction's factors.

Run from the project's root after make size netlist:
    python3 doc/study/gain_stages.py [--jobs N] [--cell CELL] [--corner CORNER] [--supply V]

The conv bench runs at every corner with the predicted bias, and the drain currents of MG1, MG2
and the four switches are saved with the RF and IF voltages. Three ratios split the gain:
the MG gates over the RF pins (coupling), the switches' RF channel current over the MG gates
(transconductance with the switch-source node and the drain loss), and the IF output over the
switches' RF current times (2/pi) RL (commutation, the quad's output conductance and the IF
pole). --supply runs the bench at another supply, with the sizing's prediction at that supply
where it made one (1.08 and 1.32 V) and otherwise with the bias of the corner's own, which gives
the switches more room.
"""
import argparse
import json
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ascsize.bench import bias_ports, conv_deck, read_columns, run_deck
from ascsize.spec import read_spec
from ascsize.spectrum import amplitude, db

CELLS = ("rxmix_core_plain", "rxmix_core")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def drain(device):
    return f"@n.xdut.x{device}.nsg13_lv_nmos[ids]"


PROBES = ("v(xdut.grp)", "v(xdut.grn)", *(drain(name) for name in ("mg1", "mg2", "ms1", "ms2", "ms3", "ms4")))


def stages(task):
    cell, corner, prediction, supply = task
    bias = {name: prediction[name.lower()] for name in bias_ports(cell)}
    deck = conv_deck(f"build/netlist/{cell}.spice", cell, corner, supply, bias, probes=PROBES)
    folder = run_deck(deck, Path(f"build/study/gain_stages/{cell}_{corner.name}_{supply:g}"))
    data = read_columns(folder / "conv.txt", ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", *PROBES])
    time = data["time"]

    def tone(values, hertz):
        return amplitude(time, values, hertz, 30e-9, 40e-9)

    rf, intermediate = 5.2e9, 1e8
    pins = tone(data["v(rfp)"] - data["v(rfn)"], rf)
    gates = tone(data["v(xdut.grp)"] - data["v(xdut.grn)"], rf)
    switches = tone(data[drain("ms1")] + data[drain("ms2")] - data[drain("ms3")] - data[drain("ms4")], rf)
    output = tone(data["v(ifp)"] - data["v(ifn)"], intermediate)
    simulated = {
        "coupling": db(gates / pins),
        "transconductance": db(2 / math.pi * switches / gates * prediction["load_ohm"]),
        "output": db(output / (2 / math.pi * switches * prediction["load_ohm"])),
        "gain": db(output / pins),
    }
    predicted = {
        "coupling": prediction["gain_schematic_coupling_db"],
        "transconductance": (prediction["gain_ideal_db"] + prediction["gain_schematic_node_db"]
                             + prediction["gain_schematic_drain_db"]),
        "output": prediction["gain_switching_db"] + prediction["gain_schematic_output_db"],
        "gain": prediction["schematic_gain_db"],
    }
    return cell, corner.name, predicted, simulated


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--cell", action="append", choices=CELLS)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--supply", type=float)
    args = parser.parse_args()
    spec = read_spec("signoff/rxmix.limits.toml")
    rows = json.loads(Path("build/sizes/rxmix_predictions.json").read_text())
    tasks = []
    for cell in args.cell or CELLS:
        for name in args.corner or CORNERS:
            corner = spec.corner(name)
            supply = args.supply or corner.vdd
            found = {row["supply"]: row for row in rows if row["cell"] == cell and row["corner"] == name}
            prediction = next((row for level, row in found.items() if abs(level - supply) < 1e-9),
                              found[corner.vdd])
            tasks.append((cell, corner, prediction, supply))
    print("| Cell | Corner | Coupling (dB) | Transconductance and node (dB) | Output (dB) | Gain (dB) |")
    print("|---|---|---|---|---|---|")
    with ProcessPoolExecutor(args.jobs) as pool:
        for cell, corner, predicted, simulated in pool.map(stages, tasks):
            cells = " | ".join(f"{predicted[key]:.2f} / {simulated[key]:.2f}"
                               for key in ("coupling", "transconductance", "output", "gain"))
            print(f"| {cell} | {corner} | {cells} |")


if __name__ == "__main__":
    main()
