import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from types import SimpleNamespace

import pytest

from ascsize import InputError
from ascsize.bench import MAX_STEP_PS, run_deck
from ascsize.compare import top_deck
from ascsize.spec import read_spec, supply_range
from ascsize.supply import DATA, ROW, bench_supplies, read, section

from benchdeck import CORE_OHM, figures, netlist, signoff_rules, with_behavioural
from conftest import ROOT, judge_listed

LIMITS = ROOT / "signoff/rxmix.limits.toml"
NETLIST = ROOT / "build/netlist/rxmix.spice"
SIZES = ROOT / "build/sizes"
LO_HZ = 5.1e9
NOMINAL = 1.2
SETTLE_PERIODS = 21
MEAN_PERIODS = 40

# behavioural core: 4 mA through 300 ohm at 1.2 V, 2 mA that ignores the supply, and a ripple at
# the LO frequency of 2 mA at 1.08 and 1.32 V. A window half an LO period too long or too late
# moves the figure by 0.09 points or more.
FIXED_MA = 2.0
RIPPLE_MA = 2.0
ANALYTIC_TOLERANCE = 0.01

# the prediction lay within 9 % of the schematic bench at every corner and supply, mostly low. A
# fifth of the bench figure still catches a factor of 2 or a swapped sign at the smallest figure
# (about 1.6 %), and the floor keeps a figure near zero from asking for more than the model holds.
SHARE = 0.20
FLOOR = 0.3
JOBS = 2

SPICE_UNITS = {"": 1.0, "n": 1e-9, "p": 1e-12}


def seconds(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([np]?)", text)
    assert match, f"unreadable time {text!r}"
    return float(match[1]) * SPICE_UNITS[match[2]]


def printed_figure(folder):
    values = figures((folder / "ngspice.out").read_text()).get("tail_dev_pct", [])
    if len(values) != 1:
        raise InputError(f"{folder}: the deck printed tail_dev_pct {len(values)} times, expected once")
    return values[0]


def at_supply(deck, supply):
    """The deck as sign-off runs it: the deck's own supply stays, and a later .param wins."""
    lines = deck.rstrip("\n").split("\n")
    assert lines[-1].strip().lower() == ".end"
    return "\n".join(lines[:-1] + [f".param vdd={supply:g}", ".end"]) + "\n"


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return netlist("supply", tmp_path_factory.mktemp("supply"))


# deck

def test_deck_follows_signoff_rules(deck):
    signoff_rules(deck)
    assert re.search(r"(?m)^VRFP SRFP GND 0$", deck) and re.search(r"(?m)^VRFN SRFN GND 0$", deck)


def test_deck_runs_twice_with_the_bench_supply_first(deck):
    control = re.search(r"(?ms)^\.control$(.*?)^\.endc$", deck)[1]
    steps = [line for line in control.splitlines() if line.split()[:1] in (["run"], ["meas"], ["alterparam"], ["reset"])]
    assert [line.split()[0] for line in steps] == ["run", "meas", "alterparam", "reset", "run", "meas"]
    assert steps[2] == f"alterparam vdd={NOMINAL:g}"
    assert re.search(r"(?m)^print tail_dev_pct$", control)


def test_mean_runs_over_whole_lo_periods(deck):
    stop = re.search(r"(?m)^\.tran (\S+) (\S+) 0 (\S+)$", deck)
    assert stop and seconds(stop[3]) == pytest.approx(MAX_STEP_PS * 1e-12)
    windows = re.findall(r"(?m)^meas tran (\w+) avg i\(vddm\) from=(\S+) to=(\S+)$", deck)
    assert [name for name, _, _ in windows] == ["tail_bench", "tail_nominal"]
    for _, start, end in windows:
        assert seconds(start) * LO_HZ == pytest.approx(SETTLE_PERIODS, abs=1e-6)
        assert (seconds(end) - seconds(start)) * LO_HZ == pytest.approx(MEAN_PERIODS, abs=1e-6)
        assert seconds(end) <= seconds(stop[2])


# behavioural mixer

@pytest.mark.parametrize("supply", [1.08, 1.32])
def test_figure_against_analytic(deck, tmp_path, supply):
    text = at_supply(with_behavioural(deck, fixed_ma=FIXED_MA, ripple_ma=RIPPLE_MA), supply)
    figure = printed_figure(run_deck(text, tmp_path / "run", "supply.sp"))
    fixed = FIXED_MA * 1e-3
    expected = 100 * ((supply / CORE_OHM + fixed) / (NOMINAL / CORE_OHM + fixed) - 1)
    assert figure == pytest.approx(expected, abs=ANALYTIC_TOLERANCE)


def test_figure_at_the_nominal_supply_is_zero(deck, tmp_path):
    text = at_supply(with_behavioural(deck, fixed_ma=FIXED_MA, ripple_ma=RIPPLE_MA), NOMINAL)
    assert printed_figure(run_deck(text, tmp_path / "run", "supply.sp")) == pytest.approx(0.0, abs=ANALYTIC_TOLERANCE)


# prediction files and report

def test_row_supplies_are_read_from_the_specification():
    assert bench_supplies(read_spec(LIMITS)) == [1.08, 1.14, 1.26, 1.32]


@pytest.mark.parametrize("supplies", [[1.32, 1.14, 1.08], [1.08, 1.26, 1.32]])
def test_supply_range_takes_the_least_and_the_greatest(supplies):
    spec = read_spec(LIMITS)
    spec.rows[ROW].at = {"vdd": supplies}
    assert supply_range(spec) == (1.08, 1.32)


def test_supply_range_reaches_a_corner_outside_the_row():
    spec = read_spec(LIMITS)
    spec.corners[0] = replace(spec.corners[0], vdd=1.4)
    assert supply_range(spec) == (1.08, 1.4)


@pytest.mark.parametrize("at, message", [({}, "no list at.vdd"), ({"vdd": [1.08, "high"]}, "not a number")])
def test_supply_range_without_readable_supplies_fails(at, message):
    spec = read_spec(LIMITS)
    spec.rows[ROW].at = at
    with pytest.raises(InputError, match=message):
        supply_range(spec)


def test_row_without_supplies_fails():
    spec = read_spec(LIMITS)
    spec.rows[ROW].at = {}
    with pytest.raises(InputError, match="no list at.vdd"):
        bench_supplies(spec)


def test_missing_prediction_file_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        read(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("[{\"corner\": \"tt\", \"supply\": 1.08, \"tail_dev_pct\": -4.2", "garbled"),
    ("[]", "no predictions"),
    ("[{\"corner\": \"tt\", \"supply\": 1.08}]", "without"),
    ("[{\"corner\": \"tt\", \"supply\": 1.08, \"tail_dev_pct\": \"low\"}]", "without"),
    ("[{\"corner\": \"tt\", \"supply\": 1.08, \"tail_dev_pct\": NaN}]", "nan"),
], ids=["truncated", "empty", "no_figure", "text", "nan"])
def test_garbled_prediction_file_fails(tmp_path, text, message):
    (tmp_path / DATA).write_text(text)
    with pytest.raises(InputError, match=message):
        read(tmp_path)


def report_row(value):
    return {"corner": "tt", "supply": 1.08, "unit_dev_pct": 0.0, "switch_source_v": 0.5, "replica_switch_v": 0.4,
            "nominal_tail_ma": 4.0, "tail_ma": 4.0 * (1 + value / 100), "static_dev_pct": value, "tail_dev_pct": value}


@pytest.mark.parametrize("value, missed", [(-10.01, True), (-9.99, False), (9.99, False), (10.01, True)])
def test_report_marks_a_value_past_either_limit(value, missed):
    model = SimpleNamespace(spec=read_spec(LIMITS))
    lines, misses = section(model, [report_row(value)])
    table = [line for line in lines if line.startswith("| tt | 1.08 |")]
    assert len(table) == 1
    assert table[0].endswith(" MISS |") == missed
    assert bool(misses) == missed


# prediction against the schematic

@pytest.fixture(scope="module")
def schematic_runs(deck, tmp_path_factory):
    """The sign-off deck on the schematic netlist of the top at every corner and supply of the row.
    20 runs of 24 simulated ns, about 14 CPU-seconds each, under 5 CPU-minutes in all."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST}: missing; run make netlist first")
    spec = read_spec(LIMITS)
    folder = tmp_path_factory.mktemp("supply_schematic")

    def one(task):
        corner, supply = task
        run = run_deck(top_deck(deck, NETLIST, corner, supply), folder / f"{corner.name}_{supply:g}", "supply.sp")
        return (corner.name, supply), printed_figure(run)

    tasks = [(corner, supply) for corner in spec.corners for supply in bench_supplies(spec)]
    with ThreadPoolExecutor(JOBS) as pool:
        return dict(pool.map(one, tasks))


@pytest.fixture(scope="module")
def predicted():
    try:
        return read(SIZES)
    except InputError as err:
        pytest.fail(str(err))


def test_prediction_covers_every_corner_and_supply(predicted):
    spec = read_spec(LIMITS)
    assert set(predicted) == {(corner.name, supply) for corner in spec.corners for supply in bench_supplies(spec)}


@pytest.mark.parametrize("supply", [1.08, 1.14, 1.26, 1.32])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"])
def test_prediction_against_schematic_bench(schematic_runs, predicted, corner, supply):
    simulated = schematic_runs[corner, supply]
    value = predicted[corner, supply]
    allowed = max(FLOOR, SHARE * abs(simulated))
    judge_listed(f"tail_supply_prediction_{corner}_{supply:g}", abs(value - simulated) <= allowed,
                 f"tail_dev_pct at {corner}, {supply:g} V: predicted {value:+.2f} %, schematic bench "
                 f"{simulated:+.2f} %, allowed {allowed:.2f} points")
