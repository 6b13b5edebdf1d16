import json

import numpy as np
import pytest

from ascsize import InputError
from ascsize.bench import corner_libraries, run_deck
from ascsize.core import NMOS
from ascsize.design import Design
from ascsize.lookup import load_table
from ascsize.operating import Device, switch_quad
from ascsize.sizes import read_sizes
from ascsize.spec import read_spec

from conftest import ROOT
from test_predictions import read_columns

PREDICTIONS = ROOT / "build/sizes/rxmix_predictions.json"
# peaks and crossings only, so that ngspice can be run at the same four phases
PHASES = 4
SHARE = 0.15
VOLTS = 0.01


@pytest.fixture(scope="module")
def hot():
    design = Design(ROOT / "design/rxmix.toml")
    corner = read_spec(ROOT / design.specification).corner("ff_hot")
    if not PREDICTIONS.is_file():
        pytest.fail(f"{PREDICTIONS} is missing: run `make size`")
    rows = [row for row in json.loads(PREDICTIONS.read_text())
            if row["cell"] == "rxmix_core_plain" and row["corner"] == "ff_hot" and row["supply"] == corner.vdd]
    if not rows:
        pytest.fail(f"{PREDICTIONS} holds no ff_hot row of rxmix_core_plain: run `make size`")
    try:
        table = load_table(NMOS, corner.process, int(corner.temp), ROOT / "build/lut")
    except InputError as err:
        pytest.fail(f"{err}: run `make lut`")
    entry = read_sizes(ROOT / "design/sizes/rxmix.toml")["MS1"]
    switch = Device("MS", l=entry["l"], w=entry["w"], wf=entry["wf"], ng=entry["ng"])
    return corner, rows[0], table, switch


def simulated_quad(corner, switch, gates, level, current, shunt_g, folder):
    """One side of the quad at frozen gates, its drains driven in the differential IF mode."""
    deck = "\n".join([
        "switch pair at a frozen lo phase",
        corner_libraries(corner),
        f"vg1 g1 0 {gates[0]:.6f}",
        f"vg2 g2 0 {gates[1]:.6f}",
        f"vdp ifp 0 dc {level:.6f} ac 1",
        f"vdn ifn 0 dc {level:.6f} ac 1 180",
        f"xms1 ifp g1 x 0 {NMOS} w={switch.w:g}u l={switch.l:g}u ng={switch.ng} m=1",
        f"xms2 ifn g2 x 0 {NMOS} w={switch.w:g}u l={switch.l:g}u ng={switch.ng} m=1",
        f"itail x 0 {current:.6g}",
        f"rshunt x s {1 / shunt_g:.6g}",
        "cshunt s 0 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "wrdata op.txt v(x)",
        "ac lin 1 100meg 100meg",
        # IFP takes MS1 and MS4, and MS4 carries what MS2 here carries with its sign turned
        "let conductance = real(i(vdn) - i(vdp))",
        "wrdata ac.txt conductance",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    run_deck(deck, folder)
    source = read_columns(folder / "op.txt", ["v(x)"])
    conductance = read_columns(folder / "ac.txt", ["conductance"])
    return float(source["v(x)"][0]), float(conductance["conductance"][0])


def test_output_conductance_against_frozen_phases(hot, tmp_path):
    # the far side of the quad is the mirror image of this one at every phase
    corner, row, table, switch = hot
    current = row["current_ma"] * 1e-3 / 2
    amplitude = row["lo_gate_v"] / 2
    shunt_g = 2e-3
    predicted = switch_quad(table, switch, current, row["vcmlo"], amplitude, row["if_level"], shunt_g,
                            phases=PHASES)
    sources = []
    conductances = []
    for index, phase in enumerate(2 * np.pi * np.arange(PHASES) / PHASES):
        swing = amplitude * np.cos(phase)
        source, conductance = simulated_quad(corner, switch, (row["vcmlo"] + swing, row["vcmlo"] - swing),
                                             row["if_level"], current, shunt_g, tmp_path / f"phase{index}")
        sources.append(source)
        conductances.append(conductance)
    assert predicted["source_low"] == pytest.approx(min(sources), abs=VOLTS)
    assert predicted["source_high"] == pytest.approx(max(sources), abs=VOLTS)
    # the mean is MG's drain in the sizing
    assert predicted["source_mean"] == pytest.approx(np.mean(sources), abs=VOLTS)
    # 1.4 mS of quad against 6 mS of load is a factor the gain prediction cannot lose
    assert predicted["conductance"] == pytest.approx(np.mean(conductances), rel=SHARE)


def test_less_drain_headroom_raises_the_conductance(hot):
    _, row, table, switch = hot
    current = row["current_ma"] * 1e-3 / 2
    amplitude = row["lo_gate_v"] / 2
    quads = [switch_quad(table, switch, current, row["vcmlo"], amplitude, level, 2e-3)
             for level in (row["if_level"] + 0.1, row["if_level"], row["if_level"] - 0.05)]
    assert quads[0]["conductance"] < quads[1]["conductance"] < quads[2]["conductance"]


def test_pair_that_cannot_carry_its_current_fails(hot):
    _, row, table, switch = hot
    with pytest.raises(InputError, match="cannot carry"):
        switch_quad(table, switch, 0.5, row["vcmlo"], row["lo_gate_v"] / 2, row["if_level"], 2e-3)
