import math
import os
import re
import subprocess
import sys

import pytest

from ascsize import InputError
from ascsize.bench import read_columns, run_deck
from ascsize.kit import spice_env
from ascsize.measure import conv
from ascsize.spectrum import amplitude, db

from conftest import ROOT

BEHAVIOURAL = ROOT / "tests/cases/rxmix_behavioural.spice"
PORTS = "VDDM VDDB VSS RFP RFN LOP LON IFP IFN"

# behavioural mixer and bench
GAIN_DB = 8.0
IP3_PEAK = 0.2
TERMINATION_OHM = 60.0
SOURCE_OHM = 50.0
RF_DBM = -30.0
SUPPLY = 1.2
CORE_OHM = 300.0
BIAS_OHM = 2400.0
COMMON_V = SUPPLY - 0.4
SPUR_DBC = -35.0

GAIN_TOLERANCE_DB = 0.2
S11_TOLERANCE_DB = 0.2
CURRENT_TOLERANCE = 0.01

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def analytic_gain_db():
    open_circuit = math.sqrt(8 * SOURCE_OHM * 10 ** (RF_DBM / 10) * 1e-3)
    pins = open_circuit * TERMINATION_OHM / (TERMINATION_OHM + SOURCE_OHM)
    cubic = -4 / (3 * IP3_PEAK**2)
    return GAIN_DB + 20 * math.log10(1 + 0.75 * cubic * pins**2)


def analytic_s11_db():
    return 20 * math.log10(abs(TERMINATION_OHM - SOURCE_OHM) / (TERMINATION_OHM + SOURCE_OHM))


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found.setdefault(match[1].lower(), []).append(float(match[2]))
            except ValueError:
                continue
    return found


def netlist(bench, folder):
    """The bench's deck as xschem writes it. Sizes are not loaded, because the deck's own copy
    of the top is dropped before the run."""
    schematic = ROOT / "xschem" / f"tb_{bench}.sch"
    if not schematic.is_file():
        pytest.fail(f"{schematic} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.spice"
    deck.unlink(missing_ok=True)
    result = subprocess.run(
        ["xschem", "--rcfile", "xschem/xschemrc", "-n", "-s", "-q", "-x", "-N", deck.name,
         "-o", str(folder), str(schematic)],
        cwd=ROOT, env=spice_env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not deck.is_file() or deck.stat().st_size == 0:
        pytest.fail(f"xschem wrote no deck for {bench} (exit {result.returncode}): {result.stderr[-500:]}")
    return deck.read_text()


def with_behavioural(deck):
    """The deck with every subcircuit of its own dropped and the behavioural rxmix included."""
    bench = re.sub(r"(?ims)^\.subckt\b.*?^\.ends\b[^\n]*\n", "", deck)
    if re.search(r"(?im)^\.subckt\b", bench):
        pytest.fail("a subcircuit of the deck has no .ends")
    if re.search(r"=\?|tcleval|IS MISSING", bench):
        pytest.fail("the bench part of the deck has unevaluated values or a missing symbol")
    lines = bench.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        pytest.fail("the deck does not end with .end")
    return "\n".join(lines[:-1] + [f".include {BEHAVIOURAL}", ".end"]) + "\n"


@pytest.fixture(scope="module")
def conv_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("conv")
    return run_deck(with_behavioural(netlist("conv", folder)), folder / "run", "conv.sp")


@pytest.fixture(scope="module")
def sparam_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sparam")
    return run_deck(with_behavioural(netlist("sparam", folder)), folder / "run", "sparam.sp")


@pytest.mark.parametrize("bench", ["conv", "sparam"])
def test_deck_follows_signoff_rules(bench, tmp_path):
    deck = netlist(bench, tmp_path)
    assert re.search(rf"(?m)^xdut {PORTS} rxmix$", deck)
    assert re.search(r"(?m)^VDDM VDDM GND \{vdd\}$", deck)
    assert re.search(r"(?m)^VDDB VDDB GND \{vdd\}$", deck)
    control = re.search(r"(?ms)^\.control$(.*?)^\.endc$", deck)
    assert control and re.search(r"(?m)^set num_threads=1$", control[1])
    assert not re.search(r"(?im)^\.temp\b", deck)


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
