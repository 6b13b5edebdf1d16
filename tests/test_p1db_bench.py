import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from ascsize import InputError
from ascsize.bench import run_deck
from ascsize.p1db import LEVELS_DBM, compression_point, figures, open_circuit

from benchdeck import (BEHAVIOURAL, GAIN_DB, IP3_PEAK, SOURCE_OHM, TERMINATION_OHM,
                       netlist, with_behavioural)
from benchdeck import figures as printed_figures

P1DB_TOLERANCE_DB = 0.2
GAIN_TOLERANCE_DB = 0.2


def analytic_p1db_dbm(ip3_peak=IP3_PEAK):
    """Available power at which the cubic has taken 1 dB off the gain at the first level."""
    divider = TERMINATION_OHM / (TERMINATION_OHM + SOURCE_OHM)
    reference = (open_circuit(LEVELS_DBM[0], SOURCE_OHM) * divider / ip3_peak) ** 2
    pins = ip3_peak * math.sqrt(1 - 10 ** (-1 / 20) * (1 - reference))
    return 10 * math.log10((pins / divider) ** 2 / (8 * SOURCE_OHM) / 1e-3)


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "ascsize.measure", "p1db", "--folder", str(folder)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return netlist("p1db", tmp_path_factory.mktemp("p1db"))


@pytest.fixture(scope="module")
def p1db_run(deck, tmp_path_factory):
    folder = tmp_path_factory.mktemp("p1db_run")
    return run_deck(with_behavioural(deck), folder / "run", "p1db.sp")


@pytest.fixture(scope="module")
def linear_run(deck, tmp_path_factory):
    folder = tmp_path_factory.mktemp("p1db_linear")
    text, count = re.subn(r"\bip3_peak=0\.2\b", "ip3_peak=20", BEHAVIOURAL.read_text())
    assert count == 1
    mixer = folder / "rxmix_linear.spice"
    mixer.write_text(text)
    return run_deck(with_behavioural(deck).replace(str(BEHAVIOURAL), str(mixer)), folder / "run", "p1db.sp")


# deck


def test_deck_steps_the_known_levels(deck):
    steps = re.search(r"(?m)^foreach dbm (.+)$", deck)
    assert steps
    assert [float(level) for level in steps[1].split()] == list(LEVELS_DBM)
    assert re.search(r"(?m)^tran 2p 40n 0 2p$", deck)


# behavioural mixer

def test_p1db_against_analytic(p1db_run):
    measured = figures(p1db_run)
    assert measured["p1db_dbm"] == pytest.approx(analytic_p1db_dbm(), abs=P1DB_TOLERANCE_DB)
    assert measured["gain_db"] == pytest.approx(GAIN_DB, abs=GAIN_TOLERANCE_DB)


def test_post_script_prints_figures(p1db_run):
    result = run_post(p1db_run)
    assert result.returncode == 0, result.stderr
    printed = printed_figures(result.stdout)
    assert set(printed) == {"p1db_dbm", "gain_db"}
    assert printed["p1db_dbm"][0] == pytest.approx(analytic_p1db_dbm(), abs=P1DB_TOLERANCE_DB)


def test_no_compression_fails(linear_run):
    with pytest.raises(InputError, match="never by 1 dB"):
        figures(linear_run)
    result = run_post(linear_run)
    assert result.returncode != 0
    assert not printed_figures(result.stdout)


# interpolation

LEVELS = [-40, -22, -19.5, -17, -14.5, -12, -9.5, -7, -4.5]


def gains(drops):
    return [10.0 - drop for drop in drops]


@pytest.mark.parametrize("drops, expected", [
    ([0, 1.2, 3, 5, 7, 9, 11, 13, 15], -40 + 18 / 1.2),
    ([0, 0.98, 1.48, 3, 5, 7, 9, 11, 13], -22 + 2.5 * 0.02 / 0.5),
    ([0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 1.02], -7 + 2.5 * 0.3 / 0.32),
    ([0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.99, 1.01], -7 + 2.5 * 0.01 / 0.02),
    ([0, 0.1, 0.2, 0.3, 1.0, 2, 3, 4, 5], -14.5),
    ([0, -0.2, -0.4, -0.5, -0.3, 0.2, 1.4, 3, 5], -12 + 2.5 * 0.8 / 1.2),
], ids=["before_first", "inside_first", "inside_last", "just_inside_last", "on_step", "rise_then_fall"])
def test_interpolation(drops, expected):
    assert compression_point(LEVELS, gains(drops)) == pytest.approx(expected, abs=1e-9)


def test_first_crossing_counts():
    drops = [0, 0.5, 1.5, 0.8, 2, 3, 4, 5, 6]
    assert compression_point(LEVELS, gains(drops)) == pytest.approx(-22 + 2.5 * 0.5 / 1.0)


@pytest.mark.parametrize("drops", [
    [0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 0.99],
    [0, -0.1, -0.3, -0.5, -0.8, -1, -1.5, -2, -3],
], ids=["just_past_last", "expanding"])
def test_no_crossing_is_refused(drops):
    with pytest.raises(InputError, match="never by 1 dB"):
        compression_point(LEVELS, gains(drops))


@pytest.mark.parametrize("levels, values", [
    (LEVELS[:-1], gains([0, 1, 2, 3, 4, 5, 6, 7, 8])),
    (LEVELS[:1], gains([0])),
    ([-40, -22, -22, -17], gains([0, 0.5, 1.5, 2])),
    (LEVELS, gains([0, 0.5, math.nan, 2, 3, 4, 5, 6, 7])),
], ids=["lengths", "single", "not_rising", "nan"])
def test_bad_steps_are_refused(levels, values):
    with pytest.raises(InputError, match="compression"):
        compression_point(levels, values)


# bad data

def copy_run(run, folder):
    shutil.copytree(run, folder)
    return folder


def remove(folder):
    (folder / "p1db_4.txt").unlink()


def garble(folder):
    path = folder / "p1db_8.txt"
    lines = path.read_text().splitlines()
    words = lines[len(lines) // 2].split()
    words[1] = "0.8O0"
    lines[len(lines) // 2] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def truncate(folder):
    path = folder / "p1db_3.txt"
    lines = path.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= 39.99e-9]
    path.write_text("\n".join(kept) + "\n")


def swap(folder):
    first, second = folder / "p1db_3.txt", folder / "p1db_4.txt"
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)


def decimate(folder):
    path = folder / "p1db_5.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[1::3] + [lines[-1]]) + "\n")


def extra(folder):
    shutil.copy(folder / "p1db_8.txt", folder / f"p1db_{len(LEVELS_DBM)}.txt")


@pytest.mark.parametrize("damage, message", [
    (remove, "wrote no data"),
    (garble, "unreadable number"),
    (truncate, "ends at"),
    (decimate, "time steps"),
    (swap, "not -17 dBm"),
    (extra, "more steps"),
], ids=["missing", "garbled", "truncated", "coarse", "wrong_level", "extra_step"])
def test_bad_data_is_refused(p1db_run, tmp_path, damage, message):
    folder = copy_run(p1db_run, tmp_path / "run")
    damage(folder)
    with pytest.raises(InputError, match=message):
        figures(folder)
    result = run_post(folder)
    assert result.returncode != 0
    assert not printed_figures(result.stdout)


def test_empty_run_folder_is_refused(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ascsize.measure", "p1db"],
                            env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "wrote no data" in result.stderr
    assert not printed_figures(result.stdout)
