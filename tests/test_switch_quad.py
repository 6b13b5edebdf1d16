import json

import numpy as np
import pytest

from ascsize import InputError
from ascsize.bench import corner_libraries, run_deck
from ascsize.core import NMOS
from ascsize.design import Design
from ascsize.lookup import load_table
from ascsize.operating import Device, Operating, drain_loss, settled_sources, switch_quad
from ascsize.sizes import read_sizes
from ascsize.spec import read_spec, supply_range

from conftest import ROOT
from test_predictions import read_columns

PREDICTIONS = ROOT / "build/sizes/rxmix_predictions.json"
# peaks and crossings only, so that ngspice can be run at the same four phases
PHASES = 4
SHARE = 0.15
VOLTS = 0.01
# the settled source node against a transient, and the drain loss in dB against frozen-phase AC runs
SETTLED_VOLTS = 0.015
LOSS_SHARE = 0.3
SPEC = read_spec(ROOT / Design(ROOT / "design/rxmix.toml").specification)
LOW, HIGH = supply_range(SPEC)


def hot_row(supply):
    """ff_hot, rxmix_core_plain: corner, prediction at the supply, table and switch."""
    corner = SPEC.corner("ff_hot")
    if not PREDICTIONS.is_file():
        pytest.fail(f"{PREDICTIONS} is missing: run `make size`")
    rows = [row for row in json.loads(PREDICTIONS.read_text())
            if row["cell"] == "rxmix_core_plain" and row["corner"] == "ff_hot" and abs(row["supply"] - supply) < 1e-9]
    if not rows:
        pytest.fail(f"{PREDICTIONS} holds no ff_hot row of rxmix_core_plain at {supply:g} V: run `make size`")
    try:
        table = load_table(NMOS, corner.process, int(corner.temp), ROOT / "build/lut")
    except InputError as err:
        pytest.fail(f"{err}: run `make lut`")
    entry = read_sizes(ROOT / "design/sizes/rxmix.toml")["MS1"]
    switch = Device("MS", l=entry["l"], w=entry["w"], wf=entry["wf"], ng=entry["ng"])
    return corner, rows[0], table, switch


@pytest.fixture(scope="module")
def hot():
    return hot_row(SPEC.corner("ff_hot").vdd)


@pytest.fixture(scope="module")
def low():
    return hot_row(LOW)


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


@pytest.mark.parametrize("supply", ["nominal", "low"])
def test_output_conductance_against_frozen_phases(hot, low, tmp_path, supply):
    # the far side of the quad is the mirror image of this one at every phase; at the low supply
    # the switch that carries the pair current is in triode at the LO peak
    corner, row, table, switch = hot if supply == "nominal" else low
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


def simulated_source_node(corner, switch, row, current, node_c, folder):
    """Mean, least and largest voltage of the switch-source node of one pair driven by the LO."""
    amplitude = row["lo_gate_v"] / 2
    lo_ghz = Design(ROOT / "design/rxmix.toml").field("signals.lo_ghz")
    period_ns = 1 / lo_ghz
    deck = "\n".join([
        "switch pair with its source node settled by the lo",
        corner_libraries(corner),
        f"vg1 g1 0 sin({row['vcmlo']:.6f} {amplitude:.6f} {lo_ghz:g}g 0 0 90)",
        f"vg2 g2 0 sin({row['vcmlo']:.6f} {-amplitude:.6f} {lo_ghz:g}g 0 0 90)",
        f"vd d 0 {row['if_level']:.6f}",
        f"xms1 d g1 x 0 {NMOS} w={switch.w:g}u l={switch.l:g}u ng={switch.ng} m=1",
        f"xms2 d g2 x 0 {NMOS} w={switch.w:g}u l={switch.l:g}u ng={switch.ng} m=1",
        f"itail x 0 {current:.6g}",
        f"cnode x 0 {node_c:.6g}",
        f".ic v(x)={row['switch_source_mean']:.6f}",
        f".tran 0.5p {20 * period_ns:.6g}n {16 * period_ns:.6g}n 0.5p uic",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "linearize",
        "wrdata node.txt v(x)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    run_deck(deck, folder)
    node = read_columns(folder / "node.txt", ["v(x)"], rows=100)["v(x)"]
    return float(np.mean(node)), float(node.min()), float(node.max())


def test_settled_source_node_against_transient(low, tmp_path):
    # the model takes the switches' own source capacitance at the crossing, which ngspice carries itself
    corner, row, table, switch = low
    current = row["current_ma"] * 1e-3 / 2
    node_c = 0.5e-12
    crossing = Operating(table, switch, current / 2, row["if_level"] - row["switch_source_mean"],
                         row["switch_source_mean"])
    lo_hz = Design(ROOT / "design/rxmix.toml").field("signals.lo_ghz") * 1e9
    predicted = settled_sources(table, switch, current, row["vcmlo"], row["lo_gate_v"] / 2, row["if_level"], 64,
                                node_c + 2 * (crossing["cgs"] + crossing["cjs"]), lo_hz)
    mean, least, largest = simulated_source_node(corner, switch, row, current, node_c, tmp_path)
    assert float(np.mean(predicted)) == pytest.approx(mean, abs=SETTLED_VOLTS)
    assert float(predicted.min()) == pytest.approx(least, abs=SETTLED_VOLTS)
    assert float(predicted.max()) == pytest.approx(largest, abs=SETTLED_VOLTS)


def simulated_peak_node(corner, switch, row, gates, current, node_c, load_ohm, load_c, loaded, folder):
    """Share of an RF current into each switch-source node that its two switches pass, at frozen gates.

    Both sides of the quad are drawn, driven in the differential RF mode, with each switch-source
    node held at its DC level by a tail current. The drains either see the IF nodes' impedance,
    held at the IF level through a bias tee, or are held by the sources themselves.
    """
    rf_ghz = Design(ROOT / "design/rxmix.toml").field("signals.rf_ghz")
    drains = [f"vdp ifp 0 {row['if_level']:.6f}", f"vdn ifn 0 {row['if_level']:.6f}"]
    if loaded:
        drains = [f"vdp bp 0 {row['if_level']:.6f}", f"vdn bn 0 {row['if_level']:.6f}",
                  "lfp bp ifp 1", "lfn bn ifn 1",
                  "cbp ifp ap 1", "cbn ifn an 1",
                  f"rlp ap 0 {load_ohm:.6g}", f"rln an 0 {load_ohm:.6g}",
                  f"clp ap 0 {load_c:.6g}", f"cln an 0 {load_c:.6g}"]
    deck = "\n".join([
        "switch quad at the lo peak, rf current into the switch-source nodes",
        corner_libraries(corner),
        f"vg1 g1 0 {gates[0]:.6f}",
        f"vg2 g2 0 {gates[1]:.6f}",
        *drains,
        # MS1 and MS2 on XP, MS3 and MS4 on XN, each pair's gates on GLP and GLN
        f"xms1 s1 g1 xp 0 {NMOS} w={switch.w:g}u l={switch.l:g}u ng={switch.ng} m=1",
        f"xms2 s2 g2 xp 0 {NMOS} w={switch.w:g}u l={switch.l:g}u ng={switch.ng} m=1",
        f"xms3 ifn g1 xn 0 {NMOS} w={switch.w:g}u l={switch.l:g}u ng={switch.ng} m=1",
        f"xms4 ifp g2 xn 0 {NMOS} w={switch.w:g}u l={switch.l:g}u ng={switch.ng} m=1",
        "vm1 ifp s1 0",
        "vm2 ifn s2 0",
        f"itp xp 0 dc {current:.6g} ac 1",
        f"itn xn 0 dc {current:.6g} ac 1 180",
        f"cxp xp 0 {node_c:.6g}",
        f"cxn xn 0 {node_c:.6g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin 1 {rf_ghz:g}g {rf_ghz:g}g",
        "let passed = abs(i(vm1) + i(vm2))",
        "wrdata ac.txt passed",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    run_deck(deck, folder)
    return float(read_columns(folder / "ac.txt", ["passed"])["passed"][0])


def test_drain_loss_at_the_lo_peak_against_frozen_phase(low, tmp_path):
    # with four phases only the two LO peaks carry weight, so the loss is that of the peak
    corner, row, table, switch = low
    current = row["current_ma"] * 1e-3 / 2
    amplitude = row["lo_gate_v"] / 2
    design = Design(ROOT / "design/rxmix.toml")
    omega = 2 * np.pi * design.field("signals.rf_ghz") * 1e9
    load_c = design.field("signals.if_load_pf") * 1e-12
    node_c = 0.3e-12
    predicted = drain_loss(table, switch, current, row["vcmlo"], amplitude, row["if_level"], 1j * omega * node_c,
                           row["load_ohm"], load_c, omega, phases=PHASES)
    gates = (row["vcmlo"] + amplitude, row["vcmlo"] - amplitude)
    passed = {loaded: simulated_peak_node(corner, switch, row, gates, current, node_c, row["load_ohm"], load_c,
                                          loaded, tmp_path / f"loaded_{loaded}")
              for loaded in (True, False)}
    simulated = passed[True] / passed[False]
    assert 20 * np.log10(predicted) == pytest.approx(20 * np.log10(simulated), rel=LOSS_SHARE)
    # at the low supply the peak loses a good part of a dB, which a sign error or a missing drain would not
    assert predicted < 0.95


def test_drain_loss_grows_as_the_drains_lose_headroom(low):
    _, row, table, switch = low
    current = row["current_ma"] * 1e-3 / 2
    omega = 2 * np.pi * 5.2e9
    losses = [drain_loss(table, switch, current, row["vcmlo"], row["lo_gate_v"] / 2, level, 1j * omega * 0.3e-12,
                         row["load_ohm"], 1e-12, omega) for level in (row["if_level"] + 0.1, row["if_level"])]
    assert losses[0] > losses[1]


def test_phases_that_do_not_divide_the_period_fail(low):
    _, row, table, switch = low
    with pytest.raises(InputError, match="do not divide"):
        settled_sources(table, switch, row["current_ma"] * 1e-3 / 2, row["vcmlo"], row["lo_gate_v"] / 2,
                        row["if_level"], 60, 0.8e-12, 5.1e9)


@pytest.mark.parametrize("current, capacitance, message", [
    (0.5, 0.8e-12, "cannot carry"),
    # too small a capacitance for the time step throws the node out of the table
    (None, 1e-18, "left 0"),
    # a node far slower than the LO period still drifts after every period allowed
    (None, 1e-9, "does not repeat"),
])
def test_source_node_that_cannot_settle_fails(low, current, capacitance, message):
    _, row, table, switch = low
    with pytest.raises(InputError, match=message):
        settled_sources(table, switch, current or row["current_ma"] * 1e-3 / 2, row["vcmlo"], row["lo_gate_v"] / 2,
                        row["if_level"], 64, capacitance, 5.1e9)
