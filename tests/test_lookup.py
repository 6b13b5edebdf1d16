from pathlib import Path

import numpy as np
import pytest

from ascsize import InputError, lut
from ascsize.cli import main
from ascsize.lookup import VARIABLES, load_table

LUT_DIR = Path(__file__).resolve().parents[1] / "build" / "lut"
DEVICES = ["sg13_lv_nmos", "sg13_lv_pmos"]


def real_table(device):
    try:
        return load_table(device, "tt", 27, LUT_DIR)
    except InputError as err:
        pytest.fail(f"{err}; run `make lut` to build the tables")


def small_table(path, change=None):
    table = real_table("sg13_lv_nmos")
    grid = {axis: [float(value) for value in values[:2]] for axis, values in table.axes.items()}
    record = dict(table.record, grid={axis: list(values) for axis, values in grid.items()})
    small = {name: values[:2, :2, :2, :2].copy() for name, values in table.data.items()}
    if change:
        change(record, small)
    lut.write_table(path, record, grid, small)


@pytest.mark.parametrize("device", DEVICES)
def test_outside_grid_fails(device):
    table = real_table(device)
    with pytest.raises(InputError, match=rf"{device}: VGS = 1\.52 V is outside"):
        table.look("id", L=0.13, VGS=1.52, VDS=0.6)
    with pytest.raises(InputError, match=rf"{device}: L = 0\.12 um is outside"):
        table.look("gm", L=0.12, VGS=0.6, VDS=0.6)
    with pytest.raises(InputError, match=rf"{device}: VSB = -0\.01 V is outside"):
        table.look("gm", L=0.13, VGS=0.6, VDS=0.6, VSB=-0.01)
    with pytest.raises(InputError, match=rf"{device}: VDS = 1\.6 V is outside"):
        table.vgs_at_gmid(10, L=0.13, VDS=1.6)
    for values in ([0.6, 1.6], [1.6, 0.6]):
        with pytest.raises(InputError, match=r"VDS = 1\.6 V is outside"):
            table.look("id", L=0.13, VGS=0.6, VDS=values)
    with pytest.raises(InputError, match=r"VGS = nan V is outside"):
        table.look("id", L=0.13, VGS=float("nan"), VDS=0.6)


def test_grid_edges_are_inside():
    table = real_table("sg13_lv_nmos")
    values = table.look("id", L=[0.13, 5.0], VGS=[0.0, 1.5], VDS=[1.5, 0.0], VSB=[0.8, 0.0])
    assert values.shape == (2,) and np.all(np.isfinite(values))


def test_missing_table_fails(tmp_path):
    with pytest.raises(InputError, match="sg13_lv_nmos_tt_27.npz: table missing"):
        load_table("sg13_lv_nmos", "tt", 27, tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "sg13_lv_nmos_tt_27.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(InputError, match="sg13_lv_nmos_tt_27.npz: unreadable table"):
        load_table("nmos", "tt", 27, tmp_path)


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "sg13_lv_nmos_tt_27.npz"
    small_table(path)
    assert load_table("nmos", "tt", 27, tmp_path).look("id", 0.13, 0.0, 0.0) == 0.0
    path.write_bytes(path.read_bytes()[:-200])
    with pytest.raises(InputError, match="sg13_lv_nmos_tt_27.npz: unreadable table"):
        load_table("nmos", "tt", 27, tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda record, data: record.pop("kit_version"), "record lacks kit_version"),
    (lambda record, data: record.update(process="ss"), "record says process 'ss'"),
    (lambda record, data: data.pop("cjd"), "variable cjd missing"),
    (lambda record, data: data["gm"].__setitem__((0, 0, 0, 0), np.nan), "gm holds values that are not finite"),
    (lambda record, data: data.update(sfl=data["sfl"][:, :, :1, :]), "sfl has shape"),
    (lambda record, data: record["grid"].update(VDS=[0.0, 0.1]), "axis VDS differs"),
])
def test_bad_record_fails(tmp_path, change, message):
    small_table(tmp_path / "sg13_lv_nmos_tt_27.npz", change)
    with pytest.raises(InputError, match=message):
        load_table("nmos", "tt", 27, tmp_path)


def test_unknown_variable_fails():
    with pytest.raises(InputError, match="no variable 'gain'"):
        real_table("sg13_lv_nmos").look("gain", 0.13, 0.6, 0.6)


def test_look_broadcasts():
    table = real_table("sg13_lv_nmos")
    values = table.look("gm", L=[[0.13], [1.0]], VGS=[0.4, 0.6, 0.8], VDS=0.6)
    assert values.shape == (2, 3)
    assert values[0, 1] == table.look("gm", 0.13, 0.6, 0.6)
    assert isinstance(table.look("gm", 0.13, 0.6, 0.6), float)
    assert set(VARIABLES) <= set(table.data)


@pytest.mark.parametrize("device", DEVICES)
def test_gmid_inversion_at_grid_point(device):
    table = real_table(device)
    gmid = table.look("gmid", L=0.13, VGS=0.6, VDS=0.6)
    assert table.vgs_at_gmid(gmid, L=0.13, VDS=0.6) == pytest.approx(0.6, abs=1e-3)

    # several grid points at once, in both orders
    lengths = np.array([0.13, 1.0, 0.5])
    vgs = np.array([0.5, 0.8, 0.7])
    targets = table.look("gmid", lengths, vgs, 0.6, 0.2)
    for order in ([0, 1, 2], [2, 1, 0]):
        found = table.vgs_at_gmid(targets[order], lengths[order], 0.6, 0.2)
        assert found == pytest.approx(vgs[order], abs=1e-3)
    assert table.at_gmid("id", targets, lengths, 0.6, 0.2) == pytest.approx(
        table.look("id", lengths, vgs, 0.6, 0.2), rel=1e-3)
    assert table.at_gmid("gmid", targets, lengths, 0.6, 0.2) == pytest.approx(targets, rel=1e-6)


@pytest.mark.parametrize("device", DEVICES)
def test_gmid_out_of_reach_fails(device):
    table = real_table(device)
    peak = np.nanmax(table.look("gmid", 0.13, table.axes["VGS"], 0.6))
    assert table.vgs_at_gmid(peak * 0.999, 0.13, 0.6) > 0
    for values in ([10.0, peak * 1.01], [peak * 1.01, 10.0]):
        with pytest.raises(InputError, match=r"gm/ID \S+ is above the \S+ that the device reaches at L = 0\.13 um"):
            table.vgs_at_gmid(values, 0.13, 0.6)
    lowest = table.look("gmid", 0.13, 1.5, 0.6)
    with pytest.raises(InputError, match="needs VGS above the top of the table"):
        table.vgs_at_gmid(lowest * 0.99, 0.13, 0.6)
    with pytest.raises(InputError, match="gm/ID is undefined"):
        table.vgs_at_gmid(10, 0.13, 0.0)
    with pytest.raises(InputError, match="positive number"):
        table.vgs_at_gmid(-5, 0.13, 0.6)


def test_plot_writes_png(tmp_path, capsys):
    real_table("sg13_lv_nmos")
    assert main(["plot", "--device", "nmos", "--process", "tt", "--lut", str(LUT_DIR), "--out", str(tmp_path)]) == 0, \
        capsys.readouterr().err
    assert (tmp_path / "sg13_lv_nmos_tt_27_gmid.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
