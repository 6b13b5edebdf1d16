import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from ascsize import InputError
from ascsize.bench import corner_libraries, run_deck
from ascsize.design import Design
from ascsize.spec import read_spec
from ascsize.startup import (AFTER_US, MAX_STEP_NS, NODESET, OPERATING_DATA, RAMPS, figures, predicted_tail_ma,
                            probed_bias, ramp_settle_ns, reference_ma, settle_ns, startup_draw)

from benchdeck import netlist, signoff_rules, with_behavioural
from benchdeck import figures as printed
from conftest import ROOT, judge_listed

CASE = ROOT / "tests/cases/rxmix_startup.spice"
NETLIST = ROOT / "build/netlist/rxmix.spice"
PREDICTIONS = ROOT / "build/sizes/rxmix_predictions.json"
SPECIFICATION = ROOT / "signoff/rxmix.limits.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
SUPPLIES = [1.08, 1.2, 1.32]
LIMIT_NS = 2000.0
CORE_MA = 4.0

# A start-up that draws under 1 % of I0 moves the reference less than the sizing's model of the
# cell can tell (its tail current is good to a few percent), which a designer calls nothing.
DRAW_SHARE = 0.01
# I0 from the probe against the sizing, loose enough for the model and tight against a factor of 2
UNIT_TOLERANCE = 0.10


def lag_settle_ns(tau_us, ramp_us, band=0.05):
    """Settling of a first-order lag that follows a linear ramp: the error at the end of the ramp
    is (tau/T)(1 - exp(-T/tau)) and decays with tau from there."""
    error = tau_us / ramp_us * (1 - math.exp(-ramp_us / tau_us))
    return max(0.0, tau_us * math.log(error / band)) * 1e3


def write_predictions(folder, core_ma, corner="tt", supply=1.2, name="predictions.json"):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([{"cell": "rxmix_core", "corner": corner, "supply": supply,
                                 "bias": {"core_tail_ma": core_ma}}]))
    return path


# the deck

@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return netlist("startup", tmp_path_factory.mktemp("startup_deck"))


def test_deck_follows_signoff_rules(deck):
    signoff_rules(deck, plain_supplies=False)
    for supply in ("VDDM", "VDDB"):
        assert re.search(rf"(?m)^{supply} {supply} GND dc \{{vdd\}} pwl\(0 0 \{{ramp\}} \{{vdd\}}\)$", deck)
    for source in ("VRFP", "VRFN", "VLOP", "VLON"):
        assert re.search(rf"(?m)^{source} \w+ GND 0$", deck)


def test_deck_runs_each_ramp_long_enough(deck):
    control = re.search(r"(?ms)^\.control$(.*?)^\.endc$", deck)[1]
    ramps = re.findall(r"(?m)^\.param ramp=(\S+)u$", deck) + re.findall(r"(?m)^alterparam ramp=(\S+)u$", control)
    runs = re.findall(r"(?m)^tran (\S+)n (\S+)u 0 (\S+)n$", control)
    written = re.findall(r"(?m)^wrdata (\S+) i\(vddm\)$", control)
    assert [float(ramp) for ramp in ramps] == [ramp_us for _, ramp_us in RAMPS]
    assert written == [name for name, _ in RAMPS]
    assert len(runs) == len(RAMPS)
    for (_, stop, step), (_, ramp_us) in zip(runs, RAMPS):
        assert float(stop) - ramp_us >= AFTER_US
        assert float(step) == MAX_STEP_NS
    assert re.search(rf"(?m)^wrdata {OPERATING_DATA} i\(vddm\)", control)
    assert control.index("op\n") < control.index("tran ")


def test_deck_sets_the_working_state(deck):
    line = re.search(r"(?m)^\.nodeset (.*)$", deck)[1]
    found = dict(re.findall(r"v\(xdut\.xbias\.(\w+)\)=(\S+)", line))
    assert {net: float(volts) for net, volts in found.items()} == NODESET


# a behavioural cell through the whole deck and the post script

def behavioural_run(deck, folder, **parameters):
    return run_deck(with_behavioural(deck, CASE, **parameters), folder, "startup.sp")


@pytest.fixture(scope="module")
def lagging(deck, tmp_path_factory):
    return behavioural_run(deck, tmp_path_factory.mktemp("startup_lag"), tau=500e-9, core_ma=CORE_MA)


def test_settling_against_analytic(lagging, tmp_path):
    result = figures(lagging, corner="tt", supply=1.2, predictions=write_predictions(tmp_path, CORE_MA))
    expected = [lag_settle_ns(0.5, ramp_us) for _, ramp_us in RAMPS]
    assert expected[0] > 1000 and expected[1] == 0
    assert result["settle_ns"] == pytest.approx(expected, abs=1.0)
    assert result["reference_ma"] == pytest.approx(CORE_MA, rel=1e-4)


def test_post_script_prints_both_ramps(lagging, tmp_path):
    write_predictions(tmp_path, CORE_MA, name="build/sizes/rxmix_predictions.json")
    result = subprocess.run([sys.executable, "-m", "ascsize.measure", "startup"], cwd=tmp_path,
                            env=os.environ | {"SIGNOFF_DIR": str(lagging), "SIGNOFF_CORNER": "tt",
                                              "SIGNOFF_VDD": "1.2"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert len(values["settle_ns"]) == 2
    assert values["settle_ns"][0] == pytest.approx(lag_settle_ns(0.5, 1.0), abs=MAX_STEP_NS)


def test_cell_that_never_settles_fails_the_measure(deck, tmp_path):
    # a lag of 2 us is still 16 % short of the reference 4 us after the 1 us ramp
    folder = behavioural_run(deck, tmp_path / "run", tau=2e-6, core_ma=CORE_MA)
    predictions = write_predictions(tmp_path, CORE_MA, name="build/sizes/rxmix_predictions.json")
    assert figures(folder, corner="tt", supply=1.2, predictions=predictions)["settle_ns"][0] is None
    result = subprocess.run([sys.executable, "-m", "ascsize.measure", "startup", "--folder", str(folder)],
                            cwd=tmp_path, env=os.environ | {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert re.search(r"(?m)^settle_ns = failed$", result.stdout)
    assert len(printed(result.stdout)["settle_ns"]) == 1


@pytest.mark.parametrize("predicted, passes", [(2 * CORE_MA * 0.99, True), (2 * CORE_MA * 1.01, False)])
def test_reference_below_half_the_prediction_is_refused(lagging, tmp_path, predicted, passes):
    predictions = write_predictions(tmp_path, predicted)
    if passes:
        assert reference_ma(lagging, "tt", 1.2, predictions)[0] == pytest.approx(CORE_MA, rel=1e-4)
    else:
        with pytest.raises(InputError, match="did not hold the loop"):
            reference_ma(lagging, "tt", 1.2, predictions)


@pytest.mark.parametrize("corner, supply", [("ss_cold", 1.2), ("tt", 1.08)])
def test_missing_prediction_is_refused(lagging, tmp_path, corner, supply):
    with pytest.raises(InputError, match="no single prediction"):
        reference_ma(lagging, corner, supply, write_predictions(tmp_path, CORE_MA), SPECIFICATION)


def two_corners(folder, first, second):
    path = folder / "two.json"
    path.write_text(json.dumps([{"cell": "rxmix_core", "corner": name, "supply": 1.2, "bias": {"core_tail_ma": tail}}
                                for name, tail in (first, second)]))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_corner_of_the_configuration_alone_takes_the_least_tail(tmp_path, order):
    # ss_bcs_hot is a crossing that signoff/rxmix.toml adds to the specification's corners
    path = two_corners(tmp_path, *[("tt", CORE_MA), ("ss_cold", 0.7 * CORE_MA)][::order])
    assert predicted_tail_ma("ss_bcs_hot", 1.2, path, SPECIFICATION) == pytest.approx(0.7 * CORE_MA)
    with pytest.raises(InputError, match="no single prediction"):
        predicted_tail_ma("ss_bcs_hot", 1.08, path, SPECIFICATION)


def test_missing_specification_fails(tmp_path):
    path = two_corners(tmp_path, ("tt", CORE_MA), ("ss_cold", CORE_MA))
    with pytest.raises(InputError):
        predicted_tail_ma("ss_bcs_hot", 1.2, path, tmp_path / "none.limits.toml")


def test_missing_corner_is_refused(lagging, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(InputError, match="SIGNOFF_CORNER"):
        figures(lagging, supply=1.2, predictions=write_predictions(tmp_path, CORE_MA))


# made-up waveforms

REFERENCE = 4e-3
RAMP_END = 1e-6


def waveform(shape, stop=5e-6, step=1e-9):
    time = np.arange(0.0, stop + step / 2, step)
    return time, np.array([shape(t) for t in time])


def test_settling_at_a_known_time():
    time, current = waveform(lambda t: REFERENCE * (1 - 0.5 * math.exp(-(t - RAMP_END) / 200e-9))
                             if t >= RAMP_END else REFERENCE * t / RAMP_END * 0.5)
    assert settle_ns(time, current, REFERENCE, RAMP_END) == pytest.approx(200 * math.log(10), abs=0.1)


@pytest.mark.parametrize("final, settles", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_band_edge_at_the_end(final, settles):
    time, current = waveform(lambda t: REFERENCE * (final if t >= 2e-6 else 2.0))
    result = settle_ns(time, current, REFERENCE, RAMP_END)
    assert (result == pytest.approx(1000.0, abs=1.0)) if settles else result is None


@pytest.mark.parametrize("sign", [1, -1])
def test_last_entry_counts(sign):
    def shape(t):
        if t < 1.5e-6:
            return 0.0
        if 2.5e-6 <= t < 2.7e-6:
            return REFERENCE * (1 + sign * 0.2)
        return REFERENCE
    time, current = waveform(shape)
    assert settle_ns(time, current, REFERENCE, RAMP_END) == pytest.approx(1700.0, abs=1.0)


def test_current_inside_at_the_ramp_end_reads_zero():
    time, current = waveform(lambda t: REFERENCE * min(1.0, 1.2 * t / RAMP_END))
    current[time >= 0.9e-6] = REFERENCE
    assert settle_ns(time, current, REFERENCE, RAMP_END) == 0.0


# garbled or missing data

def write_run(path, time, current):
    rows = "\n".join(f" {t:.10e} {-i:.10e}" for t, i in zip(time, current))
    path.write_text(" time i(vddm)\n" + rows + "\n")
    return path


def good_run():
    return waveform(lambda t: REFERENCE * min(1.0, t / RAMP_END), stop=RAMP_END + 4.5e-6, step=5e-9)


def test_good_run_reads(tmp_path):
    assert ramp_settle_ns(write_run(tmp_path / "run.txt", *good_run()), 1.0, REFERENCE) == 0.0


@pytest.mark.parametrize("edit, message", [
    (lambda time, current: (time[time <= RAMP_END + 3.9e-6], current[time <= RAMP_END + 3.9e-6]), "short of"),
    (lambda time, current: (time[::3], current[::3]), "time steps"),
    (lambda time, current: (time, np.where(time == 0, REFERENCE, current)), "not from zero supply"),
    (lambda time, current: (time, np.where(time > 2e-6, np.nan, current)), "not finite"),
], ids=["short", "coarse", "live", "nan"])
def test_bad_run_is_refused(tmp_path, edit, message):
    path = write_run(tmp_path / "run.txt", *edit(*good_run()))
    with pytest.raises(InputError, match=message):
        ramp_settle_ns(path, 1.0, REFERENCE)


def test_garbled_run_is_refused(tmp_path):
    path = write_run(tmp_path / "run.txt", *good_run())
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="unreadable"):
        ramp_settle_ns(path, 1.0, REFERENCE)


def test_missing_run_is_refused(tmp_path):
    with pytest.raises(InputError, match="wrote no data"):
        ramp_settle_ns(tmp_path / "run.txt", 1.0, REFERENCE)


@pytest.mark.parametrize("text, message", [
    (None, "wrote no operating point"),
    (" i(vddm) i(vddb)\n -4e-3\n", "names for"),
    (" i(vddm)\n -4e-3\n -4e-3\n", "one row"),
    (" i(vddb)\n -4e-3\n", "no column i\\(vddm\\)"),
    (" i(vddm)\n -4x-3\n", "unreadable"),
], ids=["missing", "ragged", "two rows", "renamed", "garbled"])
def test_bad_operating_point_is_refused(tmp_path, text, message):
    if text is not None:
        (tmp_path / OPERATING_DATA).write_text(text)
    with pytest.raises(InputError, match=message):
        reference_ma(tmp_path, "tt", 1.2, write_predictions(tmp_path, CORE_MA))


def test_garbled_predictions_are_refused(lagging, tmp_path):
    path = tmp_path / "predictions.json"
    path.write_text('[{"cell": "rxmix_core", "corner": "tt"')
    with pytest.raises(InputError, match="garbled"):
        reference_ma(lagging, "tt", 1.2, path)


# the start-up of the rxmix schematic

def prediction(corner):
    if not PREDICTIONS.is_file():
        pytest.fail(f"{PREDICTIONS}: missing; run make size first")
    for row in json.loads(PREDICTIONS.read_text()):
        if row["cell"] == "rxmix_core" and row["corner"] == corner and row["supply"] == 1.2:
            return row["bias"]
    pytest.fail(f"no prediction of rxmix_core at {corner}, 1.2 V")


def built_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST}: missing; run make netlist first")
    return NETLIST


@pytest.fixture(scope="module")
def specification():
    return read_spec(ROOT / Design(ROOT / "design/rxmix.toml").specification)


@pytest.mark.parametrize("supply", SUPPLIES)
@pytest.mark.parametrize("corner", CORNERS)
def test_startup_draws_nothing(specification, tmp_path, corner, supply):
    drawn, unit, core = startup_draw(built_netlist(), specification.corner(corner), supply, tmp_path)
    predicted = prediction(corner)
    assert core > 0.5 * predicted["core_tail_ma"] * 1e-3, "the operating point is not at the working state"
    if supply == 1.2:
        assert unit == pytest.approx(predicted["unit_ua"] * 1e-6, rel=UNIT_TOLERANCE)
    assert drawn < DRAW_SHARE * unit, (f"the start-up draws {drawn * 1e9:.1f} nA at {corner}, {supply:g} V, "
                                       f"{drawn / unit:.2%} of I0 against {DRAW_SHARE:.0%}")


def test_probes_reach_every_startup_terminal():
    text = "\n".join([
        ".subckt rxmix_bias VDDB VSS VTAIL",
        "XMRN1 NB NB VSS VSS sg13_lv_nmos w=25u l=1u ng=5 m=1",
        "XMRP1 PB PB VDDB VDDB sg13_lv_pmos w=15u l=1u ng=3 m=1",
        "XMSU1 PB X VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1",
        "XMSU2 X VSS VDDB VDDB sg13_lv_pmos w=0.15u l=10u ng=1 m=1",
        "XMSU3 X NB VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1",
        ".ends",
    ])
    probed, startup, reference = probed_bias(text)
    # PB of MSU1, the source and body of MSU2 at VDDB, the gate of MSU3 at NB; X is the start-up's own
    assert len(startup) == 4
    assert re.search(r"(?m)^XMSU2 X VSS VDDB_vprobe\d VDDB_vprobe\d ", probed)
    assert re.search(r"(?m)^XMRN1 NB_vprobe\d NB VSS VSS ", probed)
    assert reference not in startup


@pytest.mark.parametrize("text, message", [
    (".subckt other A B\n.ends", "no .subckt rxmix_bias"),
    (".subckt rxmix_bias VDDB VSS\nXMRN1 NB NB VSS VSS sg13_lv_nmos\nXMSU1 PB X VSS VSS sg13_lv_nmos", "no .ends"),
    (".subckt rxmix_bias VDDB VSS\nXMRN1 NB NB VSS VSS sg13_lv_nmos\n.ends", "no start-up device"),
    (".subckt rxmix_bias VDDB VSS\nXMSU1 PB X VSS VSS sg13_lv_nmos\nXMRP1 PB PB VDDB VDDB sg13_lv_pmos\n.ends",
     "no single reference diode"),
])
def test_bias_without_its_parts_is_refused(text, message):
    with pytest.raises(InputError, match=message):
        probed_bias(text)


# The no_startup fault of sign-off on the schematic: the reference without its start-up must
# miss the startup row at one corner at least, and ss_cold starts slowest.
def test_reference_without_startup_misses_the_row(deck, specification, tmp_path):
    text = built_netlist().read_text()
    faulty, count = re.subn(r"(?m)^(XMSU1) PB ", r"\1 VSS ", text)
    assert count == 1
    model = tmp_path / "faulty.spice"
    model.write_text(faulty)
    body = re.sub(r"(?m)^\.lib .*\n", "", with_behavioural(deck, model))
    body = body.replace(f".include {model}\n", f".include {model}\n{corner_libraries(specification.corner('ss_cold'))}\n")
    folder = run_deck(body, tmp_path / "run", "startup.sp")
    settled = figures(folder, corner="ss_cold", supply=1.2, predictions=PREDICTIONS)["settle_ns"]
    slowest = max(math.inf if value is None else value for value in settled)
    judge_listed("no_startup", bool(slowest > LIMIT_NS),
                 f"without its start-up the reference settles {slowest:.0f} ns after the 1 us ramp at "
                 f"ss_cold on the schematic, within the specification's {LIMIT_NS:.0f} ns")


# the planted fault

FAULT = ROOT / "tests/faults/no_startup.patch"


def test_no_startup_patch_moves_only_the_drain_of_msu1(tmp_path):
    lines = FAULT.read_text().splitlines()
    assert lines[0].startswith("deliberate test bug")
    removed = [line[1:] for line in lines if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in lines if line.startswith("+") and not line.startswith("+++")]
    assert len(removed) == len(added) == 3
    assert [line.replace("PB", "VSS") for line in removed] == added
    assert sum("MSU1" in line for line in removed) == 2

    for folder in ("xschem", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = (tmp_path / "xschem/rxmix_bias.sch").read_text()
    result = subprocess.run([sys.executable, "gen_bias.py"], cwd=tmp_path / "xschem", capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "xschem/rxmix_bias.sch").read_text() == patched
