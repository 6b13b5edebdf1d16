import shutil
import subprocess

import pytest

from ascsize.bench import run_deck
from ascsize.compare import top_deck
from ascsize.measure import twotone
from ascsize.spec import read_spec

from conftest import ROOT, judge_listed

PATCH = ROOT / "tests/faults/open_injector_iip3.patch"
# the corner where opening the injector lowered the intercept most on the merged extraction
CORNER = "tt"


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(command)} failed in {cwd} (exit {result.returncode}):\n"
                    f"{result.stdout[-1500:]}{result.stderr[-1500:]}")


@pytest.fixture(scope="module")
def opened(tmp_path_factory):
    """The merged extraction and the two-tone deck of a copy with injector A opened in the layout."""
    copy = tmp_path_factory.mktemp("open_injector") / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    run(["patch", "-p1", "-i", str(PATCH)], copy)
    run(["make", "export", "netlist", "benches", "layout", "extract"], copy)
    netlist, bench = copy / "build/merged/rxmix.spice", copy / "build/bench/twotone.spice"
    for path in (netlist, bench):
        if not path.is_file():
            pytest.fail(f"{path}: the opened copy did not write it")
    return netlist, bench


def test_opened_layout_differs_from_the_intact_one(opened):
    netlist, _ = opened
    intact = ROOT / "build/merged/rxmix.spice"
    if not intact.is_file():
        pytest.fail(f"{intact}: missing; run make extract first")
    assert netlist.read_text() != intact.read_text()


def test_iip3_row_catches_the_open_injector(opened, tmp_path):
    netlist, bench = opened
    specification = read_spec(ROOT / "signoff/rxmix.limits.toml")
    corner = specification.corner(CORNER)
    limit = specification.rows["iip3"].min
    folder = run_deck(top_deck(bench.read_text(), netlist, corner, corner.vdd), tmp_path / "run", "twotone.sp")
    lower, upper = twotone(folder)["iip3_dbm"]
    judge_listed("open_injector_iip3", min(lower, upper) < limit,
                 f"with injector A opened the merged rxmix gives an IIP3 of {lower:.2f} / {upper:.2f} dBm "
                 f"(lower / upper) at {CORNER}, inside the specification's {limit:g} dBm")
