import pytest

from ascsize import InputError
from ascsize.design import Design
from ascsize.spec import read_spec


def patched(root, tmp_path, old, new):
    text = (root / "design/rxmix.toml").read_text()
    assert old in text
    path = tmp_path / "rxmix.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_design_reads(root):
    design = Design(root / "design/rxmix.toml")
    assert design.field("tail.current_ma") > 0


def test_negative_current_fails(root, tmp_path):
    path = patched(root, tmp_path, "current_ma = 4.0", "current_ma = -4.0")
    with pytest.raises(InputError, match=r"rxmix.toml: tail.current_ma must be positive"):
        Design(path).field("tail.current_ma")


def test_missing_value_names_file_and_field(root, tmp_path):
    path = patched(root, tmp_path, "[devices.MG]\ngmid =", "[devices.MG]\ngmidd =")
    with pytest.raises(InputError, match=r"rxmix.toml: missing value devices.MG.gmid"):
        Design(path).device("MG")


def test_length_outside_kit_fails(root, tmp_path):
    path = patched(root, tmp_path, "l = 0.13", "l = 0.12")
    with pytest.raises(InputError, match="outside the kit"):
        Design(path).device("MG")


def test_wrong_kit_fails(root, tmp_path):
    path = patched(root, tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    with pytest.raises(InputError, match="unknown process kit 'nokit'"):
        Design(path)


def test_negative_limits_are_read_as_they_are(root):
    spec = read_spec(root / "signoff/rxmix.limits.toml")
    assert spec.rows["iip3"].min == -10
    assert spec.rows["s11"].max == -10
    assert spec.rows["p1db"].min == -20
    assert spec.rows["tail_supply"].min == -10 and spec.rows["tail_supply"].max == 10


def test_garbled_specification_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n[[corner]\n')
    with pytest.raises(InputError, match="not valid TOML"):
        read_spec(path)
