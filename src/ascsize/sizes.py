from pathlib import Path

from . import InputError
from .spec import read_toml

GRID_UM = 0.01
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("rppd", "rhigh", "rsil", "cap_cmim")
FIELDS = {kind: ("w", "wf", "ng", "l") for kind in MOS}
FIELDS.update({kind: ("w", "l") for kind in PASSIVES})


def on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def check_device(path, name, entry):
    where = f"{path}: [{name}]"
    kind = entry.get("kind")
    if kind not in FIELDS:
        raise InputError(f"{where}.kind: unknown device kind {kind!r}")
    for key in FIELDS[kind]:
        if key not in entry:
            raise InputError(f"{where}.{key}: missing value")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(f"{where}.{key}: expected a number, found {value!r}")
        if value <= 0:
            raise InputError(f"{where}.{key}: size must be positive, found {value}")
    if kind in MOS:
        if not isinstance(entry["ng"], int):
            raise InputError(f"{where}.ng: finger count must be a whole number")
        for key in ("wf", "l"):
            if not on_grid(entry[key]):
                raise InputError(f"{where}.{key}: {entry[key]} um is off the {GRID_UM} um grid")
        if abs(entry["w"] - entry["ng"] * entry["wf"]) > 1e-6:
            raise InputError(
                f"{where}.w: {entry['w']} um is not ng x wf = {entry['ng']} x {entry['wf']} um")


def read_sizes(path):
    data = read_toml(path)
    for name, entry in data.items():
        if not isinstance(entry, dict):
            raise InputError(f"{path}: {name} is not a device table")
        check_device(path, name, entry)
    return data


def fmt(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def write_sizes(path, sizes, header):
    lines = [f"# {line}" for line in header]
    for name, entry in sizes.items():
        lines.append("")
        lines.append(f"[{name}]")
        lines.append(f'kind = "{entry["kind"]}"')
        for key in FIELDS[entry["kind"]]:
            value = entry[key]
            lines.append(f"{key} = {value if isinstance(value, int) else repr(float(value))}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
