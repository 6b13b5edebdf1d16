import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from ascsize import InputError
from ascsize.bench import read_columns, run_deck
from ascsize.measure import twotone
from ascsize.spectrum import db
from ascsize.twotone import (COLUMNS, LEVELS_DBM, RAMP_NS, RF_GHZ, open_circuit, products, timing,
                             twotone_figures)

from benchdeck import (GAIN_DB, IP3_PEAK, PORTS, SOURCE_OHM, SPUR_DBC, TERMINATION_OHM, figures, netlist,
                       with_behavioural)
from conftest import ROOT

MEMORY_MODEL = ROOT / "tests/cases/rxmix_memory.spice"
LO_HZ = 5.1e9
LO_PEAK = 0.632
BEAT_NS = 8.0
MEMORY = 56.0
CUBIC = -4 / (3 * IP3_PEAK**2)

INTERCEPT_TOLERANCE_DB = 0.2
SLOPE_TOLERANCE = 0.05
UNEQUAL_DB = 1.0


def pin_tone(level_dbm):
    """Peak of each tone across the 60 ohm termination of the behavioural mixer."""
    return open_circuit(level_dbm, SOURCE_OHM) * TERMINATION_OHM / (TERMINATION_OHM + SOURCE_OHM)


def analytic_intercept_dbm():
    # two equal tones of peak A give A*(1 + 9/4 c A^2) at each tone and 3/4 c A^3 at each IM3
    tone = pin_tone(LEVELS_DBM[0])
    ratio = (1 + 2.25 * CUBIC * tone**2) / (0.75 * abs(CUBIC) * tone**2)
    return LEVELS_DBM[0] + 10 * math.log10(ratio)


def analytic_im3_v():
    """Differential IF amplitude of each IM3 product at the lower level."""
    return 10 ** (GAIN_DB / 20) * 0.75 * abs(CUBIC) * pin_tone(LEVELS_DBM[0]) ** 3


def steady_state_intercepts(memory, beat_ns=BEAT_NS):
    """Lower and upper intercept of the memory model's equations in periodic steady state, solved
    in numpy over one 10 MHz period with the low-pass applied in the frequency domain."""
    period = 1 / ((RF_GHZ[1] - RF_GHZ[0]) * 1e9)
    points = 2**17
    time = np.arange(points) * period / points
    rf = pin_tone(LEVELS_DBM[0]) * sum(np.sin(2 * np.pi * ghz * 1e9 * time) for ghz in RF_GHZ)
    frequency = np.fft.fftfreq(points, period / points)
    beat = np.fft.ifft(np.fft.fft(rf * rf) / (1 + 2j * np.pi * frequency * beat_ns * 1e-9)).real
    mix = 10 ** (GAIN_DB / 20) * ((rf + CUBIC * rf**3) * np.sin(2 * np.pi * LO_HZ * time)
                                  + memory * rf * beat * np.cos(2 * np.pi * LO_HZ * time))
    output = 2 * mix

    def tone(hz):
        return 2 * abs(np.mean(output * np.exp(-2j * np.pi * hz * time)))

    return [LEVELS_DBM[0] + db(tone(fundamental) / tone(im3)) / 2
            for fundamental, im3 in products(RF_GHZ, LO_HZ / 1e9).values()]


def post(folder):
    return subprocess.run([sys.executable, "-m", "ascsize.measure", "twotone"],
                          env=os.environ | {"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return netlist("twotone", tmp_path_factory.mktemp("twotone"))


@pytest.fixture(scope="module")
def plain_run(deck, tmp_path_factory):
    return run_deck(with_behavioural(deck), tmp_path_factory.mktemp("plain"), "twotone.sp")


@pytest.fixture(scope="module", params=[MEMORY, -MEMORY], ids=["upper_stronger", "lower_stronger"])
def memory_run(deck, tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("memory")
    run_deck(with_behavioural(deck, MEMORY_MODEL, memory=request.param, beat_ns=BEAT_NS), folder, "twotone.sp")
    return request.param, folder


def parameters(deck):
    found = {}
    for line in re.findall(r"(?m)^\.param (.*)$", deck):
        found.update(re.findall(r"(\w+)=(\S+)", line))
    return found


def test_deck_matches_the_measurement(deck):
    step, _, stop = timing()
    assert re.search(r"(?m)^\.option reltol=1e-5$", deck)
    assert re.search(rf"(?m)^\.tran 2p {stop:g}n 0 2p$", deck)
    assert re.search(rf"(?m)^VENV ENV GND pwl\(0 \{{tone_low\}} {step:g}n \{{tone_low\}} "
                     rf"{step + RAMP_NS:g}n \{{tone_high\}}\)$", deck)
    values = parameters(deck)
    assert [float(values[name]) for name in ("low_dbm", "high_dbm")] == list(LEVELS_DBM)
    assert [float(values[name]) for name in ("rf1_hz", "rf2_hz")] == [ghz * 1e9 for ghz in RF_GHZ]
    assert float(values["lo_hz"]) == LO_HZ and float(values["lo_peak"]) == LO_PEAK
    for side in ("P", "N"):
        assert re.search(rf"(?m)^RRF{side} SRF{side} RF{side} 25 m=1$", deck)
        assert re.search(rf"(?m)^CIF{side} IF{side} GND 1p m=1$", deck)
    assert re.search(rf"(?m)^wrdata twotone\.txt {re.escape(' '.join(COLUMNS))}$", deck)


def test_memory_model_ports_match_the_plain_one():
    assert re.search(rf"(?m)^\.subckt rxmix {PORTS} memory=0 beat_ns=\S+$", MEMORY_MODEL.read_text())


def test_steady_state_without_memory_is_the_analytic_intercept():
    for intercept in steady_state_intercepts(0.0):
        assert intercept == pytest.approx(analytic_intercept_dbm(), abs=0.01)


def test_both_sides_against_analytic(plain_run):
    result = post(plain_run)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert set(printed) == {"iip3_dbm", "im3_slope", "gain_db", "if_cm_v"}
    assert len(printed["iip3_dbm"]) == 2 and len(printed["im3_slope"]) == 2
    for intercept in printed["iip3_dbm"]:
        assert intercept == pytest.approx(analytic_intercept_dbm(), abs=INTERCEPT_TOLERANCE_DB)
    for slope in printed["im3_slope"]:
        assert slope == pytest.approx(3.0, abs=SLOPE_TOLERANCE)


def test_aliased_spur_stays_out_of_the_im3_bin(plain_run):
    measured = twotone_figures(plain_run / "twotone.txt")
    assert db(measured["im3_lower_v"][0] / analytic_im3_v()) == pytest.approx(0, abs=INTERCEPT_TOLERANCE_DB)

    # on a 200-point grid, 3*LO - RF2 at 10.09 GHz folds onto 90 MHz
    data = read_columns(plain_run / "twotone.txt", ["v(ifp)", "v(ifn)"])
    (start, end), _ = timing()[1]

    def phasor(points):
        grid = (start + (end - start) * np.arange(points) / points) * 1e-9
        samples = np.interp(grid, data["time"], data["v(ifp)"] - data["v(ifn)"])
        return 2 * np.mean(samples * np.exp(-2j * np.pi * 90e6 * (grid - grid[0])))

    spur = 10 ** ((GAIN_DB + SPUR_DBC) / 20) * pin_tone(LEVELS_DBM[0])
    assert db(abs(phasor(200) - phasor(8192)) / spur) == pytest.approx(0, abs=0.5)

    for points in (200, 8191):
        with pytest.raises(InputError, match="below 8192"):
            twotone(plain_run, points=points)


def test_unequal_sides_are_each_their_own(memory_run):
    memory, folder = memory_run
    result = post(folder)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    lower, upper = steady_state_intercepts(memory)
    assert printed["iip3_dbm"] == [pytest.approx(lower, abs=INTERCEPT_TOLERANCE_DB),
                                   pytest.approx(upper, abs=INTERCEPT_TOLERANCE_DB)]
    # a positive memory term strengthens the upper IM3, a negative one the lower
    weaker, stronger = (lower, upper) if memory > 0 else (upper, lower)
    assert weaker - stronger > UNEQUAL_DB
    for slope in printed["im3_slope"]:
        assert slope == pytest.approx(3.0, abs=SLOPE_TOLERANCE)


@pytest.mark.parametrize("window_ns", [99.9, 100.1])
def test_broken_period_window_fails(plain_run, window_ns):
    with pytest.raises(InputError, match="whole periods"):
        twotone(plain_run, window_ns=window_ns)


def rewrite(run, folder, change):
    lines = (run / "twotone.txt").read_text().splitlines()
    folder.mkdir(exist_ok=True)
    (folder / "twotone.txt").write_text("\n".join(change(lines)) + "\n")
    return folder


def stretch_step(picoseconds):
    """Move one time point in the first window so that the step before it is this long."""
    def change(lines):
        time = np.array([float(line.split()[0]) for line in lines[1:]])
        gap = picoseconds * 1e-12
        inside = np.flatnonzero((time[1:-1] > 60e-9) & (time[2:] - time[:-2] > gap * 1.001)) + 1
        if not inside.size:
            pytest.fail(f"no time point can be moved to make a {picoseconds} ps step")
        row = inside[0]
        words = lines[row + 1].split()
        words[0] = f"{time[row - 1] + gap:.12e}"
        return lines[: row + 1] + [" ".join(words)] + lines[row + 2:]
    return change


def test_time_step_just_under_the_limit_passes(plain_run, tmp_path):
    measured = twotone(rewrite(plain_run, tmp_path / "run", stretch_step(2.015)))
    assert measured["iip3_dbm"][0] == pytest.approx(analytic_intercept_dbm(), abs=INTERCEPT_TOLERANCE_DB)


def garble(lines):
    middle = len(lines) // 2
    words = lines[middle].split()
    words[1] = "0.8O0"
    return lines[:middle] + [" ".join(words)] + lines[middle + 1:]


def truncate_at(lines, seconds):
    return [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= seconds]


@pytest.mark.parametrize("change, message", [
    (garble, "unreadable number"),
    (lambda lines: truncate_at(lines, 259.9e-9), "ends at"),
    (lambda lines: [lines[0]] + lines[1::3], "time steps"),
    (stretch_step(2.025), "time steps"),
], ids=["garbled", "truncated", "decimated", "step_just_past"])
def test_bad_data_prints_no_figure(plain_run, tmp_path, change, message):
    folder = rewrite(plain_run, tmp_path / "run", change)
    with pytest.raises(InputError, match=message):
        twotone(folder)
    result = post(folder)
    assert result.returncode != 0
    assert not figures(result.stdout)


def test_missing_data_prints_no_figure(tmp_path):
    with pytest.raises(InputError, match="wrote no data"):
        twotone(tmp_path)
    result = post(tmp_path)
    assert result.returncode != 0
    assert not figures(result.stdout)
