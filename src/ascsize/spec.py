import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import InputError
from .kit import check_kit, check_process

# the row whose supplies span the specification's supply range
SUPPLY_ROW = "tail_supply"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    stretch: bool = False
    corners: list = field(default_factory=list)
    at: dict = field(default_factory=dict)


@dataclass
class Spec:
    path: Path
    kit: str
    corners: list
    rows: dict

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise InputError(f"{self.path}: no corner named {name!r}")


def read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError as err:
        raise InputError(f"{path}: file not found") from err
    except tomllib.TOMLDecodeError as err:
        raise InputError(f"{path}: not valid TOML ({err})") from err


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{where}: expected a number, found {value!r}")
    return float(value)


def read_spec(path):
    data = read_toml(path)
    path = Path(path)
    if "kit" not in data:
        raise InputError(f"{path}: missing field kit")
    check_kit(data["kit"])
    corners = []
    for index, entry in enumerate(data.get("corner", [])):
        where = f"{path}: corner[{index}]"
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise InputError(f"{where}: missing field {key}")
        check_process(entry["process"])
        corners.append(Corner(
            name=entry["name"], process=entry["process"],
            vdd=number(entry["vdd"], f"{where}.vdd"),
            temp=number(entry["temp"], f"{where}.temp"),
            res=entry.get("res", "typ"), cap=entry.get("cap", "typ")))
    if not corners:
        raise InputError(f"{path}: no [[corner]] entries")
    rows = {}
    for index, entry in enumerate(data.get("spec", [])):
        where = f"{path}: spec[{index}]"
        for key in ("name", "figure"):
            if key not in entry:
                raise InputError(f"{where}: missing field {key}")
        if "min" not in entry and "max" not in entry:
            raise InputError(f"{where} ({entry['name']}): neither min nor max")
        rows[entry["name"]] = Row(
            name=entry["name"], figure=entry["figure"],
            min=number(entry["min"], f"{where}.min") if "min" in entry else None,
            max=number(entry["max"], f"{where}.max") if "max" in entry else None,
            unit=entry.get("unit", ""), stretch=bool(entry.get("stretch", False)),
            corners=list(entry.get("corners", [])), at=dict(entry.get("at", {})))
    return Spec(path=path, kit=data["kit"], corners=corners, rows=rows)


def row_supplies(spec, name):
    """The supplies at which a row of the specification is judged, from its at.vdd list."""
    row = spec.rows.get(name)
    if row is None:
        raise InputError(f"{spec.path}: no row {name}")
    supplies = row.at.get("vdd")
    if not isinstance(supplies, list) or not supplies:
        raise InputError(f"{spec.path}: row {name} has no list at.vdd")
    try:
        return sorted(float(value) for value in supplies)
    except (TypeError, ValueError) as err:
        raise InputError(f"{spec.path}: row {name} has a supply that is not a number: {supplies!r}") from err


def supply_range(spec):
    """Lowest and highest supply that the specification names, its corners' own supplies included."""
    supplies = row_supplies(spec, SUPPLY_ROW) + [corner.vdd for corner in spec.corners]
    return min(supplies), max(supplies)
