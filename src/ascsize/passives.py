import re
from functools import lru_cache

from . import InputError
from .kit import ngspice_dir

TNOM = 27.0
# the kit's largest MIM device (rule MIM.g)
MIM_MAX_AREA_UM2 = 5625.0

# width offset and end resistance (ohm um); the kit's subcircuit and its r3_cmc model each
# apply the width offset, so it counts twice
RESISTORS = {
    "rppd": {"sheet": "rsh_rppd", "model": "res_rppd", "dw": 2 * 0.006, "rz": 35.0},
    "rhigh": {"sheet": "rsh_rhigh", "model": "rmod_rhigh", "dw": 2 * -0.04, "rz": 80.0},
    "rsil": {"sheet": "rsh_rsil", "model": "rmod_rsil", "dw": 2 * 0.01, "rz": 4.5},
}


def read_models(name):
    path = ngspice_dir() / "models" / name
    if not path.is_file():
        raise InputError(f"kit file missing: {path}")
    return path.read_text()


def section(text, name, path):
    match = re.search(rf"^\.LIB\s+{name}\s*$(.*?)^\.ENDL\s+{name}\s*$", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise InputError(f"{path}: no section {name}")
    return match.group(1)


def number(text, name, path):
    try:
        return float(text)
    except ValueError:
        raise InputError(f"{path}: {name} = {text} is not a number") from None


def parameter(text, name, path):
    match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE*]+)", text)
    if not match:
        raise InputError(f"{path}: no value for {name}")
    value = 1.0
    for factor in match.group(1).split("*"):
        value *= number(factor, name, path)
    return value


@lru_cache(maxsize=None)
def sheet_resistance(model, corner):
    """Sheet resistance (ohm/sq) of a resistor model in a resistor corner (typ, bcs, wcs)."""
    text = section(read_models("cornerRES.lib"), f"res_{corner}", "cornerRES.lib")
    return parameter(text, RESISTORS[model]["sheet"], "cornerRES.lib")


@lru_cache(maxsize=None)
def temperature_coefficients(model):
    text = read_models("resistors_mod.lib")
    match = re.search(rf"\.model\s+{RESISTORS[model]['model']}\s+r3_cmc(.*?)(?=\n\.(?:ends|model|subckt))",
                      text, re.DOTALL)
    if not match:
        raise InputError(f"resistors_mod.lib: no model {RESISTORS[model]['model']}")
    body = match.group(1)
    values = {}
    for key in ("tc1", "tc2", "tc1rc", "tc2rc"):
        found = re.search(rf"^\+\s*{key}\s*=\s*([-+0-9.eE]+)", body, re.MULTILINE)
        values[key] = number(found.group(1), key, "resistors_mod.lib") if found else 0.0
    return values


def resistance(model, w, l, corner="typ", temp=TNOM):
    """Resistance (ohm) of one straight kit resistor, w and l in um."""
    if model not in RESISTORS:
        raise InputError(f"unknown resistor model {model!r}")
    data = RESISTORS[model]
    tc = temperature_coefficients(model)
    delta = temp - TNOM
    body = square(model, corner, temp) * l / (w + data["dw"])

    # the ends follow the model's tc1rc and tc2rc, which need not equal tc1 and tc2
    ends = 2 * data["rz"] / w * (1 + tc["tc1rc"] * delta + tc["tc2rc"] * delta**2)
    return body + ends


def square(model, corner="typ", temp=TNOM):
    """Sheet resistance (ohm/sq) at a corner and temperature, with the model's tc1 and tc2."""
    if model not in RESISTORS:
        raise InputError(f"unknown resistor model {model!r}")
    tc = temperature_coefficients(model)
    delta = temp - TNOM
    return sheet_resistance(model, corner) * (1 + tc["tc1"] * delta + tc["tc2"] * delta**2)


def length_for(model, ohm, w, corner="typ", temp=TNOM):
    """Length (um) that gives ohm at w."""
    unit = resistance(model, w, 1.0, corner, temp) - resistance(model, w, 0.0, corner, temp)
    ends = resistance(model, w, 0.0, corner, temp)
    if ohm <= ends:
        raise InputError(f"{model} at w = {w} um cannot be as low as {ohm:.1f} ohm")
    return (ohm - ends) / unit


@lru_cache(maxsize=None)
def mim_density(corner):
    """cmim area and edge capacitance (F/um^2, F/um) in a capacitor corner."""
    text = section(read_models("cornerCAP.lib"), f"cap_{corner}", "cornerCAP.lib")
    area = parameter(text, "cap_carea", "cornerCAP.lib")
    return area, 40e-18


def mim_capacitance(w, l, corner="typ"):
    area, edge = mim_density(corner)
    return area * w * l + edge * 2 * (w + l)
