import json
import math
import re

import numpy as np
import pytest

from ascsize import InputError, offset
from ascsize.bench import run_deck
from ascsize.design import Design
from ascsize.lookup import load_table
from ascsize.sizes import read_sizes
from ascsize.spec import read_spec

from benchdeck import netlist, signoff_rules, with_behavioural
from conftest import ROOT, judge_listed

SIZES = ROOT / "build/sizes"
CORE = ROOT / "build/netlist/rxmix_core.spice"
LO_HZ = 5.1e9
OFFSET_TOLERANCE_MV = 0.01
# 40 samples scatter sigma by about 11 %, so 30 % is close to three of those and still catches a factor of 2
SIGMA_SHARE = 0.30
# a symmetric injector has no systematic part, where a share of the run cannot judge the prediction;
# below this both must simply be small against the specification's 20 mV
SYSTEMATIC_FLOOR_MV = 0.5
INSTANCES = 200


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return netlist("offset", tmp_path_factory.mktemp("offset"))


def test_deck_follows_signoff_rules(deck):
    control = signoff_rules(deck)
    # a run in the control section comes on top of the batch run of the deck's own transient
    assert not re.search(r"(?m)^\s*run\b", control)
    assert not re.search(r"(?i)seed|_mismatch", deck)
    assert re.search(r"(?m)^VRFP SRFP GND 0$", deck) and re.search(r"(?m)^VRFN SRFN GND 0$", deck)


def test_window_is_51_lo_periods_ending_at_the_stop(deck):
    tran = re.search(r"(?m)^\.tran 2p (\S+)n 0 2p$", deck)
    meas = re.findall(r"(?m)^\.meas tran offset_mv avg par\('1000\*\(v\(ifp\)-v\(ifn\)\)'\) from=(\S+)n to=(\S+)n$",
                      deck)
    lo = re.search(r"(?m)^\.param lo_peak=0.632 lo_hz=(\S+)$", deck)
    assert tran and lo and len(meas) == 1
    start, stop = (float(value) for value in meas[0])
    assert stop == float(tran[1])
    assert (stop - start) * 1e-9 * float(lo[1]) == pytest.approx(51, abs=1e-9)


@pytest.mark.parametrize("if_offset", [0.007, -0.0045, 0.0])
def test_offset_against_analytic(deck, tmp_path, if_offset):
    # an LO ripple of 100 mV on one output averages to nothing only over whole LO periods
    run = run_deck(with_behavioural(deck, if_offset=if_offset, lo_ripple=0.1), tmp_path / "run", "offset.sp")
    assert offset.read_offset(run / "ngspice.out") == pytest.approx(1e3 * if_offset, abs=OFFSET_TOLERANCE_MV)


@pytest.mark.parametrize("text, message", [
    ("Total analysis time (seconds) = 1\n", "0 lines"),
    ("offset_mv = 1.0 from= 1e-08 to= 2e-08\noffset_mv = 1.0\n", "2 lines"),
    ("offset_mv = 1.0.2\n", "not a number"),
    ("offset_mv           =  nan from=  1.0e-08 to=  2.0e-08\n", "not a number"),
])
def test_garbled_run_output_fails(tmp_path, text, message):
    path = tmp_path / "ngspice.out"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        offset.read_offset(path)


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(InputError, match="no output"):
        offset.read_offset(tmp_path / "ngspice.out")


def test_statistics_by_hand():
    stats = offset.statistics([1.0, 2.0, 3.0, 4.0])
    sigma = math.sqrt(((1.5**2) * 2 + (0.5**2) * 2) / 3)
    assert stats["mean"] == 2.5 and stats["sigma"] == pytest.approx(sigma)
    assert stats["low"] == pytest.approx(2.5 - 3 * sigma) and stats["high"] == pytest.approx(2.5 + 3 * sigma)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_too_few_or_bad_samples_fail(values):
    with pytest.raises(InputError):
        offset.statistics(values)


@pytest.mark.parametrize("mean, sigma, passes", [
    (-14.0, 1.999, True), (-14.0, 2.001, False),
    (14.0, 1.999, True), (14.0, 2.001, False),
])
def test_limits_just_inside_and_past(mean, sigma, passes):
    margins = offset.judge(mean, sigma)
    assert (min(margins["low"], margins["high"]) >= 0) == passes


@pytest.mark.parametrize("sigma, passes", [(5.333, True), (5.334, False)])
def test_goal_just_inside_and_past(sigma, passes):
    assert (offset.judge(0.0, sigma)["goal"] >= 0) == passes


@pytest.mark.parametrize("groups, name", [({"loads": 2.0, "switch quad": 1.0}, "loads"),
                                          ({"loads": 1.0, "switch quad": 2.0}, "switch quad")])
def test_largest_group_in_both_orders(groups, name):
    assert offset.largest(groups) == name
    assert offset.largest(dict(reversed(list(groups.items())))) == name


def test_no_groups_fail():
    with pytest.raises(InputError):
        offset.largest({})


def test_terms_by_hand():
    switch = {"kind": "sg13_lv_nmos", "w": 140.0, "wf": 5.0, "ng": 28, "l": 0.13}
    merged = offset.mos_sigmas(switch, "merged")
    finger = offset.mos_sigmas(switch, "finger")
    schematic = offset.mos_sigmas(switch, "schematic")
    # 3.9 mV um over the root of 18.2 um2, and 2 nm drawn once or averaged over 28 fingers
    assert merged["gate"] == pytest.approx(0.0039 / math.sqrt(18.2))
    assert finger["gate"] == schematic["gate"] == merged["gate"]
    assert merged["length"] == schematic["length"] == pytest.approx(0.002)
    assert finger["length"] == pytest.approx(0.002 / math.sqrt(28))
    assert merged["beta"] == pytest.approx(math.hypot(0.005 / math.sqrt(18.2), 0.004 / 5.0))
    assert schematic["beta"] < finger["beta"] < merged["beta"]


def test_unknown_form_fails():
    with pytest.raises(InputError, match="unknown netlist form"):
        offset.mos_sigmas({"kind": "sg13_lv_nmos", "w": 5.0, "wf": 5.0, "ng": 1, "l": 0.13}, "flat")


@pytest.mark.parametrize("reader, text, message", [
    ("mos", ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n", "no value for sg13g2_lv_nmos_factuo_mm"),
    ("mos", ".param sg13g2_lv_nmos_delvto_mm  = O.0039\n", "no value for sg13g2_lv_nmos_delvto_mm"),
    ("resistor", ".subckt rppd 1 2 bn\n+smm_rsh=1.5\n.ends rppd\n", "no value for smm_w"),
    ("resistor", ".subckt rsil 1 2 bn\n.ends rsil\n", "no subcircuit rppd"),
])
def test_garbled_kit_fails(monkeypatch, reader, text, message):
    monkeypatch.setattr(offset, "read_models", lambda name: text)
    offset.mos_terms.cache_clear()
    offset.resistor_terms.cache_clear()
    try:
        with pytest.raises(InputError, match=message):
            offset.mos_terms("sg13_lv_nmos") if reader == "mos" else offset.resistor_terms("rppd")
    finally:
        offset.mos_terms.cache_clear()
        offset.resistor_terms.cache_clear()


def spread(folder, lines, probe):
    """Relative sigma over many instances of one device, each drawn apart by the kit."""
    deck = ["spread", ".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ_mismatch",
            ".option seed=7", *lines, ".control", "set num_threads=1", "op",
            *[f"print {probe(k)}" for k in range(INSTANCES)], "quit", ".endc", ".end"]
    run = run_deck("\n".join(deck) + "\n", folder, "spread.sp")
    output = (run / "ngspice.out").read_text()
    values = []
    for k in range(INSTANCES):
        found = re.search(rf"(?m)^{re.escape(probe(k))}\s*=\s*(\S+)$", output)
        assert found, f"{probe(k)} not printed"
        values.append(float(found[1]))
    values = np.array(values)
    return float(np.std(np.log(np.abs(values)), ddof=1))


def test_resistor_sigma_against_instances(tmp_path):
    lines = [f"i{k} 0 n{k} 1e-4\nx{k} n{k} 0 0 rppd w=4u l=8.22u" for k in range(INSTANCES)]
    measured = spread(tmp_path / "run", lines, lambda k: f"v(n{k})")
    # 200 instances estimate sigma within about 5 %
    assert measured == pytest.approx(offset.resistor_sigma(4.0, 8.22), rel=0.2)


def test_switch_current_sigma_against_instances(tmp_path):
    """The merged switch at its crossing, every kit term referred to the gate with the tables."""
    rows = json.loads((SIZES / "rxmix_predictions.json").read_text())
    row = next(r for r in rows if r["cell"] == "rxmix_core" and r["corner"] == "tt" and r["supply"] == 1.2)
    source, level = row["switch_level"], row["if_level"]
    table = load_table("sg13_lv_nmos", "tt", 27, lut_dir=ROOT / "build/lut")
    entry = read_sizes(ROOT / "design/sizes/rxmix.toml")["MS1"]
    vgs = row["vcmlo"] - source
    sigma, gmid = offset.gate_sigma(table, entry, vgs, level - source, source)
    lines = [f"vd{k} d{k} 0 {level - source:.6f}\nx{k} d{k} g 0 sub sg13_lv_nmos w={entry['wf']}u l={entry['l']}u "
             f"m={entry['ng']}" for k in range(INSTANCES)]
    lines += [f"vg g 0 {row['vcmlo'] - source:.6f}", f"vsub sub 0 {-source:.6f}"]
    measured = spread(tmp_path / "run", lines, lambda k: f"i(vd{k})")
    assert measured == pytest.approx(gmid * sigma, rel=0.2)


@pytest.fixture(scope="module")
def core_check(tmp_path_factory):
    """The prediction for the schematic of rxmix_core with ideal bias, and a 40-sample run of it."""
    for path in (CORE, SIZES / "rxmix_predictions.json"):
        if not path.is_file():
            pytest.fail(f"run `make size netlist` first: missing {path}")
    design = Design(ROOT / "design/rxmix.toml")
    spec = read_spec(ROOT / design.specification)
    corner = spec.corner("tt")
    rows = json.loads((SIZES / "rxmix_predictions.json").read_text())
    row = next(r for r in rows if r["cell"] == "rxmix_core" and r["corner"] == "tt" and r["supply"] == corner.vdd)
    sizes = read_sizes(ROOT / "design/sizes/rxmix.toml")
    folder = tmp_path_factory.mktemp("offset_core")
    prediction = offset.predict(design, sizes, row, corner, ROOT / "build/lut", folder / "side", form="schematic",
                                wiring=False, jobs=2)
    bias = {name: row[name.lower()] for name in ("VTAIL", "VCMRF", "VCMLO", "VB", "VCMINJ")}
    runs = offset.sample(lambda seed: offset.core_deck(CORE, "rxmix_core", corner, corner.vdd, bias, design, seed),
                         folder / "runs", offset.SAMPLES, jobs=2)
    return prediction, runs


def test_predicted_sigma_against_40_samples(core_check):
    prediction, runs = core_check
    # the core runs on ideal bias, so the bias cell's terms stay out of the comparison
    core = math.sqrt(sum(value**2 for name, value in prediction["groups"].items() if name != "bias cell"))
    simulated = runs["statistics"]["sigma"]
    print(f"rxmix_core schematic at tt: predicted sigma {core:.2f} mV without the bias cell, 40 samples "
          f"mean {runs['statistics']['mean']:.2f} mV, sigma {simulated:.2f} mV")
    judge_listed("offset_sigma_core_schematic", abs(core / simulated - 1) <= SIGMA_SHARE,
                 f"rxmix_core schematic at tt: predicted sigma {core:.2f} mV without the bias cell, "
                 f"{simulated:.2f} mV over 40 samples")


def systematic_agrees(predicted, simulated):
    return abs(predicted - simulated) <= max(SIGMA_SHARE * abs(simulated), SYSTEMATIC_FLOOR_MV)


@pytest.mark.parametrize("predicted, simulated, agrees", [
    (-10.0, -7.8, True), (-10.0, -7.6, False), (-7.6, -10.0, True), (-13.1, -10.0, False),
    (0.4, -0.05, True), (-0.1, 0.45, False), (0.0, 0.0, True)])
def test_systematic_agreement_just_inside_and_past(predicted, simulated, agrees):
    assert systematic_agrees(predicted, simulated) is agrees


def test_predicted_systematic_part_against_run(core_check):
    prediction, runs = core_check
    predicted, simulated = prediction["systematic_mv"], runs["nominal_mv"]
    print(f"rxmix_core schematic at tt: predicted systematic part {predicted:.2f} mV, {simulated:.2f} mV without "
          "mismatch")
    judge_listed("offset_systematic_core_schematic", systematic_agrees(predicted, simulated),
                 f"rxmix_core schematic at tt: predicted systematic part {predicted:.2f} mV, run without "
                 f"mismatch {simulated:.2f} mV")


def test_predicted_systematic_part_against_merged_top(tmp_path):
    """The report's prediction stands for the merged extraction, so it is held to the merged top too."""
    merged, bench = ROOT / "build/merged/rxmix.spice", ROOT / "build/bench/offset.spice"
    for path in (merged, bench):
        if not path.is_file():
            pytest.fail(f"run `make benches extract` first: missing {path}")
    prediction = offset.read_prediction(SIZES)
    corner = read_spec(ROOT / "signoff/rxmix.limits.toml").corner(prediction["corner"])
    run = run_deck(offset.top_deck(bench.read_text(), merged, corner, corner.vdd), tmp_path / "run", "offset.sp")
    predicted, simulated = prediction["systematic_mv"], offset.read_offset(run / "ngspice.out")
    judge_listed("offset_systematic_merged_tt", systematic_agrees(predicted, simulated),
                 f"merged rxmix at {corner.name}: predicted systematic part {predicted:.2f} mV, run without "
                 f"mismatch {simulated:.2f} mV")


def test_plain_core_has_no_systematic_part(tmp_path):
    """Without injectors the core is symmetric, so without mismatch its IF offset is zero."""
    design = Design(ROOT / "design/rxmix.toml")
    corner = read_spec(ROOT / design.specification).corner("tt")
    rows = json.loads((SIZES / "rxmix_predictions.json").read_text())
    row = next(r for r in rows if r["cell"] == "rxmix_core_plain" and r["corner"] == "tt" and r["supply"] == corner.vdd)
    bias = {name: row[name.lower()] for name in ("VTAIL", "VCMRF", "VCMLO")}
    deck = offset.core_deck(ROOT / "build/netlist/rxmix_core_plain.spice", "rxmix_core_plain", corner, corner.vdd,
                            bias, design)
    run = run_deck(deck, tmp_path / "run", "offset.sp")
    assert offset.read_offset(run / "ngspice.out") == pytest.approx(0.0, abs=OFFSET_TOLERANCE_MV)


def test_missing_prediction_fails(tmp_path):
    with pytest.raises(InputError, match="run ascsize size first"):
        offset.read_prediction(tmp_path)


@pytest.mark.parametrize("text, message", [("{", "garbled"), ('{"corner": "tt"}', "no form")])
def test_garbled_prediction_fails(tmp_path, text, message):
    (tmp_path / "rxmix_offset.json").write_text(text)
    with pytest.raises(InputError, match=message):
        offset.read_prediction(tmp_path)


def test_deck_without_corner_models_fails():
    spec = read_spec(ROOT / "signoff/rxmix.limits.toml")
    with pytest.raises(InputError, match="exactly once"):
        offset.mismatched("title\n.end\n", spec.corner("tt"), 1)
