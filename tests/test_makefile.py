import re
import subprocess

import pytest

from conftest import ROOT


def readme_targets():
    targets = re.findall(r"(?m)^\| `make ([\w-]+)` \|", (ROOT / "README.md").read_text())
    if not targets:
        pytest.fail("README.md has no table of make targets")
    return targets


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The committed and new files of the work tree without build/, as a fresh clone holds them."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                            capture_output=True, check=True).stdout.decode().split("\0")
    copy = tmp_path_factory.mktemp("clone")
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            (copy / name).write_bytes(source.read_bytes())
    if (copy / "build").exists():
        pytest.fail("the copy holds a build folder")
    return copy


def test_readme_lists_the_usual_targets():
    assert {"lut", "size", "netlist", "layout", "extract", "signoff"} <= set(readme_targets())


@pytest.mark.parametrize("target", ["all", "test", *readme_targets()])
def test_target_resolves_in_a_fresh_clone(fresh, target):
    result = subprocess.run(["make", "-n", target], cwd=fresh, capture_output=True, text=True)
    assert result.returncode == 0, f"make -n {target}: {result.stderr[-1000:]}"
    assert "No rule to make target" not in result.stderr
