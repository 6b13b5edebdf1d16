import math

import pytest

from ascsize.bench import run_deck
from ascsize.passives import mim_capacitance, resistance
from ascsize.sizes import read_sizes

from conftest import ROOT
from test_predictions import read_columns

TOLERANCE = 0.01
VOLTS = 0.01
HERTZ = 1e6
CORNERS = [("typ", 27.0), ("bcs", 125.0)]


def passives():
    sizes = read_sizes(ROOT / "design/sizes/rxmix.toml")
    return {name: entry for name, entry in sizes.items() if entry["kind"] in ("rppd", "rhigh", "cap_cmim")}


@pytest.fixture(scope="module", params=CORNERS, ids=[f"{corner}_{temp:g}" for corner, temp in CORNERS])
def simulated(request, tmp_path_factory):
    corner, temp = request.param
    lines = ["kit resistors and capacitors alone", f".lib cornerRES.lib res_{corner}",
             f".lib cornerCAP.lib cap_{corner}", f".temp {temp:g}"]
    resistors, capacitors = [], []
    for index, (name, entry) in enumerate(passives().items()):
        node = f"n{index}"
        if entry["kind"] == "cap_cmim":
            lines += [f"v{node} {node} 0 dc 0 ac 1",
                      f"x{node} {node} 0 cap_cmim w={entry['w']:g}u l={entry['l']:g}u m=1"]
            capacitors.append(f"let {name} = imag(-i(v{node})) / (2 * pi * {HERTZ:g})")
        else:
            lines += [f"v{node} {node} 0 dc {VOLTS:g}",
                      f"x{node} {node} 0 0 {entry['kind']} w={entry['w']:g}u l={entry['l']:g}u m=1 b=0"]
            resistors.append(f"let {name} = {VOLTS:g} / -i(v{node})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op", *resistors, f"wrdata op.txt {' '.join(line.split()[1] for line in resistors)}",
              f"ac lin 1 {HERTZ:g} {HERTZ:g}", *capacitors,
              f"wrdata ac.txt {' '.join(line.split()[1] for line in capacitors)}",
              "quit", ".endc", ".end"]
    folder = run_deck("\n".join(lines) + "\n", tmp_path_factory.mktemp(f"passives_{corner}"))
    values = read_columns(folder / "op.txt", [line.split()[1] for line in resistors])
    values.update(read_columns(folder / "ac.txt", [line.split()[1] for line in capacitors]))
    return corner, temp, {name: float(column[0]) for name, column in values.items()}


@pytest.mark.parametrize("name", sorted(passives()))
def test_passive_against_kit_model(simulated, name):
    corner, temp, values = simulated
    entry = passives()[name]
    if entry["kind"] == "cap_cmim":
        predicted = mim_capacitance(entry["w"], entry["l"], corner)
    else:
        predicted = resistance(entry["kind"], entry["w"], entry["l"], corner, temp)
    assert math.isfinite(values[name])
    assert predicted == pytest.approx(values[name], rel=TOLERANCE), (entry["kind"], predicted, values[name])
