import math

import numpy as np
import pytest

from ascsize import InputError
from ascsize.compare import compare, default_cells, entry, nominal, read_predictions
from ascsize.crossing import Device, Side, figures, pair_at_crossings, tail_side
from ascsize.design import Design
from ascsize.spec import read_spec

from conftest import ROOT

LO_HZ = 5.1e9
PERIOD = 1 / LO_HZ
SAMPLES = 400
CASES = ROOT / "tests/cases/crossing_cores.spice"
MG1 = "@n.xdut.xmg1.nsg13_lv_nmos[ids]"
# the drawn core's lower LO devices, whose drains are XP
INJECTORS = ("@n.xdut.xmpa2.nsg13_lv_pmos[ids]", "@n.xdut.xmpa4.nsg13_lv_pmos[ids]")


def waveforms(rising, falling, between, phase=0.0, periods=60, samples=SAMPLES):
    """Gate difference sin(theta) and a pair current a + b cos(theta) + c cos(2 theta), which is
    rising at the rising crossings, falling at the falling ones and between at the midpoints."""
    time = np.arange(periods * samples + 1) * PERIOD / samples
    theta = 2 * math.pi * LO_HZ * time + phase
    a = ((rising + falling) / 2 + between) / 2
    b = (rising - falling) / 2
    c = ((rising + falling) / 2 - between) / 2
    return time, a + b * np.cos(theta) + c * np.cos(2 * theta), np.sin(theta)


# synthetic waveforms

@pytest.mark.parametrize("phase", [0.0, math.pi, 0.3])
@pytest.mark.parametrize("rising, falling", [(2.0e-3, 0.5e-3), (0.5e-3, 2.0e-3)])
def test_rising_falling_and_between(phase, rising, falling):
    time, pair, difference = waveforms(rising, falling, 1.5e-3, phase)
    result = pair_at_crossings(time, pair, difference, time[-1], 10e-9, LO_HZ)
    # crossings off the time points carry the error of linear interpolation
    tolerance = 1e-9 if phase in (0.0, math.pi) else 1e-4
    assert result["periods"] == 51
    assert result["rising_ma"] == pytest.approx(rising * 1e3, rel=tolerance)
    assert result["falling_ma"] == pytest.approx(falling * 1e3, rel=tolerance)
    assert result["mean_ma"] == pytest.approx((rising + falling) / 2 * 1e3, rel=tolerance)
    assert result["between_ma"] == pytest.approx(1.5, rel=tolerance)


def test_swapped_gates_swap_the_senses():
    time, pair, difference = waveforms(2.0e-3, 0.5e-3, 1.5e-3)
    result = pair_at_crossings(time, pair, -difference, time[-1], 10e-9, LO_HZ)
    assert result["rising_ma"] == pytest.approx(0.5)
    assert result["falling_ma"] == pytest.approx(2.0)


def test_only_the_last_whole_periods_count():
    time, pair, difference = waveforms(2.0e-3, 0.5e-3, 1.5e-3)
    # a different current before the window must not reach the figure
    pair = np.where(time < time[-1] - 51 * PERIOD - PERIOD / 8, 10e-3, pair)
    result = pair_at_crossings(time, pair, difference, time[-1], 10e-9, LO_HZ)
    assert result["rising_ma"] == pytest.approx(2.0)
    assert result["falling_ma"] == pytest.approx(0.5)
    assert len(result["times"]) == 102


def test_less_than_one_whole_period_fails():
    time, pair, difference = waveforms(2.0e-3, 0.5e-3, 1.5e-3)
    with pytest.raises(InputError, match="less than one whole LO period"):
        pair_at_crossings(time, pair, difference, time[-1], 0.99 * PERIOD, LO_HZ)


def test_one_whole_period_is_enough():
    time, pair, difference = waveforms(2.0e-3, 0.5e-3, 1.5e-3)
    result = pair_at_crossings(time, pair, difference, time[-1], 1.01 * PERIOD, LO_HZ)
    assert result["periods"] == 1
    assert result["rising_ma"] == pytest.approx(2.0)


def test_run_shorter_than_the_window_fails():
    time, pair, difference = waveforms(2.0e-3, 0.5e-3, 1.5e-3, periods=40)
    with pytest.raises(InputError, match="do not cover"):
        pair_at_crossings(time, pair, difference, time[-1], 10e-9, LO_HZ)


def test_extra_crossings_fail():
    time, pair, difference = waveforms(2.0e-3, 0.5e-3, 1.5e-3)
    glitch = (time > time[-1] - 5.9 * PERIOD) & (time < time[-1] - 5.8 * PERIOD)
    with pytest.raises(InputError, match="once every half LO period"):
        pair_at_crossings(time, pair, np.where(glitch, -1.0, difference), time[-1], 10e-9, LO_HZ)


def test_missing_crossings_fail():
    time, pair, difference = waveforms(2.0e-3, 0.5e-3, 1.5e-3)
    stopped = time > time[-1] - 5.05 * PERIOD
    with pytest.raises(InputError, match="fewer than 102 crossings"):
        pair_at_crossings(time, pair, np.where(stopped, 0.1, difference), time[-1], 10e-9, LO_HZ)


def test_unequal_lengths_fail():
    time, pair, difference = waveforms(2.0e-3, 0.5e-3, 1.5e-3)
    with pytest.raises(InputError, match="differ in shape"):
        pair_at_crossings(time, pair[:-1], difference, time[-1], 10e-9, LO_HZ)


# the same figure read from a run's data file

TWO_STACKS = Side(Device("MG1", "sg13_lv_nmos"), (Device("MPA2", "sg13_lv_pmos"), Device("MPA4", "sg13_lv_pmos")))


def write_run(path, side, drop=None):
    time, pair, difference = waveforms(2.0e-3, 0.5e-3, 1.5e-3, periods=204)
    first = 0.4e-3 + 0.2e-3 * np.cos(2 * math.pi * LO_HZ * time)
    second = 0.3e-3 * np.ones_like(time)
    columns = {"time": time, "v(ifp)": 0.8 + 0 * time, MG1: pair + first + second,
               side.injectors[0].probe: first, side.injectors[1].probe: second,
               "v(xdut.glp)": 0.95 + difference / 4, "v(xdut.gln)": 0.95 - difference / 4}
    names = [name for name in columns if name != drop]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row)
                                 for row in zip(*(columns[name] for name in names))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figures_subtract_every_injector_device(tmp_path):
    path = write_run(tmp_path / "conv.txt", TWO_STACKS)
    result = figures(path, TWO_STACKS, LO_HZ / 1e9, stop_ns=204 * PERIOD * 1e9)
    assert result["injectors"] == ["MPA2", "MPA4"]
    assert result["rising_ma"] == pytest.approx(2.0, rel=1e-6)
    assert result["falling_ma"] == pytest.approx(0.5, rel=1e-6)
    assert result["between_ma"] == pytest.approx(1.5, rel=1e-6)
    assert result["injector_mean_ma"] == pytest.approx(0.7, rel=1e-6)
    assert result["injector_peak_ma"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("drop", [MG1, "@n.xdut.xmpa4.nsg13_lv_pmos[ids]", "v(xdut.gln)"])
def test_missing_column_fails(tmp_path, drop):
    path = write_run(tmp_path / "conv.txt", TWO_STACKS, drop=drop)
    with pytest.raises(InputError, match="no column"):
        figures(path, TWO_STACKS, LO_HZ / 1e9, stop_ns=204 * PERIOD * 1e9)


def test_missing_run_fails(tmp_path):
    with pytest.raises(InputError, match="wrote no data"):
        figures(tmp_path / "conv.txt", TWO_STACKS, LO_HZ / 1e9)


# injector devices from the netlist

def test_devices_of_both_stacks_at_the_tail_node():
    side = tail_side(CASES, "core_two_stacks")
    assert side.transconductor == Device("MG1", "sg13_lv_nmos")
    assert [device.name for device in side.injectors] == ["MPA2", "MPA4"]
    assert side.injectors[1].probe == "@n.xdut.xmpa4.nsg13_lv_pmos[ids]"


@pytest.mark.parametrize("cell, expected", [("rxmix_core_plain", []), ("rxmix_core", ["MPA2", "MPA4"]),
                                            ("rxmix_core_series", ["MP1"])])
def test_devices_of_the_drawn_cores(cell, expected):
    netlist = ROOT / "build/netlist" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"run `make netlist` first: missing {netlist}")
    assert [device.name for device in tail_side(netlist, cell).injectors] == expected


def test_injector_off_the_tail_node_fails():
    with pytest.raises(InputError, match="no injector device of core_injector_off_tail"):
        tail_side(CASES, "core_injector_off_tail")


@pytest.mark.parametrize("cell", ["core_renamed", "core_swapped_pair"])
def test_netlist_without_the_transconductor_at_xp_fails(cell):
    with pytest.raises(InputError, match="no MG1"):
        tail_side(CASES, cell)


def test_merged_netlist_is_refused():
    netlist = ROOT / "build/merged/rxmix_core.spice"
    if not netlist.is_file():
        pytest.fail(f"run `make extract` first: missing {netlist}")
    with pytest.raises(InputError, match="no MG1"):
        tail_side(netlist, "rxmix_core")
    with pytest.raises(InputError, match="schematic netlists only"):
        tail_side(netlist, "rxmix_core", extracted=True)


def test_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        tail_side(tmp_path / "rxmix_core.spice", "rxmix_core")
    with pytest.raises(InputError, match="no subcircuit"):
        tail_side(CASES, "core_elsewhere")


# cells to run

def test_default_cells_follow_predictions_and_netlists(tmp_path, capsys):
    for cell in ("rxmix_core_plain", "rxmix_core", "rxmix_core_both_orders", "rxmix_core_series"):
        (tmp_path / f"{cell}.spice").write_text("")
    predictions = [{"cell": cell} for cell in ("rxmix_core", "rxmix_core_plain", "rxmix_core_both_orders")]
    assert default_cells(predictions, tmp_path) == ["rxmix_core_plain", "rxmix_core", "rxmix",
                                                    "rxmix_core_both_orders"]
    assert "rxmix_core_series.spice has no predictions" in capsys.readouterr().out
    (tmp_path / "rxmix_core_both_orders.spice").unlink()
    assert default_cells(predictions, tmp_path)[-1] == "rxmix_core_both_orders"
    assert default_cells(predictions, tmp_path, extracted=True) == ["rxmix_core_plain", "rxmix_core", "rxmix"]


def test_prediction_without_cell_fails_the_cell_list(tmp_path):
    with pytest.raises(InputError, match="without cell"):
        default_cells([{"corner": "tt"}], tmp_path)


def test_predicted_cell_without_netlist_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        compare(ROOT / "design/rxmix.toml", tmp_path, ["rxmix_core_both_orders"], ROOT / "build/sizes",
                tmp_path / "runs")


# one conv run of rxmix_core at tt, against a calculation from its device currents

@pytest.fixture(scope="module")
def core_run(tmp_path_factory):
    netlist = ROOT / "build/netlist/rxmix_core.spice"
    sizes = ROOT / "build/sizes"
    missing = [path for path in (netlist, sizes / "rxmix_predictions.json") if not path.is_file()]
    if missing:
        pytest.fail(f"run `make size netlist` first: missing {', '.join(map(str, missing))}")
    design = Design(ROOT / "design/rxmix.toml")
    spec = read_spec(design.specification)
    prediction = nominal(read_predictions(sizes), spec, "rxmix_core")["tt"]
    folder = tmp_path_factory.mktemp("crossing") / "conv"
    row = entry(design, spec, prediction, netlist, "rxmix_core", folder)
    return row, folder / "conv.txt"


def first_crossing(path, rising):
    """The pair current at the first crossing of the last 10 ns, worked out from the saved columns."""
    lines = path.read_text().splitlines()
    header = lines[0].split()
    data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    column = {name: data[:, index] for index, name in enumerate(header)}
    time = column["time"]
    gates = column["v(xdut.glp)"] - column["v(xdut.gln)"]
    for k in range(len(time) - 1):
        if time[k] < time[-1] - 10e-9:
            continue
        if (gates[k] < 0 <= gates[k + 1]) if rising else (gates[k] >= 0 > gates[k + 1]):
            break
    else:
        pytest.fail(f"{path}: no crossing in the last 10 ns")
    share = (0 - gates[k]) / (gates[k + 1] - gates[k])
    at = time[k] + share * (time[k + 1] - time[k])
    transconductor = column[MG1][k] + share * (column[MG1][k + 1] - column[MG1][k])
    injector = sum(column[name][k] + share * (column[name][k + 1] - column[name][k]) for name in INJECTORS)
    # PSP gives the PMOS's ids as the current out of its drain into XP
    return at, (transconductor - injector) * 1e3


@pytest.mark.parametrize("rising", [True, False])
def test_pair_current_against_device_currents(core_run, rising):
    row, path = core_run
    at, expected = first_crossing(path, rising)
    side = tail_side(ROOT / "build/netlist/rxmix_core.spice", "rxmix_core")
    result = figures(path, side, 5.1)
    match = np.nonzero(np.isclose(result["times"], at, rtol=0, atol=1e-15))[0]
    assert len(match) == 1, f"no crossing of the figure at {at:.6g} s"
    assert bool(result["rising"][match[0]]) is rising
    assert result["values_ma"][match[0]] == pytest.approx(expected, rel=1e-6)
    # the reported average spreads over the IF period by the RF's share of the pair current
    reported = row["crossing_rising_ma" if rising else "crossing_falling_ma"]
    assert reported == pytest.approx(expected, rel=0.15)
    assert reported == pytest.approx(result["rising_ma" if rising else "falling_ma"], rel=1e-12)
    assert row["injector_devices"] == ["MPA2", "MPA4"]
