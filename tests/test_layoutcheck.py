from collections import defaultdict

import klayout.db as kdb
import pytest

from ascsize.cli import main

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
RES = (24, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)


class Drawing:
    def __init__(self):
        self.shapes = defaultdict(list)

    def box(self, layer, x1, y1, x2, y2):
        self.shapes[layer].append((x1, y1, x2, y2))

    def frame(self, layer, x1, y1, x2, y2, width, gap=None):
        # gap is (start, length) along the bottom side
        if gap:
            start, length = gap
            self.box(layer, x1, y1, start, y1 + width)
            self.box(layer, start + length, y1, x2, y1 + width)
        else:
            self.box(layer, x1, y1, x2, y1 + width)
        self.box(layer, x1, y2 - width, x2, y2)
        self.box(layer, x1, y1 + width, x1 + width, y2 - width)
        self.box(layer, x2 - width, y1 + width, x2, y2 - width)

    def ring(self, x1, y1, x2, y2, width=0.5, implant=PSD, gap=None, overlap=0.1,
             contacts=True, metal=True):
        self.frame(ACTIV, x1, y1, x2, y2, width, gap)
        if implant:
            self.frame(implant, x1 - overlap, y1 - overlap, x2 + overlap, y2 + overlap,
                       width + 2 * overlap)
        if metal:
            self.frame(METAL1, x1, y1, x2, y2, width, gap)
        if contacts:
            middle = width / 2
            for x, y in ((x1 + middle, (y1 + y2) / 2), (x2 - middle, (y1 + y2) / 2),
                         ((x1 + x2) / 2, y2 - middle)):
                self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def mos(self, x, y, pmos=False, thick=False):
        self.box(ACTIV, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        self.box(GATPOLY, x - 0.065, y - 0.7, x + 0.065, y + 0.7)
        if pmos:
            self.box(PSD, x - 0.8, y - 0.8, x + 0.8, y + 0.8)
        if thick:
            self.box(THICKGATEOX, x - 0.9, y - 0.9, x + 0.9, y + 0.9)

    def pmos_block(self, x1, y1, x2, y2, gap=None):
        self.box(NWELL, x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
        self.ring(x1, y1, x2, y2, implant=None, gap=gap)
        self.mos((x1 + x2) / 2, (y1 + y2) / 2, pmos=True)

    def write(self, path, names=("top",)):
        layout = kdb.Layout()
        layout.dbu = 0.001
        for name in names:
            cell = layout.create_cell(name)
            for layer, boxes in self.shapes.items():
                index = layout.layer(*layer)
                for box in boxes:
                    cell.shapes(index).insert(kdb.DBox(*box))
        layout.write(str(path))
        return path


def check(tmp_path, drawing, *extra):
    gds = drawing.write(tmp_path / "cell.gds")
    report = tmp_path / "cell.txt"
    code = main(["layoutcheck", str(gds), "-o", str(report), *extra])
    return code, report.read_text()


def line(text, item):
    return next(entry for entry in text.splitlines() if f" {item}:" in entry)


def two_nmos_in_ring():
    drawing = Drawing()
    drawing.ring(0, 0, 10, 10)
    drawing.mos(3, 5)
    drawing.mos(7, 5)
    return drawing


def test_ring_around_two_nmos_passes(tmp_path):
    code, text = check(tmp_path, two_nmos_in_ring())
    assert code == 0
    assert line(text, "p_ring").startswith("PASS")
    assert "1 closed P+ ring(s) with 3 tied contact(s)" in line(text, "p_ring")
    assert line(text, "nmos_enclosed") == (
        "PASS nmos_enclosed: 2 NMOS gate(s), 0 outside every closed P+ ring")
    assert text.endswith("result PASS\n")


def test_no_pmos_reports_n_ring_not_applicable(tmp_path):
    code, text = check(tmp_path, two_nmos_in_ring())
    assert code == 0
    assert line(text, "n_ring") == "N/A n_ring: no PMOS gate inside NWell"


def test_gap_in_ring_fails_and_is_located(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 10, 10, gap=(4.8, 0.4))
    drawing.mos(3, 5)
    drawing.mos(7, 5)
    code, text = check(tmp_path, drawing)
    assert code == 1
    ring_line = line(text, "p_ring")
    assert ring_line.startswith("FAIL")
    assert "0 closed P+ ring(s)" in ring_line
    assert "gap at (5.000, 0.250)" in ring_line
    assert "2 NMOS gate(s), 2 outside" in line(text, "nmos_enclosed")
    assert text.endswith("result FAIL\n")


def test_corner_contact_does_not_close_ring(tmp_path):
    drawing = Drawing()
    drawing.box(ACTIV, 0.5, 0, 10, 0.5)
    drawing.box(ACTIV, 0, 0.5, 0.5, 10)
    drawing.box(ACTIV, 0.5, 9.5, 10, 10)
    drawing.box(ACTIV, 9.5, 0.5, 10, 9.5)
    drawing.frame(PSD, -0.1, -0.1, 10.1, 10.1, 0.7)
    drawing.box(CONT, 5, 9.6, 5.16, 9.76)
    drawing.box(METAL1, 0, 9.5, 10, 10)
    drawing.mos(5, 5)
    code, text = check(tmp_path, drawing)
    assert code == 1
    assert "0 closed P+ ring(s)" in line(text, "p_ring")
    assert "gap at (0.500, 0.500)" in line(text, "p_ring")


@pytest.mark.parametrize("outside_first", [True, False])
def test_gate_outside_ring_is_named(tmp_path, outside_first):
    drawing = Drawing()
    if outside_first:
        drawing.mos(15, 5)
    drawing.ring(0, 0, 10, 10)
    drawing.mos(5, 5)
    if not outside_first:
        drawing.mos(15, 5)
    code, text = check(tmp_path, drawing)
    assert code == 1
    assert line(text, "p_ring").startswith("PASS")
    assert line(text, "nmos_enclosed") == (
        "FAIL nmos_enclosed: 2 NMOS gate(s), 1 outside every closed P+ ring: (15.000, 5.000)")


def test_lone_transistor_without_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.mos(5, 5)
    code, text = check(tmp_path, drawing)
    assert code == 1
    assert line(text, "p_ring").startswith("FAIL")
    assert "1 outside every closed P+ ring: (5.000, 5.000)" in line(text, "nmos_enclosed")


def test_thick_oxide_gate_is_counted(tmp_path):
    drawing = two_nmos_in_ring()
    drawing.mos(15, 5, thick=True)
    code, text = check(tmp_path, drawing)
    assert code == 1
    assert "3 NMOS gate(s), 1 outside every closed P+ ring: (15.000, 5.000)" in line(
        text, "nmos_enclosed")


@pytest.mark.parametrize("first", [0, 1])
def test_each_gate_in_its_own_ring_passes(tmp_path, first):
    drawing = Drawing()
    places = [(0, 0), (20, 0)]
    for x, y in (places[first], places[1 - first]):
        drawing.ring(x, y, x + 10, y + 10)
        drawing.mos(x + 5, y + 5)
    code, text = check(tmp_path, drawing)
    assert code == 0
    assert "2 closed P+ ring(s)" in line(text, "p_ring")


def test_ring_without_psd_does_not_count(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 10, 10, implant=None)
    drawing.mos(3, 5)
    drawing.mos(7, 5)
    code, text = check(tmp_path, drawing)
    assert code == 1
    assert "0 closed P+ ring(s)" in line(text, "p_ring")
    assert "2 outside" in line(text, "nmos_enclosed")


def test_ring_without_contacts_does_not_count(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 10, 10, contacts=False)
    drawing.mos(5, 5)
    code, text = check(tmp_path, drawing)
    assert code == 1
    assert "1 closed loop(s) without a contact under Metal1" in line(text, "p_ring")


def test_ring_without_metal1_does_not_count(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 10, 10, metal=False)
    drawing.mos(5, 5)
    code, text = check(tmp_path, drawing)
    assert code == 1
    assert "1 closed loop(s) without a contact under Metal1" in line(text, "p_ring")


def test_ring_under_resistor_marker_does_not_count(tmp_path):
    drawing = two_nmos_in_ring()
    drawing.box(RES, 4, 9, 6, 11)
    code, text = check(tmp_path, drawing)
    assert code == 1
    assert "1 P+ island(s) under a gate or resistor" in line(text, "p_ring")


def test_gate_touching_inner_edge_is_inside(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 10, 10, overlap=0)
    drawing.box(ACTIV, 0.5, 4, 2, 6)
    drawing.box(GATPOLY, 0.5, 3.8, 0.63, 6.2)
    code, text = check(tmp_path, drawing)
    assert code == 0
    assert "1 NMOS gate(s), 0 outside" in line(text, "nmos_enclosed")


def test_gate_overlapping_ring_is_outside(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 10, 10, overlap=0)
    drawing.box(ACTIV, 0.499, 4, 2, 6)
    drawing.box(GATPOLY, 0.499, 3.8, 0.629, 6.2)
    code, text = check(tmp_path, drawing)
    assert code == 1
    assert "1 outside every closed P+ ring: (0.564, 5.000)" in line(text, "nmos_enclosed")


def test_pmos_with_closed_n_ring_passes(tmp_path):
    drawing = two_nmos_in_ring()
    drawing.pmos_block(20, 0, 30, 10)
    code, text = check(tmp_path, drawing)
    assert code == 0
    n_line = line(text, "n_ring")
    assert n_line.startswith("PASS")
    assert "1 closed N+ ring(s)" in n_line
    assert "1 PMOS gate(s), 0 outside" in n_line
    assert "supply tie not checked" in n_line
    assert "2 NMOS gate(s)" in line(text, "nmos_enclosed")


def test_pmos_with_gapped_n_ring_fails(tmp_path):
    drawing = two_nmos_in_ring()
    drawing.pmos_block(20, 0, 30, 10, gap=(24.8, 0.4))
    code, text = check(tmp_path, drawing)
    assert code == 1
    n_line = line(text, "n_ring")
    assert n_line.startswith("FAIL")
    assert "gap at (25.000, 0.250)" in n_line
    assert "1 outside every closed N+ ring: (25.000, 5.000)" in n_line
    assert line(text, "p_ring").startswith("PASS")


def test_pmos_without_n_ring_fails(tmp_path):
    drawing = two_nmos_in_ring()
    drawing.box(NWELL, 20, 0, 30, 10)
    drawing.mos(25, 5, pmos=True)
    code, text = check(tmp_path, drawing)
    assert code == 1
    assert line(text, "n_ring").startswith("FAIL")


def test_psd_ring_in_nwell_is_not_an_n_ring(tmp_path):
    drawing = two_nmos_in_ring()
    drawing.box(NWELL, 19.5, -0.5, 30.5, 10.5)
    drawing.ring(20, 0, 30, 10)
    drawing.mos(25, 5, pmos=True)
    code, text = check(tmp_path, drawing)
    assert code == 1
    assert "0 closed N+ ring(s)" in line(text, "n_ring")
    assert "1 closed P+ ring(s)" in line(text, "p_ring")


def test_pmos_only_cell_has_no_p_ring_item(tmp_path):
    drawing = Drawing()
    drawing.pmos_block(0, 0, 10, 10)
    code, text = check(tmp_path, drawing)
    assert code == 0
    assert line(text, "p_ring") == "N/A p_ring: no NMOS gate outside NWell"
    assert line(text, "n_ring").startswith("PASS")


def test_missing_gds_is_an_input_error(tmp_path, capsys):
    report = tmp_path / "cell.txt"
    assert main(["layoutcheck", str(tmp_path / "absent.gds"), "-o", str(report)]) == 2
    assert "no such file" in capsys.readouterr().err
    assert report.read_text().startswith("ERROR")


def test_garbled_gds_is_an_input_error(tmp_path, capsys):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(bytes(range(7, 256)) * 8)
    assert main(["layoutcheck", str(gds), "-o", str(tmp_path / "cell.txt")]) == 2
    assert "not a readable layout" in capsys.readouterr().err


@pytest.mark.parametrize("keep", [0, 0.5])
def test_empty_or_truncated_gds_is_an_input_error(tmp_path, capsys, keep):
    gds = two_nmos_in_ring().write(tmp_path / "cell.gds")
    data = gds.read_bytes()
    gds.write_bytes(data[:int(len(data) * keep)])
    assert main(["layoutcheck", str(gds), "-o", str(tmp_path / "cell.txt")]) == 2
    assert "not a readable layout" in capsys.readouterr().err


def test_layout_without_transistor_is_an_input_error(tmp_path, capsys):
    drawing = Drawing()
    drawing.ring(0, 0, 10, 10)
    gds = drawing.write(tmp_path / "cell.gds")
    assert main(["layoutcheck", str(gds), "-o", str(tmp_path / "cell.txt")]) == 2
    assert "no transistor" in capsys.readouterr().err


def test_empty_layout_is_an_input_error(tmp_path, capsys):
    gds = Drawing().write(tmp_path / "cell.gds")
    assert main(["layoutcheck", str(gds), "-o", str(tmp_path / "cell.txt")]) == 2
    assert "no transistor" in capsys.readouterr().err


def test_layout_without_cell_is_an_input_error(tmp_path, capsys):
    gds = Drawing().write(tmp_path / "cell.gds", names=())
    assert main(["layoutcheck", str(gds), "-o", str(tmp_path / "cell.txt")]) == 2
    assert "has no cell" in capsys.readouterr().err


def test_two_top_cells_need_cell_option(tmp_path, capsys):
    gds = two_nmos_in_ring().write(tmp_path / "cell.gds", names=("core", "bias"))
    report = tmp_path / "cell.txt"
    assert main(["layoutcheck", str(gds), "-o", str(report)]) == 2
    assert "2 top cells (bias, core)" in capsys.readouterr().err
    assert main(["layoutcheck", str(gds), "--cell", "core", "-o", str(report)]) == 0
    assert report.read_text().startswith(f"layoutcheck {gds} cell core\n")


def test_unknown_cell_is_an_input_error(tmp_path, capsys):
    gds = two_nmos_in_ring().write(tmp_path / "cell.gds")
    assert main(["layoutcheck", str(gds), "--cell", "nocell", "-o", str(tmp_path / "r.txt")]) == 2
    assert "no cell named nocell" in capsys.readouterr().err


def test_error_replaces_earlier_report(tmp_path):
    gds = two_nmos_in_ring().write(tmp_path / "cell.gds")
    report = tmp_path / "cell.txt"
    assert main(["layoutcheck", str(gds), "-o", str(report)]) == 0
    gds.write_bytes(b"\x00" * 64)
    assert main(["layoutcheck", str(gds), "-o", str(report)]) == 2
    text = report.read_text()
    assert text.startswith("ERROR") and "PASS" not in text


def test_default_report_path(tmp_path, monkeypatch):
    gds = two_nmos_in_ring().write(tmp_path / "core.gds")
    monkeypatch.chdir(tmp_path)
    assert main(["layoutcheck", str(gds)]) == 0
    assert (tmp_path / "build" / "checks" / "core.txt").read_text().endswith("result PASS\n")


def test_unused_open_loop_beside_a_passing_ring_is_not_reported(tmp_path):
    drawing = two_nmos_in_ring()
    drawing.ring(20, 0, 30, 10, gap=(24.8, 0.4))
    code, text = check(tmp_path, drawing)
    assert code == 0
    assert "gap" not in text


def test_wide_gap_fails_without_a_location(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 30, 30, gap=(9, 12))
    drawing.mos(15, 15)
    code, text = check(tmp_path, drawing)
    assert code == 1
    assert line(text, "p_ring") == "FAIL p_ring: 0 closed P+ ring(s) with 0 tied contact(s)"
