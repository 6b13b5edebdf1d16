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
INJECTORS = ("MP1", "MP2", "MP3", "MP4", "MP5", "MP6")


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


def scratch_sizes(root, path, fingers, cap, load):
    sizes = read_sizes(root / "design/sizes/rxmix.toml")
    lines = [tcl_text(sizes, "design/sizes/rxmix.toml")]
    for name in INJECTORS:
        entry = sizes[name]
        lines.append(f"dict set sizes {name} {{kind sg13_lv_pmos w {fingers * entry['wf']:g} "
                     f"wf {entry['wf']:g} ng {fingers} l {entry['l']:g}}}")
    lines.append(f"dict set sizes CINJ {{kind cap_cmim w {cap:g} l {cap:g}}}")
    lines.append(f"dict set sizes RL {{kind rppd w {sizes['RL']['w']:g} l {load:g}}}")
    path.write_text("\n".join(lines) + "\n")


# the ends of the range the injector sizing is expected to settle in
@pytest.mark.parametrize("fingers, cap, load", [(12, 20.0, 4.5), (28, 40.0, 11.0)],
                         ids=["smallest", "largest"])
def test_core_is_drawn_over_the_sizing_range(root, tmp_path, request, fingers, cap, load):
    if shutil.which("magic") is None or not os.path.isfile(MAGICRC):
        pytest.fail(f"the layout needs Magic on PATH and {MAGICRC}")
    scratch_sizes(root, tmp_path / "sizes.tcl", fingers, cap, load)
    (tmp_path / "run.tcl").write_text(
        f"set sizes_file {tmp_path / 'sizes.tcl'}\n"
        f"set gds_dir {tmp_path}\n"
        f"source {root / 'layout/rxmix_core.tcl'}\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "run.tcl"],
                            cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    size = re.search(r"rxmix layout: rxmix_core ([0-9.]+) x ([0-9.]+) um", result.stdout)
    assert size, result.stdout[-2000:]
    cell, items = check(tmp_path / "rxmix_core.gds")
    assert cell == "rxmix_core"
    assert {item.name: item.status for item in items} == {
        "p_ring": "PASS", "nmos_enclosed": "PASS", "n_ring": "PASS"}
    width, height = float(size.group(1)), float(size.group(2))
    judge_listed(f"core_area_{request.node.callspec.id}_injector", width <= 250 and height <= 250,
                 f"rxmix_core with {fingers}-finger injectors is {width:g} x {height:g} um, over 250 x 250 um")
