import json
import math
import re
from pathlib import Path

from . import InputError


def replace_section(report, title, body):
    """Write body into the report in place of the section under title, or at its end."""
    report = Path(report)
    text = report.read_text() if report.is_file() else ""
    text = re.sub(rf"\n{re.escape(title)}\n.*?(?=\n## |\Z)", "", text, flags=re.DOTALL).rstrip("\n")
    report.write_text(text + "\n\n" + body)


def read_sizing(path):
    """A JSON file that ascsize size writes beside its report."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing; run ascsize size first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise InputError(f"{path}: garbled ({err})") from err


def judge(row, value):
    if row is None:
        return None
    low = value - row.min if row.min is not None else math.inf
    high = row.max - value if row.max is not None else math.inf
    return min(low, high)


def limit_text(row):
    if row is None:
        return ""
    parts = []
    if row.min is not None:
        parts.append(f">= {row.min:g}")
    if row.max is not None:
        parts.append(f"<= {row.max:g}")
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")
