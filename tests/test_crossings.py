import json
import math
import re

import pytest

from ascsize import InputError
from ascsize.crossings import (LEVELS, WORKING_BAND, check_working, conv_deck, conv_run, flat_node,
                               least_margin, operating, operating_deck, operating_figures, read_nodeset,
                               short_of, transistors)
from ascsize.spec import Corner, read_spec
from ascsize.startup import operating_point

from conftest import ROOT

CASE = ROOT / "tests/cases/crossings_top.spice"
GARBLED = ROOT / "tests/cases/crossings_op_garbled.txt"
SCHEMATIC = ROOT / "build/netlist/rxmix.spice"
MERGED = ROOT / "build/merged/rxmix.spice"
CONV = ROOT / "build/bench/conv.spice"
STARTUP = ROOT / "build/bench/startup.spice"
PREDICTIONS = ROOT / "build/sizes/rxmix_predictions.json"

# the least predicted margins are about 50 mV, so a factor of 2 moves them by 25 mV; the wide
# margins of the mirrors and level replicas are held to a share of their own
MARGIN_V = 0.015
MARGIN_SHARE = 0.10
# levels of 0.36 to 0.96 V; the sizing's model of the bias cell reads them within about 15 mV
LEVEL_V = 0.03
CURRENT_SHARE = 0.08


def built(path, make):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make {make}")
    return path


# picking the least margin

@pytest.mark.parametrize("margins, device", [
    ({"core MT": 0.06, "bias MTR": 0.05}, "bias MTR"),
    ({"bias MTR": 0.05, "core MT": 0.06}, "bias MTR"),
    ({"core MT": 0.05, "bias MTR": 0.06}, "core MT"),
    ({"bias MF": -0.02, "core MT": 0.0}, "bias MF"),
    ({"core MT": 0.0, "bias MF": -0.02}, "bias MF"),
])
def test_least_margin_in_either_order(margins, device):
    assert least_margin(margins) == (device, margins[device])


@pytest.mark.parametrize("margins", [{}, {"core MT": 0.05, "bias MF": math.nan}, {"core MT": -math.inf}])
def test_least_margin_refuses_nothing_or_not_finite(margins):
    with pytest.raises(InputError):
        least_margin(margins)


def test_gain_just_under_the_limit_is_short():
    assert short_of({"a": 5.999, "b": 6.0, "c": 6.001}, 6.0) == ["a"]
    assert short_of({"c": 6.001, "a": 5.999, "d": 3.0}, 6.0) == ["a", "d"]
    with pytest.raises(InputError, match="not finite"):
        short_of({"a": 7.0, "b": math.nan}, 6.0)


@pytest.mark.parametrize("drawn, passes", [
    (5.0 * (1 + WORKING_BAND) * 0.999, True),
    (5.0 * (1 - WORKING_BAND) * 1.001, True),
    (5.0 * (1 + WORKING_BAND) * 1.001, False),
    (5.0 * (1 - WORKING_BAND) * 0.999, False),
    (0.0, False),
    (math.nan, False),
])
def test_working_state_band(drawn, passes):
    if passes:
        check_working(drawn, 5.0, "case")
    else:
        with pytest.raises(InputError, match="working state"):
            check_working(drawn, 5.0, "case")


def test_working_state_needs_a_conv_current():
    for conv in (0.0, -5.0, math.nan):
        with pytest.raises(InputError):
            check_working(5.0, conv, "case")


# devices and nodes

def test_devices_of_the_top():
    devices = transistors(CASE)
    assert [device.label for device in devices] == ["core MT", "core MG1", "core MS1", "bias MRN2", "bias MPA"]
    assert devices[0].probe("vds") == "@n.xdut.xcore.xmt.nsg13_lv_nmos[vds]"
    assert devices[-1].probe("vdss") == "@n.xdut.xbias.xmpa.nsg13_lv_pmos[vdss]"


def test_devices_need_the_schematic(tmp_path):
    with pytest.raises(InputError, match="renames devices"):
        transistors(built(MERGED, "extract"))
    with pytest.raises(InputError, match="missing"):
        transistors(tmp_path / "none.spice")
    text = CASE.read_text()
    no_switch = tmp_path / "no_switch.spice"
    no_switch.write_text(re.sub(r"(?m)^XMS1 .*\n", "", text))
    with pytest.raises(InputError, match="no MS device"):
        transistors(no_switch)
    twice = tmp_path / "twice.spice"
    second = "xbias2 VDDB VSS VTAIL VCMRF VCMLO VB VCMINJ rxmix_bias\n"
    twice.write_text(text.replace("xbias VDDB", second + "xbias VDDB", 1))
    with pytest.raises(InputError, match="more than one rxmix_bias"):
        transistors(twice)


def test_nodeset_of_the_startup_deck():
    assert read_nodeset(built(STARTUP, "benches").read_text()) == [("xdut.xbias.nb", 0.25), ("xdut.xbias.pb", 0.73)]
    assert flat_node("xdut.xbias.pb") == "xdut.xbias_pb"
    assert flat_node("xdut.vtail") == "xdut.vtail"


@pytest.mark.parametrize("text", [
    "* no nodeset\n.end\n",
    ".nodeset v(a)=0.2\n.nodeset v(b)=0.3\n",
    ".nodeset v(a)=O.2\n",
    ".nodeset a=0.2\n",
    ".nodeset\n",
])
def test_nodeset_missing_or_garbled_fails(text):
    with pytest.raises(InputError):
        read_nodeset(text)


# decks

def test_decks_load_the_corner_passives():
    corner = Corner("cross", "ss", 1.08, -40, "bcs", "wcs")
    conv = conv_deck(built(CONV, "benches").read_text(), MERGED, corner, 1.08)
    op = operating_deck(SCHEMATIC, corner, 1.08, [("xdut.xbias.nb", 0.25)])
    for deck in (conv, op):
        assert re.findall(r"(?im)^\.lib\s.*$", deck) == [
            ".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_wcs"]
        assert re.findall(r"(?im)^\.temp\s.*$", deck) == [".temp -40"]
        assert re.search(r"(?m)^\.option seed=1\b", deck)
        assert "set num_threads=1" in deck
    assert re.findall(r"(?im)^\.param\s+vdd\s*=.*$", conv) == [".param vdd=1.08"]
    assert re.findall(r"(?m)^v\w+ (\w+) 0 (\S+)$", op) == [("vddm", "1.08"), ("vddb", "1.08")]


# reading the operating point

def values(devices=0):
    found = {"i(vddm)": -4.2e-3, "i(vddb)": -0.46e-3}
    found.update({f"v(xdut.{level.lower()})": 0.1 * (index + 3) for index, level in enumerate(LEVELS)})
    for index in range(devices):
        found[f"vds{index}"], found[f"vdss{index}"] = 0.2, 0.15 + 0.1 * index
    return found


def test_operating_figures():
    devices = transistors(CASE)[:2]
    figures = operating_figures(values(2), devices)
    assert figures["vddm_ma"] == pytest.approx(4.2)
    assert figures["vddb_ma"] == pytest.approx(0.46)
    assert figures["vtail"] == pytest.approx(0.3)
    assert figures["margins"] == pytest.approx({"core MT": 0.05, "core MG1": -0.05})


def test_operating_figures_missing_or_not_finite_fail():
    devices = transistors(CASE)[:2]
    short = values(2)
    del short["vdss1"]
    with pytest.raises(InputError, match="no vdss1"):
        operating_figures(short, devices)
    bad = values(2)
    bad["v(xdut.vb)"] = math.nan
    with pytest.raises(InputError, match="not finite"):
        operating_figures(bad, devices)
    with pytest.raises(InputError, match="unreadable number"):
        operating_figures(operating_point(GARBLED))


# runs

@pytest.fixture(scope="module")
def tt():
    return read_spec(ROOT / "signoff/rxmix.limits.toml").corner("tt")


def test_a_nodeset_on_a_missing_node_fails(tt, tmp_path):
    nodeset = read_nodeset(built(STARTUP, "benches").read_text())
    with pytest.raises(InputError, match="lacks"):
        operating(built(MERGED, "extract"), tt, tt.vdd, nodeset, tmp_path)


def test_a_failed_run_leaves_no_old_figures(tt, tmp_path):
    good = conv_run(built(CONV, "benches").read_text(), built(MERGED, "extract"), tt, tt.vdd, tmp_path)
    assert good["gain_db"] > 0
    broken = tmp_path / "broken.spice"
    broken.write_text(MERGED.read_text().replace(".subckt rxmix ", ".subckt rxmix_gone ", 1))
    with pytest.raises(InputError):
        conv_run(CONV.read_text(), broken, tt, tt.vdd, tmp_path)
    assert not (tmp_path / "conv.txt").exists()


def test_operating_point_against_the_sizing(tt, tmp_path):
    """The schematic's operating point at tt against the sizing's model of the tail and the bias cell.

    MG and the switches are left out: with the LO at zero every injector device conducts, so the
    switches carry less than the pair current and XP sits above the level that the sizing predicts
    for the running LO."""
    if not PREDICTIONS.is_file():
        pytest.fail(f"{PREDICTIONS} is missing: run make size")
    predicted = next(row for row in json.loads(PREDICTIONS.read_text())
                     if row["cell"] == "rxmix_core" and row["corner"] == "tt" and row["supply"] == tt.vdd)
    devices = transistors(built(SCHEMATIC, "netlist"))
    nodeset = read_nodeset(built(STARTUP, "benches").read_text())
    figures = operating(SCHEMATIC, tt, tt.vdd, nodeset, tmp_path, devices)
    margins = figures["margins"]

    expected = {"core MT": predicted["margin_mt"]}
    expected.update({f"bias {name}": predicted["bias"][f"margin_{name.lower()}"]
                     for name in ("MTR", "MGR", "MSR", "MPA", "MPB", "MPC", "MSB", "MSI")})
    for device, margin in expected.items():
        assert margins[device] == pytest.approx(margin, abs=max(MARGIN_V, MARGIN_SHARE * abs(margin))), device
    for level in LEVELS:
        assert figures[level.lower()] == pytest.approx(predicted[level.lower()], abs=LEVEL_V)
    assert figures["vddm_ma"] == pytest.approx(predicted["bias"]["core_tail_ma"], rel=CURRENT_SHARE)
    assert figures["vddb_ma"] == pytest.approx(predicted["bias"]["bias_ma"], rel=CURRENT_SHARE)
