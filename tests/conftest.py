from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def listed_misses():
    rows = set()
    pending = ROOT / "signoff" / "pending"
    for line in pending.read_text().splitlines():
        key = line.split("#", 1)[0].split()
        if key and key[0].startswith("ascsize:miss:"):
            rows.add(key[0][len("ascsize:miss:"):])
    return rows


def judge_listed(name, passed, message):
    """A failing case stays in: listed in signoff/pending it is an expected miss, and a listed
    case that passes fails so the row gets removed."""
    listed = name in listed_misses()
    if passed and listed:
        pytest.fail(f"{name} passes but is listed as ascsize:miss:{name}; remove the row")
    if not passed:
        if listed:
            pytest.xfail(f"listed miss ascsize:miss:{name}: {message}")
        pytest.fail(message)


@pytest.fixture
def root():
    return ROOT
