import json

import pytest

from ascsize.bench import corner_libraries, run_deck
from ascsize.design import Design
from ascsize.spec import read_spec

from conftest import ROOT
from test_predictions import read_columns

NETLIST = ROOT / "build/netlist/rxmix.spice"
PREDICTIONS = ROOT / "build/sizes/rxmix_predictions.json"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
TAIL = 0.05
BIAS = 0.10
# a VCMLO off by its amplifier's offset moves the switch-source node by as much
VOLTS = 0.03
NODES = {"vtail": "vtail", "vcmrf": "vcmrf", "vcmlo": "vcmlo", "vb": "vb", "vcminj": "vcminj",
         "tail_level": "xbias.tr", "switch_level": "xbias.sref"}


def prediction(corner, supply):
    if not PREDICTIONS.is_file():
        pytest.fail(f"{PREDICTIONS}: missing; run make size first")
    for row in json.loads(PREDICTIONS.read_text()):
        if row["cell"] == "rxmix_core" and row["corner"] == corner and row["supply"] == supply:
            return row
    pytest.fail(f"no prediction of rxmix_core at {corner}, {supply:g} V")


@pytest.fixture(scope="module", params=CORNERS)
def operating(request, tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST}: missing; run make netlist first")
    design = Design(ROOT / "design/rxmix.toml")
    corner = read_spec(ROOT / design.specification).corner(request.param)
    nets = " ".join(f"v(xdut.{net})" for net in NODES.values())
    deck = "\n".join([
        "bias cell and core at their operating point",
        f".include {NETLIST}",
        corner_libraries(corner),
        f"vddm vddm 0 {corner.vdd:g}",
        f"vddb vddb 0 {corner.vdd:g}",
        *(f"r{name} {name} 0 25" for name in ("rfp", "rfn", "lop", "lon")),
        "xdut vddm vddb 0 rfp rfn lop lon ifp ifn rxmix",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let core_ma = -i(vddm) * 1000",
        "let bias_ma = -i(vddb) * 1000",
        f"wrdata op.txt core_ma bias_ma {nets}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    folder = run_deck(deck, tmp_path_factory.mktemp(f"bias_{corner.name}"))
    names = ["core_ma", "bias_ma"] + [f"v(xdut.{net})" for net in NODES.values()]
    values = read_columns(folder / "op.txt", names)
    return corner, {name: float(column[0]) for name, column in values.items()}


def test_tail_current_against_operating_point(operating):
    corner, simulated = operating
    predicted = prediction(corner.name, corner.vdd)["bias"]
    assert simulated["core_ma"] == pytest.approx(predicted["core_tail_ma"], rel=TAIL)


def test_bias_current_against_operating_point(operating):
    corner, simulated = operating
    predicted = prediction(corner.name, corner.vdd)["bias"]
    assert simulated["bias_ma"] == pytest.approx(predicted["bias_ma"], rel=BIAS)


@pytest.mark.parametrize("name", sorted(NODES))
def test_node_against_operating_point(operating, name):
    corner, simulated = operating
    predicted = prediction(corner.name, corner.vdd)["bias"]
    assert simulated[f"v(xdut.{NODES[name]})"] == pytest.approx(predicted[name], abs=VOLTS)


def test_supply_current_at_ff_hot_within_budget():
    design = Design(ROOT / "design/rxmix.toml")
    predicted = prediction("ff_hot", 1.2)
    assert predicted["supply_ma"] <= design.field("bias.supply_budget_ma")
