import math

import numpy as np
import pytest

from ascsize import InputError
from ascsize.linearity import (DATA, corners_to_run, pair_intercepts, probed, setting_part,
                               with_probes)

CORE = """.subckt rxmix_core VDDM VSS RFP RFN LOP LON IFP IFN VTAIL VCMRF VCMLO VB VCMINJ
XMT T VTAIL VSS VSS sg13_lv_nmos w=1240u l=0.5u ng=248 m=1
XMG1 XP GRP T VSS sg13_lv_nmos w=320u l=0.13u ng=64 m=1
XMG2 XN GRN T VSS sg13_lv_nmos w=320u l=0.13u ng=64 m=1
.ends
"""
DECK = """two-tone
.control
save v(ifp) v(ifn) v(rfp) v(rfn)
run
wrdata twotone.txt v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
"""
COLUMNS = ["i(v.xdut.xcore.vpair1)", "i(v.xdut.xcore.vpair2)"]


def rows(values):
    return {name: {"iip3_dbm": value} for name, value in values.items()}


@pytest.mark.parametrize("values, expected", [
    ({"tt": 1.0, "ss_cold": -0.5, "ff_hot": 2.0}, ["tt", "ss_cold"]),
    ({"tt": 1.0, "ss_cold": 2.0, "ff_hot": -0.5}, ["tt", "ff_hot"]),
    ({"tt": -1.0, "ss_cold": 2.0, "ff_hot": 0.5}, ["tt"]),
])
def test_worst_predicted_corner_is_run_with_tt(values, expected):
    assert corners_to_run(rows(values)) == expected


def test_corners_need_tt_and_an_intercept():
    with pytest.raises(InputError, match="no prediction at tt"):
        corners_to_run(rows({"ss_cold": 0.0}))
    with pytest.raises(InputError, match="no transconductor IIP3"):
        corners_to_run({"tt": {"iip3_dbm": 1.0}, "ss_cold": {}})


def test_probes_sit_in_series_with_both_drains():
    text = probed(CORE)
    assert "XMG1 XP_vpair1 GRP T VSS" in text and "vpair1 XP XP_vpair1 0" in text
    assert "XMG2 XN_vpair2 GRN T VSS" in text and "vpair2 XN XN_vpair2 0" in text
    assert "XMT T VTAIL VSS VSS" in text


@pytest.mark.parametrize("core", [CORE.replace("XMG2", "XMGX"), CORE + CORE.split("\n", 1)[1]],
                         ids=["missing", "twice"])
def test_probes_need_one_instance_each(core):
    with pytest.raises(InputError, match="expected one"):
        probed(core)


def test_probe_currents_are_written_with_the_deck_columns():
    text = with_probes(DECK, COLUMNS)
    assert f"wrdata {DATA} v(ifp) v(ifn) v(rfp) v(rfn) {' '.join(COLUMNS)}" in text
    assert f"save v(ifp) v(ifn) v(rfp) v(rfn) {' '.join(COLUMNS)}" in text


@pytest.mark.parametrize("deck", [DECK.replace("wrdata twotone.txt", "wrdata conv.txt"),
                                  DECK.replace("run\n", f"run\nwrdata {DATA} v(ifp)\n")],
                         ids=["missing", "twice"])
def test_probe_currents_need_one_wrdata(deck):
    with pytest.raises(InputError, match="expected once"):
        with_probes(deck, COLUMNS)


@pytest.mark.parametrize("pair, total, part", [
    (10.0, 9.9, "pair"),
    (10.0, 0.0, "rest"),
    (0.0, -0.1, "pair"),
    (3.0, 0.0, "both"),
    (5.0, 5.5, "pair"),
])
def test_part_that_sets_the_intercept(pair, total, part):
    assert setting_part(pair, total)[0] == part


def test_rest_of_the_chain_from_the_cascade_rule():
    part, rest = setting_part(10.0, 0.0)
    assert rest == pytest.approx(-10 * math.log10(1 - 0.1), abs=1e-9)
    assert part == "rest"
    # just either side of the shared band
    assert setting_part(0.0, -10 * math.log10(1 + 10 ** (-3.01 / 10)))[0] == "pair"
    assert setting_part(0.0, -10 * math.log10(1 + 10 ** (-2.99 / 10)))[0] == "both"


def test_intercept_that_is_no_number_fails():
    with pytest.raises(InputError, match="not a number"):
        setting_part(float("nan"), 0.0)


def write_pair(path, im3_lower, im3_upper, fundamental=1e-3):
    time = np.arange(0, 260e-9 + 1e-15, 2e-12)
    low, high = 5.2e9, 5.21e9
    current = fundamental * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time)) \
        + im3_lower * np.cos(2 * np.pi * (2 * low - high) * time) \
        + im3_upper * np.cos(2 * np.pi * (2 * high - low) * time)
    data = np.column_stack([time, current / 2, -current / 2])
    np.savetxt(path, data, header=" ".join(["time"] + COLUMNS), comments="")
    return path


@pytest.mark.parametrize("lower, upper", [(1e-5, 3e-5), (3e-5, 1e-5)])
def test_pair_intercepts_by_side(tmp_path, lower, upper):
    result = pair_intercepts(write_pair(tmp_path / DATA, lower, upper))
    assert result["lower"] == pytest.approx(-25 + 20 * math.log10(1e-3 / lower) / 2, abs=0.01)
    assert result["upper"] == pytest.approx(-25 + 20 * math.log10(1e-3 / upper) / 2, abs=0.01)


def test_pair_intercepts_need_their_data(tmp_path):
    with pytest.raises(InputError, match="wrote no data"):
        pair_intercepts(tmp_path / DATA)
    path = write_pair(tmp_path / DATA, 1e-5, 1e-5)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="unreadable number"):
        pair_intercepts(path)
