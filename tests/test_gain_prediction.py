import pytest

from ascsize import InputError
from ascsize.compare import TOLERANCE_DB, at_supply, compare, nominal, run_supplies
from ascsize.spec import read_spec, supply_range

from conftest import ROOT, judge_listed

CELLS = ("rxmix_core_plain", "rxmix_core")
SHORT = {"rxmix_core_plain": "plain", "rxmix_core": "core"}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
INJECTOR_SHARE = 0.20
LO_SHARE = 0.10
SPEC = read_spec(ROOT / "signoff/rxmix.limits.toml")
ENDS = supply_range(SPEC)


def own(corner):
    return SPEC.corner(corner).vdd


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    netlists = ROOT / "build/netlist"
    sizes = ROOT / "build/sizes"
    missing = [path for path in [netlists / f"{cell}.spice" for cell in CELLS] + [sizes / "rxmix_predictions.json"]
               if not path.is_file()]
    if missing:
        pytest.fail(f"run `make size netlist` first: missing {', '.join(map(str, missing))}")
    # each corner's own supply and both ends of the range share one pool
    rows = compare(ROOT / "design/rxmix.toml", netlists, CELLS, sizes, tmp_path_factory.mktemp("conv"), jobs=4,
                   supplies=(None, *ENDS))
    return {(row["cell"], row["corner"], row["supply"]): row for row in rows}


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    netlists = ROOT / "build/merged"
    missing = [netlists / f"{cell}.spice" for cell in CELLS if not (netlists / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"run `make extract` first: missing {', '.join(map(str, missing))}")
    rows = compare(ROOT / "design/rxmix.toml", netlists, CELLS, ROOT / "build/sizes",
                   tmp_path_factory.mktemp("conv_merged"), jobs=4, extracted=True)
    return {(row["cell"], row["corner"]): row for row in rows}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_gain_with_wiring_against_merged_conv_bench(merged, cell, corner):
    row = merged[cell, corner]
    difference = row["predicted_gain_db"] - row["simulated_gain_db"]
    judge_listed(f"gain_prediction_{SHORT[cell]}_{corner}_merged",
                 abs(difference) <= TOLERANCE_DB,
                 f"{cell} at {corner} on its merged extraction: gain with wiring predicted "
                 f"{row['predicted_gain_db']:.2f} dB, conv bench {row['simulated_gain_db']:.2f} dB")


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_predicted_gain_against_conv_bench(result, cell, corner):
    row = result[cell, corner, own(corner)]
    difference = row["predicted_gain_db"] - row["simulated_gain_db"]
    judge_listed(f"gain_prediction_{cell}_{corner}", abs(difference) <= TOLERANCE_DB,
                 f"{cell} at {corner}: predicted {row['predicted_gain_db']:.2f} dB, conv bench "
                 f"{row['simulated_gain_db']:.2f} dB")


@pytest.mark.parametrize("supply", ENDS)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_predicted_gain_at_the_supply_ends(result, cell, corner, supply):
    row = result[cell, corner, supply]
    difference = row["predicted_gain_db"] - row["simulated_gain_db"]
    judge_listed(f"gain_prediction_{cell}_{corner}_{supply:g}", abs(difference) <= TOLERANCE_DB,
                 f"{cell} at {corner}, {supply:g} V: predicted {row['predicted_gain_db']:.2f} dB, conv bench "
                 f"{row['simulated_gain_db']:.2f} dB")


def test_predicted_current_against_conv_bench(result):
    for key, row in result.items():
        assert row["simulated_current_ma"] == pytest.approx(row["predicted_current_ma"], rel=0.05), key


def test_injector_share_and_peak_against_conv_bench(result):
    # the check's fixed tail node and ideal LO against the injector inside the running core
    row = result["rxmix_core", "tt", own("tt")]
    assert row["simulated_injector_ma"] == pytest.approx(row["predicted_injector_ma"], rel=INJECTOR_SHARE)
    assert row["simulated_injector_peak_ma"] == pytest.approx(row["predicted_injector_peak_ma"], rel=INJECTOR_SHARE)


def test_lo_at_the_gates_against_conv_bench(result):
    row = result["rxmix_core", "tt", own("tt")]
    assert row["simulated_lo_injector_v"] == pytest.approx(row["predicted_lo_injector_v"], rel=LO_SHARE)
    simulated, predicted = row["simulated_lo_gate_v"], row["predicted_lo_gate_v"]
    judge_listed("lo_at_the_switch_gates_tt", abs(simulated / predicted - 1) <= LO_SHARE,
                 f"LO at the switch gates of rxmix_core at tt: {simulated:.3f} V simulated against "
                 f"{predicted:.3f} V predicted, over {LO_SHARE:.0%}")


def test_prediction_without_cell_fails():
    spec = read_spec(ROOT / "signoff/rxmix.limits.toml")
    with pytest.raises(InputError, match="without cell"):
        nominal([{"corner": "tt", "supply": 1.2, "gain_db": 6.0}], spec, "rxmix_core")


def test_predictions_of_another_cell_only_fail():
    spec = read_spec(ROOT / "signoff/rxmix.limits.toml")
    with pytest.raises(InputError, match="no predictions for rxmix_core"):
        nominal([{"cell": "rxmix_core_plain", "corner": "tt", "supply": 1.2, "gain_db": 6.0}], spec, "rxmix_core")


def test_predictions_at_one_supply_are_picked_by_supply():
    rows = [{"cell": "rxmix_core", "corner": "tt", "supply": supply, "gain_db": supply} for supply in (1.32, 1.08, 1.2)]
    assert at_supply(rows, SPEC, "rxmix_core", 1.08)["tt"]["gain_db"] == 1.08
    assert at_supply(rows, SPEC, "rxmix_core")["tt"]["gain_db"] == 1.2


def test_supply_without_predictions_fails():
    rows = [{"cell": "rxmix_core", "corner": "tt", "supply": 1.2, "gain_db": 6.0}]
    with pytest.raises(InputError, match="no predictions for rxmix_core at 1.08 V"):
        at_supply(rows, SPEC, "rxmix_core", 1.08)


def test_supply_ends_come_from_the_specification():
    assert run_supplies(ROOT / "design/rxmix.toml", None, True) == [None, *ENDS]
    assert run_supplies(ROOT / "design/rxmix.toml", [1.32, 1.32], False) == [1.32]
    assert run_supplies(ROOT / "design/rxmix.toml", None, False) == [None]


def test_supply_that_is_not_positive_fails():
    with pytest.raises(InputError, match="not positive"):
        run_supplies(ROOT / "design/rxmix.toml", [-1.08], False)


def test_extracted_comparison_without_merged_netlists_fails(tmp_path):
    with pytest.raises(InputError, match="run make extract first"):
        compare(ROOT / "design/rxmix.toml", tmp_path, ["rxmix_core"], ROOT / "build/sizes", tmp_path / "runs",
                extracted=True)
