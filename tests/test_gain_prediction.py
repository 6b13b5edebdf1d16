import pytest

from ascsize import InputError
from ascsize.compare import TOLERANCE_DB, compare, nominal, worst_corner

from conftest import judge_listed


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    from conftest import ROOT as root
    netlist = root / "build/netlist/rxmix_core_plain.spice"
    sizes = root / "build/sizes"
    if not netlist.is_file() or not (sizes / "rxmix_predictions.json").is_file():
        pytest.fail("run `make size netlist` first: the comparison needs the predictions and the netlist")
    return compare(root / "design/rxmix.toml", netlist, "rxmix_core_plain", sizes,
                   tmp_path_factory.mktemp("conv"))


@pytest.mark.parametrize("index, name", [(0, "gain_prediction_tt"), (1, "gain_prediction_worst")])
def test_predicted_gain_against_conv_bench(result, index, name):
    row = result[index]
    difference = row["predicted_gain_db"] - row["simulated_gain_db"]
    judge_listed(name, abs(difference) <= TOLERANCE_DB,
                 f"{row['corner']}: predicted {row['predicted_gain_db']:.2f} dB, conv bench "
                 f"{row['simulated_gain_db']:.2f} dB")


def test_predicted_current_against_conv_bench(result):
    for row in result:
        assert row["simulated_current_ma"] == pytest.approx(row["predicted_current_ma"], rel=0.05), row["corner"]


def test_worst_corner_picks_the_lowest_gain_in_either_order():
    rows = {"tt": {"gain_db": 5.0}, "a": {"gain_db": 7.0}, "b": {"gain_db": 6.5}}
    assert worst_corner(rows, "tt") == "b"
    rows = {"tt": {"gain_db": 5.0}, "a": {"gain_db": 6.5}, "b": {"gain_db": 7.0}}
    assert worst_corner(rows, "tt") == "a"
    with pytest.raises(InputError):
        worst_corner({"tt": {"gain_db": 5.0}}, "tt")


def test_prediction_without_corner_fails(root):
    from ascsize.spec import read_spec
    spec = read_spec(root / "signoff/rxmix.limits.toml")
    with pytest.raises(InputError, match="without corner"):
        nominal([{"supply": 1.2, "gain_db": 6.0}], spec)
