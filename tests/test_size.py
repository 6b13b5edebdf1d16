import json

import pytest

from ascsize import InputError
from ascsize.cli import main
from ascsize.operating import square_mim
from ascsize.passives import mim_capacitance
from ascsize.spec import read_spec, supply_range

from conftest import ROOT

LUT = ROOT / "build/lut"


def design_copy(tmp_path, old=None, new=None):
    text = (ROOT / "design/rxmix.toml").read_text()
    spec = 'specification = "signoff/rxmix.limits.toml"'
    assert spec in text
    text = text.replace(spec, f'specification = "{ROOT / "signoff/rxmix.limits.toml"}"')
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "rxmix.toml"
    path.write_text(text)
    return path


@pytest.fixture
def tables():
    if not (LUT / "sg13_lv_nmos_tt_27.npz").is_file():
        pytest.fail(f"no tables in {LUT}: run `make lut`")
    return LUT


@pytest.mark.parametrize("strict, code", [(False, 0), (True, 1)])
def test_gain_miss_is_marked(tmp_path, tables, capsys, strict, code):
    path = design_copy(tmp_path, "load_drop_max = 0.40", "load_drop_max = 0.05")
    out = tmp_path / "sizes"
    assert main(["size", str(path), "--lut", str(tables), "--out", str(out), "--runs", str(tmp_path / "runs")]
                + ["--strict"] * strict) == code
    assert "predicted miss: rxmix_core_plain: gain at tt" in capsys.readouterr().out
    for name in ("rxmix.toml", "rxmix_report.md", "rxmix_predictions.json"):
        assert (out / name).is_file(), name
    gain = [line for line in (out / "rxmix_report.md").read_text().splitlines()
            if line.startswith("| rxmix_core_plain | tt | gain |")]
    assert len(gain) == 1 and gain[0].endswith(" MISS |")
    tt = [row for row in json.loads((out / "rxmix_predictions.json").read_text())
          if row["cell"] == "rxmix_core_plain" and row["corner"] == "tt"]
    assert tt[0]["gain_db"] < 6

    # the gain and its losses at both ends of the supply range and at each corner's own
    text = (out / "rxmix_report.md").read_text()
    section = text.split("## Gain and its losses\n", 1)[1].split("\n## ", 1)[0]
    given = {tuple(cell.strip() for cell in line.split("|")[1:4]) for line in section.splitlines()
             if line.startswith("| rxmix_core")}
    spec = read_spec(ROOT / "signoff/rxmix.limits.toml")
    supplies = {f"{supply:g}" for supply in (*supply_range(spec), *(corner.vdd for corner in spec.corners))}
    assert len(supplies) == 3
    for cell in ("rxmix_core_plain", "rxmix_core"):
        assert {(cell, corner.name, supply) for corner in spec.corners for supply in supplies} <= given


def test_negative_tail_current_names_file_and_field(tmp_path, tables, capsys):
    path = design_copy(tmp_path, "current_ma = 4.0", "current_ma = -4.0")
    assert main(["size", str(path), "--lut", str(tables), "--out", str(tmp_path / "sizes")]) == 2
    assert f"{path}: tail.current_ma must be positive" in capsys.readouterr().err
    assert not (tmp_path / "sizes").exists()


def test_missing_table_directory_names_the_file(tmp_path, capsys):
    path = design_copy(tmp_path)
    missing = tmp_path / "nolut"
    assert main(["size", str(path), "--lut", str(missing), "--out", str(tmp_path / "sizes")]) == 2
    assert f"{missing / 'sg13_lv_nmos_tt_27.npz'}: table missing" in capsys.readouterr().err


def test_negative_injector_charge_names_file_and_field(tmp_path, tables, capsys):
    path = design_copy(tmp_path, "charge_fc = 60.0", "charge_fc = -60.0")
    assert main(["size", str(path), "--lut", str(tables), "--out", str(tmp_path / "sizes"),
                 "--runs", str(tmp_path / "runs")]) == 2
    assert f"{path}: injector.series.charge_fc must be positive" in capsys.readouterr().err
    assert not (tmp_path / "sizes").exists()


def test_missing_injector_field_names_file_and_field(tmp_path, tables, capsys):
    path = design_copy(tmp_path, "limit_density = 30.0", "")
    assert main(["size", str(path), "--lut", str(tables), "--out", str(tmp_path / "sizes"),
                 "--runs", str(tmp_path / "runs")]) == 2
    assert f"{path}: missing value injector.series.limit_density" in capsys.readouterr().err


def test_unknown_injector_arrangement_names_file_and_field(tmp_path, tables, capsys):
    path = design_copy(tmp_path, 'arrangement = "both_orders"', 'arrangement = "nokit"')
    assert main(["size", str(path), "--lut", str(tables), "--out", str(tmp_path / "sizes"),
                 "--runs", str(tmp_path / "runs")]) == 2
    assert f"{path}: injector.arrangement 'nokit' is not one of" in capsys.readouterr().err


def test_missing_bias_choice_names_file_and_field(tmp_path, tables, capsys):
    path = design_copy(tmp_path, "reference_ratio = 8\n", "")
    assert main(["size", str(path), "--lut", str(tables), "--out", str(tmp_path / "out"),
                 "--runs", str(tmp_path / "runs")]) == 2
    assert f"{path}: missing value bias.reference_ratio" in capsys.readouterr().err


def test_negative_bias_unit_names_file_and_field(tmp_path, tables, capsys):
    path = design_copy(tmp_path, "replica = 12\n", "replica = -12\n")
    assert main(["size", str(path), "--lut", str(tables), "--out", str(tmp_path / "out"),
                 "--runs", str(tmp_path / "runs")]) == 2
    assert f"{path}: bias.units.replica must be positive" in capsys.readouterr().err


@pytest.mark.parametrize("side, refused", [(74.95, False), (75.05, True)])
def test_cmim_over_the_kit_largest_is_refused(side, refused):
    capacitance = mim_capacitance(1.0, 1.0) * side * side
    if refused:
        with pytest.raises(InputError, match=r"CRF: a cmim of 75.05 x 75.05 um is over .* \(MIM.g\)"):
            square_mim("CRF", capacitance)
    else:
        assert square_mim("CRF", capacitance).w == pytest.approx(side)


def test_rf_ratio_past_the_largest_cmim_names_the_rule(tmp_path, tables, capsys):
    path = design_copy(tmp_path, "rf_ratio = 18.5", "rf_ratio = 25.0")
    assert main(["size", str(path), "--lut", str(tables), "--out", str(tmp_path / "out"),
                 "--runs", str(tmp_path / "runs")]) == 2
    assert "CRF: a cmim of" in capsys.readouterr().err


def test_compensation_cap_past_the_largest_cmim_names_the_rule(tmp_path, tables, capsys):
    path = design_copy(tmp_path, "side = 20.0", "side = 75.5")
    assert main(["size", str(path), "--lut", str(tables), "--out", str(tmp_path / "out"),
                 "--runs", str(tmp_path / "runs")]) == 2
    assert f"{path}: bias.devices.CC.side 75.5 um is over the kit's largest MIM" in capsys.readouterr().err
