import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "gds_fixup.py"

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))


def resistor(layout, name, body=True, extra=None):
    cell = layout.create_cell(name)
    box(layout, cell, GATPOLY, -0.25, -2.0, 0.25, 2.0)
    box(layout, cell, PSD, -0.45, -2.2, 0.45, 2.2)
    if body:
        box(layout, cell, POLYRES, -0.25, -1.5, 0.25, 1.5)
    if extra:
        box(layout, cell, extra, -0.45, -2.2, 0.45, 2.2)
    return cell


def draw(path, **options):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    cells = [resistor(layout, "rppd_AB12CD", **options), resistor(layout, "rhigh_EF34GH")]
    # a pSD area that is no resistor must stay as it is
    plain = layout.create_cell("tap")
    box(layout, plain, PSD, 0, 0, 1, 1)
    cells.append(plain)
    for i, cell in enumerate(cells):
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(5.0 * i, 0)))
    layout.write(str(path))


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def region(layout, name, layer):
    return kdb.Region(layout.cell(name).shapes(layout.layer(*layer)))


def test_resistor_layers_added(tmp_path):
    draw(tmp_path / "in.gds")
    result = run(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode == 0, result.stderr
    assert "1 rppd and 1 rhigh" in result.stdout
    layout = kdb.Layout()
    layout.read(str(tmp_path / "out.gds"))
    for name in ("rppd_AB12CD", "rhigh_EF34GH"):
        psd = region(layout, name, PSD)
        assert (region(layout, name, EXTBLOCK) ^ psd).is_empty()
    assert (region(layout, "rhigh_EF34GH", NSD) ^ region(layout, "rhigh_EF34GH", PSD)).is_empty()
    assert region(layout, "rppd_AB12CD", NSD).is_empty()
    assert region(layout, "tap", EXTBLOCK).is_empty()
    assert region(layout, "tap", NSD).is_empty()


def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "absent.gds", tmp_path / "out.gds")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_garbled_input_fails(tmp_path):
    (tmp_path / "in.gds").write_bytes(b"\x00\x06\x00\x02garbage that is no stream file")
    result = run(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode == 1
    assert not (tmp_path / "out.gds").exists()


def test_resistor_without_body_fails(tmp_path):
    draw(tmp_path / "in.gds", body=False)
    result = run(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode == 1
    assert "rppd_AB12CD" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_resistor_already_marked_fails(tmp_path):
    draw(tmp_path / "in.gds", extra=EXTBLOCK)
    result = run(tmp_path / "in.gds", tmp_path / "out.gds")
    assert result.returncode == 1
    assert "already has 111/0" in result.stderr
