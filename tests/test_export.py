import re

import pytest

from ascsize import InputError
from ascsize.export import tcl_text
from ascsize.sizes import MOS, read_sizes


def test_every_transistor_total_is_fingers_times_finger_width(root):
    sizes = read_sizes(root / "design/sizes/rxmix.toml")
    transistors = [name for name, entry in sizes.items() if entry["kind"] in MOS]
    assert transistors
    for name in transistors:
        entry = sizes[name]
        assert round(entry["w"] * 100) == entry["ng"] * round(entry["wf"] * 100), name
        assert round(entry["wf"] * 100) == pytest.approx(entry["wf"] * 100, abs=1e-6), name


def test_export_carries_w_wf_ng_l_per_transistor(root):
    sizes = read_sizes(root / "design/sizes/rxmix.toml")
    text = tcl_text(sizes, "design/sizes/rxmix.toml")
    for name, entry in sizes.items():
        if entry["kind"] not in MOS:
            continue
        line = next(line for line in text.splitlines() if line.startswith(f"dict set sizes {name} "))
        fields = dict(re.findall(r"(\w+) ([0-9.]+)", line))
        assert float(fields["w"]) == pytest.approx(entry["w"])
        assert float(fields["wf"]) == pytest.approx(entry["wf"])
        assert int(fields["ng"]) == entry["ng"]
        assert float(fields["l"]) == pytest.approx(entry["l"])
        assert float(fields["w"]) == pytest.approx(int(fields["ng"]) * float(fields["wf"]))


@pytest.mark.parametrize("case, message", [
    ("sizes_negative.toml", "must be positive"),
    ("sizes_product.toml", "is not ng x wf"),
    ("sizes_offgrid.toml", "off the 0.01 um grid"),
    ("sizes_garbled.toml", "not valid TOML"),
    ("sizes_missing.toml", "file not found"),
])
def test_bad_sizes_fail(root, case, message):
    with pytest.raises(InputError, match=message):
        read_sizes(root / "tests/cases" / case)
