import math

import numpy as np
import pytest

from ascsize import InputError
from ascsize.injector import (BETWEEN_LIMIT, Drive, Stack, deck, diode_vsg, figures, half_width, internal_nodes,
                              judge, lo_amplitudes, node_capacitances, simulate)
from ascsize.bench import run_deck
from ascsize.design import Design
from ascsize.lookup import load_table
from ascsize.spec import read_spec

from conftest import ROOT

LO_GHZ = 5.1


def write_run(path, current, lo_ghz=LO_GHZ, periods=10, steps=400, nodes=("n1", "n2")):
    """A run file as the check writes it, with the current given as a function of LO phase."""
    period = 1 / (lo_ghz * 1e9)
    time = np.arange(periods * steps + 1) * period / steps
    values = current(np.mod(time / period, 1.0))
    levels = " ".join(f"{1.1 - 0.1 * index:g}" for index in range(len(nodes)))
    lines = ["time i(vtail) " + " ".join(f"v({node})" for node in nodes)]
    lines += [f"{t:.6e} {i:.6e} {levels}" for t, i in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def pulses(phase, width=0.05, floor=0.0, lag=0.0):
    """Gaussian pulses of 1 mA at both crossings, lagging by lag periods, over a floor."""
    shifted = np.mod(phase - lag, 0.5)
    distance = np.minimum(shifted, 0.5 - shifted)
    return 1e-3 * (floor + (1 - floor) * np.exp(-0.5 * (distance / width) ** 2))


def train(peaks=(1.0, 1.0), floors=(0.0, 0.0), shifts=(0.0, 0.0)):
    """Raised cosines at twice the LO frequency in mA, one per half period around the crossings at
    phase 0 and 0.5, each with its own peak, floor and shift in periods."""
    def current(phase):
        kind = (np.abs(phase - 0.5) < 0.25).astype(int)
        centre = 0.5 * kind
        offset = np.mod(phase - centre - np.take(shifts, kind) + 0.5, 1.0) - 0.5
        floor = np.take(floors, kind)
        return 1e-3 * (floor + (np.take(peaks, kind) - floor) * (1 + np.cos(4 * np.pi * offset)) / 2)
    return current


@pytest.mark.parametrize("between, accepted", [(0.0999e-3, True), (0.1001e-3, False)])
def test_limit_is_a_tenth_of_the_peak(between, accepted):
    assert BETWEEN_LIMIT == 0.10
    assert judge(1e-3, between) is accepted


def test_peak_that_is_not_positive_fails():
    with pytest.raises(InputError, match="not positive"):
        judge(0.0, 0.0)


def test_clean_pulses_are_read(tmp_path):
    result = figures(write_run(tmp_path / "run.txt", pulses), LO_GHZ)
    assert result["peak"] == pytest.approx(1e-3, rel=1e-3)
    assert result["between"] < 1e-6
    assert result["crossing"] == pytest.approx(1e-3, rel=0.01)
    # two gaussian pulses per period: mean = 2 x sqrt(2 pi) x width x peak
    assert result["average"] == pytest.approx(2 * math.sqrt(2 * math.pi) * 0.05 * 1e-3, rel=0.01)
    assert result["charge"] == pytest.approx(result["average"] / (LO_GHZ * 1e9) / 2)
    assert judge(result["peak"], result["between"])


def test_smeared_pulses_are_refused(tmp_path):
    result = figures(write_run(tmp_path / "run.txt", lambda phase: pulses(phase, floor=0.2)), LO_GHZ)
    assert result["between"] == pytest.approx(0.2e-3, rel=0.01)
    assert not judge(result["peak"], result["between"])


def test_a_pulse_a_quarter_period_late_is_refused(tmp_path):
    result = figures(write_run(tmp_path / "run.txt", lambda phase: pulses(phase, lag=0.25)), LO_GHZ)
    assert result["between"] == pytest.approx(result["peak"], rel=0.01)
    assert not judge(result["peak"], result["between"])


@pytest.mark.parametrize("first, second", [(0.3, 0.05), (0.05, 0.3)])
def test_between_is_the_larger_of_both_half_periods(tmp_path, first, second):
    def current(phase):
        floor = np.where(phase < 0.5, first, second)
        return 1e-3 * np.where(np.abs(np.mod(phase, 0.5) - 0.25) < 0.2, floor, 1.0)

    result = figures(write_run(tmp_path / "run.txt", current), LO_GHZ)
    assert result["between"] == pytest.approx(0.3e-3, rel=1e-6)


def test_raised_cosine_is_read_exactly(tmp_path):
    result = figures(write_run(tmp_path / "run.txt", train(floors=(0.2, 0.2))), LO_GHZ)
    assert result["peak"] == pytest.approx(1e-3, rel=1e-6)
    assert result["trough"] == pytest.approx(0.2e-3, rel=1e-6)
    assert result["lag_ps"] == pytest.approx(0.0, abs=1e-3)
    # at the edges of the middle quarter the raised cosine keeps (1 + cos(3 pi / 4)) / 2 of its swing
    assert result["between"] == pytest.approx(1e-3 * (0.2 + 0.8 * (1 - math.sqrt(0.5)) / 2), rel=1e-6)
    half = 1 / (LO_GHZ * 1e9) / 2
    for charge in result["charges"]:
        assert charge == pytest.approx(0.6e-3 * half, rel=1e-3)


@pytest.mark.parametrize("shift", [0.0123, -0.0217])
def test_lag_has_the_sign_of_the_shift(tmp_path, shift):
    result = figures(write_run(tmp_path / "run.txt", train(shifts=(shift, shift))), LO_GHZ)
    lag = shift / (LO_GHZ * 1e9) * 1e12
    assert result["lag_ps"] == pytest.approx(lag, abs=0.01)
    assert result["lags_ps"] == pytest.approx((lag, lag), abs=0.01)
    assert result["peak"] == pytest.approx(1e-3, rel=1e-4)


@pytest.mark.parametrize("shifts", [(0.02, -0.01), (-0.01, 0.02)])
def test_lag_is_the_mean_of_both_crossings(tmp_path, shifts):
    result = figures(write_run(tmp_path / "run.txt", train(shifts=shifts)), LO_GHZ)
    period_ps = 1e12 / (LO_GHZ * 1e9)
    assert result["lags_ps"] == pytest.approx(tuple(shift * period_ps for shift in shifts), abs=0.01)
    assert result["lag_ps"] == pytest.approx(0.005 * period_ps, abs=0.01)


@pytest.mark.parametrize("peaks", [(1.0, 0.4), (0.4, 1.0)])
def test_unequal_peaks_in_both_orders(tmp_path, peaks):
    result = figures(write_run(tmp_path / "run.txt", train(peaks=peaks, shifts=(0.01, 0.01))), LO_GHZ)
    assert result["peak"] == pytest.approx(1e-3, rel=1e-4)
    assert result["peaks"] == pytest.approx(tuple(1e-3 * peak for peak in peaks), rel=1e-4)
    assert result["crossings"][0] / result["crossings"][1] == pytest.approx(peaks[0] / peaks[1], rel=0.01)
    half = 1 / (LO_GHZ * 1e9) / 2
    assert result["charges"] == pytest.approx(tuple(1e-3 * peak / 2 * half for peak in peaks), rel=0.01)


@pytest.mark.parametrize("floors", [(0.3, 0.1), (0.1, 0.3)])
def test_trough_is_the_least_of_both_half_periods(tmp_path, floors):
    # shifted by 20 samples so that each floor lies inside its own half period
    result = figures(write_run(tmp_path / "run.txt", train(floors=floors, shifts=(0.05, 0.05))), LO_GHZ)
    assert result["trough"] == pytest.approx(0.1e-3, rel=1e-6)


def test_both_orders_run_is_read_by_its_nodes(tmp_path):
    nodes = Stack(150.0, 150.0, 150.0, 5.0, 0.13, arrangement="both_orders").nodes
    result = figures(write_run(tmp_path / "run.txt", train(), nodes=nodes), LO_GHZ, nodes=nodes)
    assert [result[node] for node in nodes] == pytest.approx([1.1, 1.0, 0.9])


def test_both_orders_run_without_its_shared_node_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", train(), nodes=("na", "nb"))
    with pytest.raises(InputError, match=r"no column v\(ns\)"):
        figures(path, LO_GHZ, nodes=("na", "nb", "ns"))


def test_garbled_node_column_fails(tmp_path):
    nodes = ("na", "nb", "ns")
    path = write_run(tmp_path / "run.txt", train(), nodes=nodes)
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].rsplit(" ", 1)[0] + " 0.9.1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="unreadable number"):
        figures(path, LO_GHZ, nodes=nodes)


def test_both_orders_run_shorter_than_three_periods_fails(tmp_path):
    nodes = ("na", "nb", "ns")
    with pytest.raises(InputError, match="fewer than 3 LO periods"):
        figures(write_run(tmp_path / "run.txt", train(), periods=2, nodes=nodes), LO_GHZ, nodes=nodes)


def test_unknown_arrangement_fails():
    with pytest.raises(InputError, match="arrangement 'parallel'"):
        Stack(100.0, 100.0, 100.0, 5.0, 0.13, arrangement="parallel")


@pytest.mark.parametrize("width, half", [(150.0, 80.0), (100.0, 50.0), (10.0, 10.0)])
def test_half_width_in_even_fingers(width, half):
    assert half_width(width, 5.0) == half


def test_both_orders_deck(root):
    corner = read_spec(root / "signoff/rxmix.limits.toml").corner("tt")
    stack = Stack(150.0, 150.0, 150.0, 5.0, 0.13, internal_pf=0.045, arrangement="both_orders")
    text = deck(stack, Drive(1.2, 0.405, 0.482, 0.65, 0.233, LO_GHZ), corner)
    assert "xlimit ns vb vddm vddm sg13_lv_pmos w=150u l=0.13u ng=30" in text
    for line in ("xupper_a na gp ns", "xlower_a tail gn na", "xupper_b nb gn ns", "xlower_b tail gp nb"):
        assert f"{line} vddm sg13_lv_pmos w=80u l=0.13u ng=16" in text
    assert [line for line in text.splitlines() if line.startswith("c")] == [
        "cna na 0 0.045p", "cnb nb 0 0.045p", "cns ns 0 0.045p"]
    assert "wrdata injector.txt i(vtail) v(na) v(nb) v(ns)" in text


def test_missing_run_fails(tmp_path):
    with pytest.raises(InputError, match="wrote no data"):
        figures(tmp_path / "none.txt", LO_GHZ)


def test_garbled_run_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", pulses)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="unreadable number"):
        figures(path, LO_GHZ)


def test_run_without_the_current_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", pulses)
    path.write_text(path.read_text().replace("i(vtail)", "i(vdd)", 1))
    with pytest.raises(InputError, match=r"no column i\(vtail\)"):
        figures(path, LO_GHZ)


def test_run_shorter_than_three_periods_fails(tmp_path):
    with pytest.raises(InputError, match="fewer than 3 LO periods"):
        figures(write_run(tmp_path / "run.txt", pulses, periods=2), LO_GHZ)


# At 100 MHz the stack's nodes settle well inside a quarter period, so a 0.3 V LO per side
# gives clean pulses; 1.5 pF on each internal node holds charge long enough to smear them.
@pytest.fixture(scope="module")
def slow_lo(tmp_path_factory):
    spec = read_spec(ROOT / "signoff/rxmix.limits.toml")
    corner = spec.corner("tt")
    drive = Drive(supply=1.2, tail=0.40, vcminj=0.60, vb=0.45, amplitude=0.30, lo_ghz=0.1, stop_ns=100.0)
    runs = {}
    for internal in (0.0, 1.5):
        stack = Stack(top_w=60.0, bottom_w=60.0, limit_w=60.0, finger_w=5.0, l=0.13, internal_pf=internal)
        runs[internal] = simulate(stack, drive, corner, tmp_path_factory.mktemp(f"stack_{internal:g}"))
    return runs


def test_stack_that_meets_the_limit_is_accepted(slow_lo):
    result = slow_lo[0.0]
    assert result["accepted"], result
    assert result["between"] < 0.5 * BETWEEN_LIMIT * result["peak"]


def test_stack_with_large_internal_nodes_is_refused(slow_lo):
    result = slow_lo[1.5]
    assert not result["accepted"], result
    assert result["between"] > 2 * BETWEEN_LIMIT * result["peak"]


# the drive that the sizing gives at tt and 1.2 V (sizing report, sections Bias cell and Injectors)
# with VB at 0.65 V for the limit device at VDDM
@pytest.fixture(scope="module")
def arrangements(tmp_path_factory):
    spec = read_spec(ROOT / "signoff/rxmix.limits.toml")
    corner = spec.corner("tt")
    wiring = Design(ROOT / "design/rxmix.toml").field("wiring.injector_node_ff") * 1e-3
    both = Stack(150.0, 150.0, 150.0, 5.0, 0.13, internal_pf=wiring, arrangement="both_orders")
    series = Stack(100.0, 100.0, 100.0, 5.0, 0.13, internal_pf=wiring)
    return {
        "both_orders": simulate(both, Drive(1.2, 0.405, 0.482, 0.65, 0.233, LO_GHZ), corner,
                                tmp_path_factory.mktemp("both_orders")),
        "series": simulate(series, Drive(1.2, 0.405, 0.482, 0.482, 0.233, LO_GHZ), corner,
                           tmp_path_factory.mktemp("series")),
    }


def test_both_orders_pulses_at_both_crossings(arrangements):
    result = arrangements["both_orders"]
    first, second = result["crossings"]
    assert 0.5 < first / second < 2, result
    assert 0.5 < (first - result["trough"]) / (second - result["trough"]) < 2, result
    assert result["charges"][0] == pytest.approx(result["charges"][1], rel=0.05), result
    assert result["trough"] < 0.5 * result["peak"], result
    assert 0 < result["lag_ps"] < 0.25e12 / (LO_GHZ * 1e9), result


def test_series_stack_pulses_at_one_crossing_of_two(arrangements):
    # about 0.45 and 0.78 mA at the crossings on a trough of 0.30 mA, and 48 against 67 fC in the
    # half periods around them: the pulse above the trough is three times larger at one crossing
    result = arrangements["series"]
    first, second = sorted(result["crossings"])
    assert (second - result["trough"]) > 2 * (first - result["trough"]), result
    assert min(result["charges"]) < 0.8 * max(result["charges"]), result


def test_lo_amplitude_by_hand():
    # 25 ohm and two equal capacitive dividers per side: the pin sees the gates' 2 pF in series
    # with 10 pF, twice over
    omega = 2 * math.pi * LO_GHZ * 1e9
    series = 1 / (1 / 10e-12 + 1 / 2e-12)
    load = 1 / (1j * omega * 2 * series)
    pin = 0.316 * abs(load / (load + 25))
    levels = lo_amplitudes(50.0, 0.632, LO_GHZ, {"a": (10e-12, 2e-12), "b": (10e-12, 2e-12)})
    assert levels["a"] == pytest.approx(pin * 10 / 12, rel=1e-9)
    assert levels["b"] == pytest.approx(levels["a"], rel=1e-12)
    # a branch with a tenth of the gate capacitance keeps more of the pin's swing
    levels = lo_amplitudes(50.0, 0.632, LO_GHZ, {"a": (10e-12, 2e-12), "b": (10e-12, 0.2e-12)})
    assert levels["b"] > levels["a"]


@pytest.fixture(scope="module")
def pmos_tt():
    try:
        return load_table("sg13_lv_pmos", "tt", 27, ROOT / "build/lut")
    except InputError as err:
        pytest.fail(f"{err}: run `make lut`")


def test_diode_vsg_against_operating_point(pmos_tt, tmp_path):
    density = 30e-6
    predicted = diode_vsg(pmos_tt, density, 0.13, 1.2)
    deck = "\n".join([
        "diode-connected lv pmos at the replica's density",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        "vdd vdd 0 1.2",
        f"iref g 0 {density * 5.0:g}",
        "xm1 g g vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let vsg = 1.2 - v(g)",
        "wrdata op.txt vsg",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    run_deck(deck, tmp_path)
    simulated = float(read_columns_once(tmp_path / "op.txt", "vsg"))
    assert predicted == pytest.approx(simulated, abs=0.01)


def test_diode_density_outside_the_table_fails(pmos_tt):
    with pytest.raises(InputError, match="outside a diode"):
        diode_vsg(pmos_tt, 1.0, 0.13, 1.2)


def test_internal_nodes_against_ac(pmos_tt, tmp_path):
    # the stack at its crossing with the LO frozen: the admittance of each internal node at
    # 1 GHz, whose imaginary part over omega is the node's capacitance
    stack = Stack(top_w=100.0, bottom_w=100.0, limit_w=100.0, finger_w=5.0, l=0.13)
    drive = Drive(supply=1.2, tail=0.40, vcminj=0.50, vb=0.50, amplitude=0.25, lo_ghz=LO_GHZ)
    deck = "\n".join([
        "internal nodes of one injector",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        "vdd vddm 0 1.2",
        "vtail tail 0 0.40",
        "vb vb 0 0.50",
        "vg g 0 0.50",
        "xtop n1 g vddm vddm sg13_lv_pmos w=100u l=0.13u ng=20",
        "xbottom n2 g n1 vddm sg13_lv_pmos w=100u l=0.13u ng=20",
        "xlimit tail vb n2 vddm sg13_lv_pmos w=100u l=0.13u ng=20",
        "i1 0 n1 dc 0 ac 0",
        "i2 0 n2 dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let n1 = v(n1)",
        "let n2 = v(n2)",
        "wrdata op.txt n1 n2",
        "alter i1 ac = 1",
        "ac lin 1 1g 1g",
        "let c1 = imag(1 / v(n1)) / (2 * pi * 1e9)",
        "wrdata ac1.txt c1",
        "alter i1 ac = 0",
        "alter i2 ac = 1",
        "ac lin 1 1g 1g",
        "let c2 = imag(1 / v(n2)) / (2 * pi * 1e9)",
        "wrdata ac2.txt c2",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    run_deck(deck, tmp_path)
    operating = {"n1": float(read_columns_once(tmp_path / "op.txt", "n1")),
                 "n2": float(read_columns_once(tmp_path / "op.txt", "n2"))}
    upper, lower = internal_nodes(pmos_tt, stack, drive, operating)
    assert upper == pytest.approx(float(read_columns_once(tmp_path / "ac1.txt", "c1")), rel=0.25)
    assert lower == pytest.approx(float(read_columns_once(tmp_path / "ac2.txt", "c2")), rel=0.25)


def test_both_orders_nodes_against_ac(pmos_tt, tmp_path):
    # the stacks at a crossing with both LO gates frozen at VCMINJ: the admittance of each inner node
    stack = Stack(top_w=150.0, bottom_w=150.0, limit_w=150.0, finger_w=5.0, l=0.13, arrangement="both_orders")
    drive = Drive(supply=1.2, tail=0.405, vcminj=0.482, vb=0.65, amplitude=0.233, lo_ghz=LO_GHZ)
    devices = [f"{name} {drain} {gate.replace('gp', 'g').replace('gn', 'g')} {source} vddm sg13_lv_pmos "
               f"w={width:g}u l=0.13u ng={round(width / 5)}" for name, drain, gate, source, width in stack.devices()]
    lines = ["inner nodes of one both-orders injector", ".lib cornerMOSlv.lib mos_tt", ".temp 27",
             "vdd vddm 0 1.2", "vtail tail 0 0.405", "vb vb 0 0.65", "vg g 0 0.482", *devices,
             *(f"i{node} 0 {node} dc 0 ac 0" for node in stack.nodes),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
             *(f"let {node}_dc = v({node})" for node in stack.nodes),
             f"wrdata op.txt {' '.join(f'{node}_dc' for node in stack.nodes)}"]
    for node in stack.nodes:
        lines += [f"alter i{node} ac = 1", "ac lin 1 1g 1g",
                  f"let c = imag(1 / v({node})) / (2 * pi * 1e9)", f"wrdata ac_{node}.txt c",
                  f"alter i{node} ac = 0"]
    lines += ["quit", ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", tmp_path)
    operating = {node: read_columns_once(tmp_path / "op.txt", f"{node}_dc") for node in stack.nodes}
    predicted = node_capacitances(pmos_tt, stack, drive, operating)
    assert internal_nodes(pmos_tt, stack, drive, operating) == predicted
    for node in stack.nodes:
        assert predicted[node] == pytest.approx(read_columns_once(tmp_path / f"ac_{node}.txt", "c"), rel=0.25), node


def read_columns_once(path, name):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or name not in lines[0]:
        pytest.fail(f"{path}: no value of {name}")
    return float(lines[1][lines[0].index(name)])
