import os
import re
import shutil
import subprocess

import pytest

from ascsize.export import tcl_text
from ascsize.layoutcheck import check
from ascsize.sizes import read_sizes

from conftest import judge_listed

PATCH = "tests/faults/open_injector.patch"
IIP3_PATCH = "tests/faults/open_injector_iip3.patch"
MAGICRC = (os.environ.get("PDK_ROOT", "/opt/pdk")
           + "/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
LIMIT_DEVICES = ("MPL1", "MPL2")
LO_DEVICES = tuple(f"MP{side}{index}" for side in "AB" for index in range(1, 5))


def patch_changes(root):
    lines = (root / PATCH).read_text().splitlines()
    removed = [line[1:] for line in lines if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in lines if line.startswith("+") and not line.startswith("+++")]
    return lines, removed, added


def test_open_injector_patch_removes_only_the_drain_via(root):
    lines, removed, added = patch_changes(root)
    assert lines[0].startswith("deliberate test bug")
    assert added == []
    assert len(removed) == 1
    assert removed[0].split()[:2] == ["via", "3"]
    assert "$y_xp" in removed[0]
    script = (root / "layout/rxmix_core.tcl").read_text().splitlines()
    assert script.count(removed[0]) == 1


def test_open_injector_patch_applies(root, tmp_path):
    shutil.copytree(root / "layout", tmp_path / "layout")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(root / PATCH)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_open_injector_iip3_patch_opens_the_same_via_and_drops_the_project_netlists(root, tmp_path):
    lines = (root / IIP3_PATCH).read_text().splitlines()
    assert lines[0].startswith("deliberate test bug")
    removed = [line[1:] for line in lines if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in lines if line.startswith("+") and not line.startswith("+++")]
    assert added == []
    assert removed == patch_changes(root)[1] + ['extracted = "build/merged/rxmix_core.spice"',
                                                'extracted = "build/merged/rxmix.spice"']
    shutil.copytree(root / "layout", tmp_path / "layout")
    shutil.copytree(root / "signoff", tmp_path / "signoff")
    result = subprocess.run(["patch", "-p1", "-i", str(root / IIP3_PATCH)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    config = (tmp_path / "signoff/rxmix.toml").read_text()
    assert 'extracted = "build/merged/rxmix_core_plain.spice"' in config
    assert 'extracted = "build/merged/rxmix_bias.spice"' in config


SCHEMATIC_PATCH = "tests/faults/open_injector_schematic.patch"
COMPONENT = re.compile(r"^C \{([^}]+)\} (-?\d+) (-?\d+) \d+ \d+ \{name=(\S+) (.*)\}$")


def pmos_drains(text):
    """Drain net of each PMOS of a schematic written by xschem/gen_core.py."""
    labels, devices = {}, {}
    for line in text.splitlines():
        found = COMPONENT.match(line)
        if not found:
            continue
        symbol, x, y, name, attrs = found.groups()
        if symbol == "devices/lab_pin.sym":
            labels[(int(x), int(y))] = re.search(r"lab=(\S+)", attrs).group(1)
        elif symbol == "sg13g2_pr/sg13_lv_pmos.sym":
            devices[name] = (int(x) + 20, int(y) + 30)
    return {name: labels.get(point) for name, point in devices.items()}


def test_schematic_patch_opens_every_lower_drain_of_injector_a(root, tmp_path):
    lines = (root / SCHEMATIC_PATCH).read_text().splitlines()
    assert lines[0].startswith("deliberate test bug")
    shutil.copytree(root / "xschem", tmp_path / "xschem")
    result = subprocess.run(["patch", "-p1", "-i", str(root / SCHEMATIC_PATCH)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    intact = pmos_drains((root / "xschem/rxmix_core.sch").read_text())
    opened = pmos_drains((tmp_path / "xschem/rxmix_core.sch").read_text())
    reaching = sorted(name for name, net in intact.items() if net == "XP")
    assert reaching == ["MPA2", "MPA4"]
    assert sorted(name for name, net in opened.items() if net == "INJA_OPEN") == reaching
    assert not [name for name, net in opened.items() if net == "XP"]
    assert {name: net for name, net in opened.items() if name not in reaching} == \
        {name: net for name, net in intact.items() if name not in reaching}


def scratch_sizes(root, path, limit, lo, cap, load):
    sizes = read_sizes(root / "design/sizes/rxmix.toml")
    lines = [tcl_text(sizes, "design/sizes/rxmix.toml")]
    for names, fingers in ((LIMIT_DEVICES, limit), (LO_DEVICES, lo)):
        for name in names:
            entry = sizes[name]
            lines.append(f"dict set sizes {name} {{kind sg13_lv_pmos w {fingers * entry['wf']:g} "
                         f"wf {entry['wf']:g} ng {fingers} l {entry['l']:g}}}")
    lines.append(f"dict set sizes CINJ {{kind cap_cmim w {cap:g} l {cap:g}}}")
    lines.append(f"dict set sizes RL {{kind rppd w {sizes['RL']['w']:g} l {load:g}}}")
    path.write_text("\n".join(lines) + "\n")


def draw_core(root, tmp_path, sizes):
    (tmp_path / "run.tcl").write_text(
        f"set sizes_file {sizes}\n"
        f"set gds_dir {tmp_path}\n"
        f"source {root / 'layout/rxmix_core.tcl'}\n")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "run.tcl"],
                          cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True)


# the ends of the range the injector study is expected to settle in: fingers of each limit device
# and of each LO device
@pytest.mark.parametrize("limit, lo, cap, load", [(12, 6, 20.0, 4.5), (30, 16, 40.0, 11.0)],
                         ids=["smallest", "largest"])
def test_core_is_drawn_over_the_sizing_range(root, tmp_path, request, limit, lo, cap, load):
    if shutil.which("magic") is None or not os.path.isfile(MAGICRC):
        pytest.fail(f"the layout needs Magic on PATH and {MAGICRC}")
    scratch_sizes(root, tmp_path / "sizes.tcl", limit, lo, cap, load)
    result = draw_core(root, tmp_path, tmp_path / "sizes.tcl")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    size = re.search(r"rxmix layout: rxmix_core ([0-9.]+) x ([0-9.]+) um", result.stdout)
    assert size, result.stdout[-2000:]
    cell, items = check(tmp_path / "rxmix_core.gds")
    assert cell == "rxmix_core"
    assert {item.name: item.status for item in items} == {
        "p_ring": "PASS", "nmos_enclosed": "PASS", "n_ring": "PASS"}
    width, height = float(size.group(1)), float(size.group(2))
    judge_listed(f"core_area_{request.node.callspec.id}_injector", width <= 250 and height <= 250,
                 f"rxmix_core with injectors of {limit} and {lo} fingers is {width:g} x {height:g} um, "
                 f"over 250 x 250 um")


def test_odd_finger_count_is_refused(root, tmp_path):
    if shutil.which("magic") is None or not os.path.isfile(MAGICRC):
        pytest.fail(f"the layout needs Magic on PATH and {MAGICRC}")
    scratch_sizes(root, tmp_path / "sizes.tcl", 20, 9, 30.0, 8.0)
    result = draw_core(root, tmp_path, tmp_path / "sizes.tcl")
    assert result.returncode != 0
    assert "odd finger count" in result.stdout + result.stderr
