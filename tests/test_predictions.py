import json
import math
from pathlib import Path

import numpy as np
import pytest

from ascsize import InputError
from ascsize.bench import corner_libraries, run_deck
from ascsize.core import NMOS
from ascsize.design import Design
from ascsize.lookup import load_table
from ascsize.operating import BOLTZMANN, Device, Operating, pair_iip3, white_noise_figure
from ascsize.sizes import read_sizes
from ascsize.spec import read_spec

from conftest import ROOT

NETLIST = ROOT / "build/netlist/rxmix_core_plain.spice"
PREDICTIONS = ROOT / "build/sizes/rxmix_predictions.json"

# a factor of two in the smallest margin (MG, about 38 mV) moves it by 19 mV
VOLTS = 0.01
S11_DB = 1.0
IIP3_DB = 1.0
PAIR_SPAN = 0.06


def read_columns(path, names, rows=1):
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{path}: ngspice wrote no data")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < rows + 1:
        pytest.fail(f"{path}: expected a header and at least {rows} rows")
    header = lines[0]
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as err:
        pytest.fail(f"{path}: unreadable number ({err})")
    if values.ndim != 2 or values.shape[1] != len(header):
        pytest.fail(f"{path}: rows do not match the {len(header)} names of the header")
    missing = [name for name in names if name not in header]
    if missing:
        pytest.fail(f"{path}: no column {', '.join(missing)} (found {' '.join(header)})")
    return {name: values[:, header.index(name)] for name in names}


@pytest.mark.parametrize("name, message", [
    ("wrdata_none.txt", "wrote no data"),
    ("wrdata_header.txt", "at least 1 rows"),
    ("wrdata_garbled.txt", "unreadable number"),
    ("wrdata_ragged.txt", "do not match"),
    ("wrdata_renamed.txt", "no column s11_db"),
])
def test_unreadable_simulation_output_fails(name, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        read_columns(ROOT / "tests/cases" / name, ["s11_db"])


def device(sizes, name):
    entry = sizes[name]
    return Device(name, l=entry["l"], w=entry["w"], wf=entry["wf"], ng=entry["ng"])


@pytest.fixture(scope="module")
def design():
    return Design(ROOT / "design/rxmix.toml")


@pytest.fixture(scope="module")
def tt(design):
    return read_spec(ROOT / design.specification).corner("tt")


@pytest.fixture(scope="module")
def predicted(tt):
    if not PREDICTIONS.is_file():
        pytest.fail(f"{PREDICTIONS} is missing: run `make size`")
    for row in json.loads(PREDICTIONS.read_text()):
        if row["cell"] == "rxmix_core_plain" and row["corner"] == "tt" and row["supply"] == tt.vdd:
            return row
    pytest.fail(f"{PREDICTIONS} holds no tt row at {tt.vdd:g} V: run `make size`")


@pytest.fixture(scope="module")
def sizes():
    return read_sizes(ROOT / "design/sizes/rxmix.toml")


@pytest.fixture(scope="module")
def table():
    try:
        return load_table(NMOS, "tt", 27, ROOT / "build/lut")
    except InputError as err:
        pytest.fail(f"{err}: run `make lut`")


@pytest.fixture(scope="module")
def core(design, tt, predicted, tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run `make netlist`")
    half = design.field("signals.source_ohm") / 2
    load = design.field("signals.if_load_pf")
    measured = {
        "vds_mt": "@n.xdut.xmt.nsg13_lv_nmos[vds]", "vdss_mt": "@n.xdut.xmt.nsg13_lv_nmos[vdss]",
        "vds_mg": "@n.xdut.xmg1.nsg13_lv_nmos[vds]", "vdss_mg": "@n.xdut.xmg1.nsg13_lv_nmos[vdss]",
        "vds_ms": "@n.xdut.xms1.nsg13_lv_nmos[vds]", "vdss_ms": "@n.xdut.xms1.nsg13_lv_nmos[vdss]",
    }
    deck = "\n".join([
        "operating point and rf port of rxmix_core_plain",
        f".include {NETLIST}",
        corner_libraries(tt),
        f"vdd vddm 0 {predicted['supply']:g}",
        "vss vss 0 0",
        f"vvtail vtail 0 {predicted['vtail']:.6f}",
        f"vvcmrf vcmrf 0 {predicted['vcmrf']:.6f}",
        f"vvcmlo vcmlo 0 {predicted['vcmlo']:.6f}",
        "vrfp srfp 0 dc 0 ac 0.5",
        "vrfn srfn 0 dc 0 ac -0.5",
        f"rrfp srfp rfp {half:g}",
        f"rrfn srfn rfn {half:g}",
        f"rlop lop 0 {half:g}",
        f"rlon lon 0 {half:g}",
        f"cifp ifp 0 {load:g}p",
        f"cifn ifn 0 {load:g}p",
        "xdut vddm vss rfp rfn lop lon ifp ifn vtail vcmrf vcmlo rxmix_core_plain",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        *(f"let {name} = {vector}" for name, vector in measured.items()),
        f"wrdata op.txt v(xdut.t) v(xdut.xp) {' '.join(measured)}",
        f"ac lin 1 {design.field('signals.rf_ghz')}g {design.field('signals.rf_ghz')}g",
        # open-circuit source of 1 V across 50 ohm: s11 = 2 v(port) - 1
        "let s11_db = db(2 * (v(rfp) - v(rfn)) - 1)",
        "wrdata ac.txt s11_db",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    folder = run_deck(deck, tmp_path_factory.mktemp("core_tt"))
    values = read_columns(folder / "op.txt", ["v(xdut.t)", "v(xdut.xp)", *measured])
    values.update(read_columns(folder / "ac.txt", ["s11_db"]))
    return {name: float(column[0]) for name, column in values.items()}


def test_headroom_against_operating_point(design, predicted, core, sizes, table):
    tail, source = predicted["tail_node"], predicted["switch_level"]
    assert core["v(xdut.t)"] == pytest.approx(tail, abs=VOLTS)
    assert core["v(xdut.xp)"] == pytest.approx(source, abs=VOLTS)
    assert core["vds_mt"] - core["vdss_mt"] == pytest.approx(predicted["margin_mt"], abs=VOLTS)
    # with the LO stopped MG's drain sits at the crossing level, not at its mean over the LO period
    assert core["vds_mg"] - core["vdss_mg"] == pytest.approx(predicted["margin_mg_crossing"], abs=VOLTS)

    # the op sits at the crossing, where each switch carries a quarter of the tail current, so the
    # predicted margin at half of it is moved by the tables' vdsat at the two currents
    switch = device(sizes, "MS1")
    current = predicted["current_ma"] * 1e-3
    vds = predicted["if_level"] - source
    full = Operating(table, switch, current / 2, vds, source)
    quarter = Operating(table, switch, current / 4, vds, source)
    crossing = predicted["margin_ms"] + full["vdsat"] - quarter["vdsat"]
    assert core["vds_ms"] - core["vdss_ms"] == pytest.approx(crossing, abs=VOLTS)


def test_s11_against_ac(predicted, core):
    assert core["s11_db"] == pytest.approx(predicted["schematic_s11_db"], abs=S11_DB)


def simulated_pair_iip3(pair, common_mode, drain, current, folder):
    deck = "\n".join([
        "transconductor pair alone",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        f"vcm cm 0 {common_mode:.6f}",
        "vdiff d 0 0",
        "egp gp cm d 0 0.5",
        "egn gn cm d 0 -0.5",
        f"vdp dp 0 {drain:g}",
        f"vdn dn 0 {drain:g}",
        f"xmg1 dp gp t 0 {NMOS} w={pair.w:g}u l={pair.l:g}u ng={pair.ng} m=1",
        f"xmg2 dn gn t 0 {NMOS} w={pair.w:g}u l={pair.l:g}u ng={pair.ng} m=1",
        f"itail t 0 {current:.6g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vdiff {-PAIR_SPAN:g} {PAIR_SPAN:g} 1m",
        "wrdata pair.txt i(vdp) i(vdn) v(t)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    run_deck(deck, folder)
    data = read_columns(folder / "pair.txt", ["v-sweep", "i(vdp)", "i(vdn)", "v(t)"], rows=100)
    swing = data["v-sweep"]
    output = data["i(vdn)"] - data["i(vdp)"]
    coefficients = np.polynomial.polynomial.polyfit(swing / PAIR_SPAN, output, 5)
    linear, cubic = coefficients[1] / PAIR_SPAN, coefficients[3] / PAIR_SPAN**3
    middle = len(swing) // 2
    return math.sqrt(4 / 3 * abs(linear / cubic)), float(data["v(t)"][middle])


# two fingers more is where the straight-line interpolation of the tables was 4.7 dB off
@pytest.mark.parametrize("extra_fingers", [0, 2])
def test_pair_iip3_against_pair_alone(design, predicted, sizes, table, tmp_path, extra_fingers):
    mg = device(sizes, "MG1")
    mg.ng += extra_fingers
    mg.w = round(mg.ng * mg.wf, 2)
    tail, source = predicted["tail_node"], predicted["switch_level"]
    current = predicted["current_ma"] * 1e-3
    common_mode = tail + Operating(table, mg, current / 2, source - tail, tail).vgs
    simulated, tail_node = simulated_pair_iip3(mg, common_mode, source, current, tmp_path)
    assert tail_node == pytest.approx(tail, abs=VOLTS)
    table_iip3 = pair_iip3(table, mg, current, source - tail, tail)
    assert 20 * math.log10(table_iip3 / simulated) == pytest.approx(0, abs=IIP3_DB), (table_iip3, simulated)


KT = BOLTZMANN * 300.0


@pytest.mark.parametrize("pair_pin, load_ohm, switches_sid, gain, expected", [
    # matched and noiseless: source and termination in both sidebands, 4 kT 50 ohm / 4 each
    (0.0, 0.0, 0.0, 1.0, 10 * math.log10(4)),
    # both MG at gamma 1 and 80 mS: 2 x 4 kT / gm = 100 kT at the pins against 50 kT
    (2 * 4 * KT / 0.08, 0.0, 0.0, 1.0, 10 * math.log10(8)),
    # two 100 ohm loads over a gain of 2: 2 x 4 kT 100 / 4 = 200 kT
    (0.0, 100.0, 0.0, 2.0, 10 * math.log10(8)),
    # switch noise 4 kT / 100 A^2/Hz into 100 ohm over a gain of 2: 100 kT
    (0.0, 100.0, 4 * KT / 100, 2.0, 10 * math.log10(10)),
])
def test_white_noise_figure_by_hand(pair_pin, load_ohm, switches_sid, gain, expected):
    figure = white_noise_figure(300.0, 50.0, 50.0, math.inf, pair_pin, load_ohm, switches_sid, gain)
    assert figure == pytest.approx(expected, abs=1e-9)
