import math
import os
import re
import subprocess
import sys

import pytest

from ascsize import InputError
from ascsize.bench import failure, read_columns, run_deck
from ascsize.measure import conv
from ascsize.spectrum import amplitude, db

from benchdeck import (BEHAVIOURAL, BIAS_OHM, COMMON_V, CORE_OHM, GAIN_DB, IP3_PEAK, PORTS, SOURCE_OHM,
                       SPUR_DBC, SUPPLY, TERMINATION_OHM, figures, netlist, signoff_rules, with_behavioural)
from conftest import ROOT

RF_DBM = -30.0

GAIN_TOLERANCE_DB = 0.2
S11_TOLERANCE_DB = 0.2
CURRENT_TOLERANCE = 0.01


def analytic_gain_db():
    open_circuit = math.sqrt(8 * SOURCE_OHM * 10 ** (RF_DBM / 10) * 1e-3)
    pins = open_circuit * TERMINATION_OHM / (TERMINATION_OHM + SOURCE_OHM)
    cubic = -4 / (3 * IP3_PEAK**2)
    return GAIN_DB + 20 * math.log10(1 + 0.75 * cubic * pins**2)


def analytic_s11_db():
    return 20 * math.log10(abs(TERMINATION_OHM - SOURCE_OHM) / (TERMINATION_OHM + SOURCE_OHM))


@pytest.fixture(scope="module")
def conv_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("conv")
    return run_deck(with_behavioural(netlist("conv", folder)), folder / "run", "conv.sp")


@pytest.fixture(scope="module")
def sparam_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sparam")
    return run_deck(with_behavioural(netlist("sparam", folder)), folder / "run", "sparam.sp")


@pytest.mark.parametrize("bench", ["conv", "sparam", "twotone", "p1db"])
def test_deck_follows_signoff_rules(bench, tmp_path):
    signoff_rules(netlist(bench, tmp_path))


def test_behavioural_ports_match_symbol():
    text = BEHAVIOURAL.read_text()
    assert re.search(rf"(?m)^\.subckt rxmix {PORTS}$", text)
    symbol = (ROOT / "xschem/rxmix.sym").read_text()
    assert " ".join(re.findall(r"(?m)^B 5 .*\{name=(\w+) ", symbol)) == PORTS


def test_conv_against_analytic(conv_run):
    measured = conv(conv_run)
    assert measured["gain_db"] == pytest.approx(analytic_gain_db(), abs=GAIN_TOLERANCE_DB)
    current_ma = (SUPPLY / CORE_OHM + SUPPLY / BIAS_OHM) * 1e3
    assert measured["idd_ma"] == pytest.approx(current_ma, rel=CURRENT_TOLERANCE)
    assert measured["if_cm_v"] == pytest.approx(COMMON_V, abs=1e-3)


def test_spur_at_three_lo_minus_rf(conv_run):
    data = read_columns(conv_run / "conv.txt", ["v(ifp)", "v(ifn)"])
    output = data["v(ifp)"] - data["v(ifn)"]
    tones = [amplitude(data["time"], output, hz, 30e-9, 40e-9) for hz in (100e6, 3 * 5.1e9 - 5.2e9)]
    assert db(tones[1] / tones[0]) == pytest.approx(SPUR_DBC, abs=GAIN_TOLERANCE_DB)


def test_conv_post_script_prints_figures(conv_run):
    result = subprocess.run([sys.executable, "-m", "ascsize.measure", "conv"],
                            env=os.environ | {"SIGNOFF_DIR": str(conv_run)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert set(printed) == {"gain_db", "idd_ma", "if_cm_v"}
    assert printed["gain_db"][0] == pytest.approx(analytic_gain_db(), abs=GAIN_TOLERANCE_DB)


def test_s11_against_analytic(sparam_run):
    printed = figures((sparam_run / "ngspice.out").read_text()).get("s11_db", [])
    assert len(printed) == 1, "the deck must print s11_db exactly once"
    assert printed[0] == pytest.approx(analytic_s11_db(), abs=S11_TOLERANCE_DB)


@pytest.mark.parametrize("points", [200, 8191])
def test_coarse_grid_is_refused(conv_run, points):
    with pytest.raises(InputError, match="below 8192"):
        conv(conv_run, points=points)


def test_coarse_grid_prints_no_figure(conv_run):
    result = subprocess.run([sys.executable, "-m", "ascsize.measure", "conv", "--points", "200",
                             "--folder", str(conv_run)], capture_output=True, text=True)
    assert result.returncode != 0
    assert not figures(result.stdout)


@pytest.mark.parametrize("window_ns", [9.95, 10.05])
def test_broken_period_window_is_refused(conv_run, window_ns):
    with pytest.raises(InputError, match="whole number"):
        conv(conv_run, window_ns=window_ns)


def copy_rows(run, folder, keep):
    lines = (run / "conv.txt").read_text().splitlines()
    folder.mkdir(exist_ok=True)
    (folder / "conv.txt").write_text("\n".join(keep(lines)) + "\n")
    return folder


def garble(lines):
    words = lines[len(lines) // 2].split()
    words[1] = "0.8O0"
    return lines[: len(lines) // 2] + [" ".join(words)] + lines[len(lines) // 2 + 1:]


def truncate_at(lines, seconds):
    return [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= seconds]


@pytest.mark.parametrize("keep, message", [
    (lambda lines: lines[:50], "at least 100 rows"),
    (lambda lines: truncate_at(lines, 39.99e-9), "ends at"),
    (garble, "unreadable number"),
    (lambda lines: lines[:1000] + [lines[1000].rsplit(None, 1)[0]] + lines[1001:], "unreadable"),
    (lambda lines: [lines[0]] + lines[1::3], "time steps"),
], ids=["short", "truncated", "garbled", "ragged", "decimated"])
def test_bad_data_is_refused(conv_run, tmp_path, keep, message):
    folder = copy_rows(conv_run, tmp_path / "run", keep)
    with pytest.raises(InputError, match=message):
        conv(folder)
    result = subprocess.run([sys.executable, "-m", "ascsize.measure", "conv", "--folder", str(folder)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not figures(result.stdout)


def test_missing_data_is_refused(tmp_path):
    with pytest.raises(InputError, match="wrote no data"):
        conv(tmp_path)
    result = subprocess.run([sys.executable, "-m", "ascsize.measure", "conv"],
                            env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not figures(result.stdout)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        netlist("nosuch", tmp_path)


@pytest.mark.parametrize("output, marker", [
    ("Warning: singular matrix:  check nodes a and b\nNote: Dynamic gmin stepping completed\n", None),
    ("Warning: singular matrix:  check nodes a and b\n", "singular matrix"),
    ("Note: Dynamic gmin stepping completed\nError: Timestep too small\n", "Timestep too small"),
    ("Warning: singular matrix\nNote: Dynamic gmin stepping completed\nsimulation(s) aborted\n",
     "simulation(s) aborted"),
    ("Note: Simulation executed from .control section\n", None),
])
def test_failed_run_is_told_from_a_solved_operating_point(output, marker):
    assert failure(output) == marker
