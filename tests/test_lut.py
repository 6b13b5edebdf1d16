import argparse
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ascsize import InputError, kit, lut
from ascsize.cli import main
from ascsize.lookup import load_table, read_table

LUT_DIR = Path(__file__).resolve().parents[1] / "build" / "lut"
TINY = {"L": [0.13, 0.5], "VGS": [0.0, 0.3, 0.6], "VDS": [0.0, 0.6], "VSB": [0.0, 0.4]}
AC_HZ = 1e6


def real_table(device):
    try:
        return load_table(device, "tt", 27, LUT_DIR)
    except InputError as err:
        pytest.fail(f"{err}; run `make lut` to build the tables")


def quiet(*_):
    pass


def direct_op(folder, device, length, vgs, vds, vsb):
    sign = -1 if device == "sg13_lv_pmos" else 1
    model = f"@n.xm1.n{device}"
    folder = kit.prepare_run_folder(folder)
    (folder / "op.cir").write_text("\n".join([
        f"* direct operating point of {device}",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        f"vg g 0 dc {sign * vgs} ac 1",
        f"vd d 0 {sign * vds}",
        f"vb b 0 {-sign * vsb}",
        f"xm1 d g 0 b {device} w=5u l={length}u ng=1",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "op",
        "print i(vd)",
        f"print {model}[cjd]",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "print real(i(vd))",
        "print imag(i(vg))",
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", "op.cir"], cwd=folder, env=kit.spice_env(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = re.findall(r"^\S+ = (\S+)$", result.stdout, re.M)
    assert len(values) == 4, result.stdout
    current, cjd, transconductance, gate = map(float, values)
    return {"id": abs(current), "gm": abs(transconductance),
            "cgg": abs(gate) / (2 * math.pi * AC_HZ), "cjd": cjd}


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("point", [(0.13, 0.6, 0.6, 0.0), (0.5, 0.8, 0.3, 0.4)])
def test_table_matches_direct_op(tmp_path, device, point):
    table = real_table(device)
    measured = direct_op(tmp_path / "op", device, *point)
    for name, value in measured.items():
        looked_up = table.look(name, *point) * lut.WIDTH_UM
        assert looked_up == pytest.approx(value, rel=0.01), name


def test_unknown_process_fails(capsys):
    assert main(["lut", "--process", "nokit", "--out", "unused"]) == 2
    message = capsys.readouterr().err
    assert "nokit" in message and "tt, ss, ff, sf, fs" in message


def test_unknown_temperature_fails(capsys):
    assert main(["lut", "--process", "tt", "--temp", "28", "--out", "unused"]) == 2
    assert "28" in capsys.readouterr().err


def test_spec_points():
    spec = Path(__file__).resolve().parents[1] / "signoff" / "rxmix.limits.toml"
    args = argparse.Namespace(process=None, temp=None, spec=spec)
    assert sorted(lut.requested_points(args)) == [
        ("ff", -40), ("ff", 125), ("ss", -40), ("ss", 125), ("tt", 27)]
    args.process = ["sf"]
    assert sorted(lut.requested_points(args)) == [("sf", -40), ("sf", 27), ("sf", 125)]
    args.process, args.temp = ["fs", "sf"], ["27"]
    assert lut.requested_points(args) == [("fs", 27), ("sf", 27)]


def test_rebuild_when_record_differs(tmp_path):
    out = tmp_path / "lut"
    path = out / "sg13_lv_nmos_tt_27.npz"
    states = lut.build_tables([("tt", 27)], ["sg13_lv_nmos"], out, jobs=2, grid=TINY, say=quiet)
    assert states == {path: "built"}
    record, axes, data = read_table(path)
    assert data["id"].shape == (2, 3, 2, 2)
    assert json.loads((out / "sweep.json").read_text())["runs"] == 2

    record["kit_version"] = "ihp-sg13g2:0000000000000000"
    lut.write_table(path, record, TINY, data)
    assert lut.build_tables([("tt", 27)], ["sg13_lv_nmos"], out, jobs=2, grid=TINY, say=quiet) == {path: "rebuilt"}
    assert read_table(path)[0]["kit_version"] == kit.kit_version()
    assert lut.build_tables([("tt", 27)], ["sg13_lv_nmos"], out, jobs=2, grid=TINY, say=quiet) == {path: "skipped"}

    path.write_bytes(b"not a table")
    assert lut.build_tables([("tt", 27)], ["sg13_lv_nmos"], out, jobs=2, grid=TINY, say=quiet) == {path: "rebuilt"}


def test_pmos_bias_signs(tmp_path):
    out = tmp_path / "lut"
    lut.build_tables([("tt", 27)], ["sg13_lv_pmos"], out, jobs=2, grid=TINY, say=quiet)
    deck = (out / "runs" / "sg13_lv_pmos_tt_27" / "L0.13" / "deck.cir").read_text()
    assert "dc vg 0 -0.6 -0.3 vd 0 -0.6 -0.6" in deck and "foreach vbulk 0 0.4" in deck
    table = load_table("pmos", "tt", 27, out)
    assert table.look("id", 0.13, 0.6, 0.6) > 0
    assert table.look("id", 0.13, 0.6, 0.6, 0.4) < table.look("id", 0.13, 0.6, 0.6, 0.0)


def test_failed_run_names_folder(tmp_path):
    out = tmp_path / "lut"
    with pytest.raises(InputError, match=r"sg13_lv_nmos_nokit_27/L0\.\d+: ngspice exited"):
        lut.build_tables([("nokit", 27)], ["sg13_lv_nmos"], out, jobs=1, grid=TINY, say=quiet)
    assert not list(out.glob("*.npz"))


@pytest.mark.parametrize("change, message", [
    (("foreach vbulk 0 -0.4", "foreach vbulk 0"), "1 sweeps in sweep.raw, expected 2"),
    (("vd 0 0.6 0.6", "vd 0 0.6 0.3"), "has 9 points, expected 6"),
])
def test_wrong_point_count_stops(tmp_path, monkeypatch, change, message):
    original = lut.sweep_deck

    def changed(*args):
        deck = original(*args)
        assert change[0] in deck
        return deck.replace(*change)

    monkeypatch.setattr(lut, "sweep_deck", changed)
    out = tmp_path / "lut"
    with pytest.raises(InputError, match=message):
        lut.build_tables([("tt", 27)], ["sg13_lv_nmos"], out, jobs=1, grid=TINY, say=quiet)
    assert not list(out.glob("*.npz"))


def test_garbled_raw_fails(tmp_path):
    out = tmp_path / "lut"
    lut.build_tables([("tt", 27)], ["sg13_lv_nmos"], out, jobs=1, grid=TINY, say=quiet)
    raw = (out / "runs" / "sg13_lv_nmos_tt_27" / "L0.13" / "sweep.raw").read_bytes()
    assert len(lut.read_raw_bytes(raw)) == 2
    for garbled in (raw[:-8], raw.replace(b"Binary:\n", b"Values:\n"), b""):
        with pytest.raises(ValueError):
            lut.read_raw_bytes(garbled)


def test_uneven_grid_fails(tmp_path):
    grid = dict(TINY, VGS=[0.0, 0.2, 0.6])
    with pytest.raises(InputError, match="VGS"):
        lut.build_tables([("tt", 27)], ["sg13_lv_nmos"], tmp_path, jobs=1, grid=grid, say=quiet)


def test_jobs_below_one_fails(capsys):
    assert main(["lut", "--process", "tt", "--temp", "27", "--jobs", "0", "--out", "unused"]) == 2
    assert "--jobs" in capsys.readouterr().err


def test_write_table_leaves_no_partial(tmp_path):
    path = tmp_path / "t.npz"
    lut.write_table(path, {"format": 1}, TINY, {"id": np.zeros((2, 3, 2, 2), np.float32)})
    assert [item.name for item in tmp_path.iterdir()] == ["t.npz"]
