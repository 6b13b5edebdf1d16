import math

import pytest

from ascsize import InputError, passives as kit_passives
from ascsize.bench import run_deck
from ascsize.passives import length_for, mim_capacitance, resistance, sheet_resistance
from ascsize.sizes import read_sizes
from ascsize.spec import read_toml

from conftest import ROOT
from test_predictions import read_columns

TOLERANCE = 0.01
VOLTS = 0.01
HERTZ = 1e6
CORNERS = [("typ", 27.0), ("bcs", 125.0), ("wcs", -40.0)]


def passives():
    sizes = read_sizes(ROOT / "design/sizes/rxmix.toml")
    found = {name: entry for name, entry in sizes.items() if entry["kind"] in ("rppd", "rhigh", "cap_cmim")}

    # the sizes reader does not take rsil yet, so its cases are read as plain TOML
    cases = read_toml(ROOT / "tests/cases/sizes_rsil.toml")
    assert not set(cases) & set(found)
    found.update(cases)
    return found


@pytest.fixture(scope="module", params=CORNERS, ids=[f"{corner}_{temp:g}" for corner, temp in CORNERS])
def simulated(request, tmp_path_factory):
    corner, temp = request.param
    lines = ["kit resistors and capacitors alone", f".lib cornerRES.lib res_{corner}",
             f".lib cornerCAP.lib cap_{corner}", f".temp {temp:g}"]
    resistors, capacitors = [], []
    for index, (name, entry) in enumerate(passives().items()):
        node = f"n{index}"
        if entry["kind"] == "cap_cmim":
            lines += [f"v{node} {node} 0 dc 0 ac 1",
                      f"x{node} {node} 0 cap_cmim w={entry['w']:g}u l={entry['l']:g}u m=1"]
            capacitors.append(f"let {name} = imag(-i(v{node})) / (2 * pi * {HERTZ:g})")
        else:
            lines += [f"v{node} {node} 0 dc {VOLTS:g}",
                      f"x{node} {node} 0 0 {entry['kind']} w={entry['w']:g}u l={entry['l']:g}u m=1 b=0"]
            resistors.append(f"let {name} = {VOLTS:g} / -i(v{node})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op", *resistors, f"wrdata op.txt {' '.join(line.split()[1] for line in resistors)}",
              f"ac lin 1 {HERTZ:g} {HERTZ:g}", *capacitors,
              f"wrdata ac.txt {' '.join(line.split()[1] for line in capacitors)}",
              "quit", ".endc", ".end"]
    folder = run_deck("\n".join(lines) + "\n", tmp_path_factory.mktemp(f"passives_{corner}"))
    values = read_columns(folder / "op.txt", [line.split()[1] for line in resistors])
    values.update(read_columns(folder / "ac.txt", [line.split()[1] for line in capacitors]))
    return corner, temp, {name: float(column[0]) for name, column in values.items()}


@pytest.mark.parametrize("name", sorted(passives()))
def test_passive_against_kit_model(simulated, name):
    corner, temp, values = simulated
    entry = passives()[name]
    if entry["kind"] == "cap_cmim":
        predicted = mim_capacitance(entry["w"], entry["l"], corner)
    else:
        predicted = resistance(entry["kind"], entry["w"], entry["l"], corner, temp)
    assert math.isfinite(values[name])
    assert predicted == pytest.approx(values[name], rel=TOLERANCE), (entry["kind"], predicted, values[name])


@pytest.mark.parametrize("model", ["rppd", "rhigh", "rsil"])
@pytest.mark.parametrize("corner, temp", CORNERS)
def test_length_for_gives_the_resistance(model, corner, temp):
    length = length_for(model, 2000.0, 2.0, corner, temp)
    assert length > 0
    assert resistance(model, 2.0, length, corner, temp) == pytest.approx(2000.0, rel=1e-9)


def test_length_for_just_past_the_ends():
    ends = resistance("rsil", 0.5, 0.0, "wcs", -40.0)
    assert length_for("rsil", ends * 1.001, 0.5, "wcs", -40.0) > 0
    with pytest.raises(InputError):
        length_for("rsil", ends * 0.999, 0.5, "wcs", -40.0)


@pytest.mark.parametrize("model", ["nokit", "rsil_lv", "RSIL"])
def test_unknown_resistor_model(model):
    with pytest.raises(InputError):
        resistance(model, 1.0, 10.0)
    with pytest.raises(InputError):
        length_for(model, 100.0, 1.0)


def kit_copy(monkeypatch, tmp_path, name, edit):
    """Make the passives reader see an edited copy of one kit file."""
    text = kit_passives.read_models(name)
    edited = edit(text)
    assert edited != text
    copy = tmp_path / name
    copy.write_text(edited)
    original = kit_passives.read_models
    monkeypatch.setattr(kit_passives, "read_models",
                        lambda wanted: copy.read_text() if wanted == name else original(wanted))
    sheet_resistance.cache_clear()
    kit_passives.temperature_coefficients.cache_clear()


@pytest.fixture
def fresh_caches():
    yield
    sheet_resistance.cache_clear()
    kit_passives.temperature_coefficients.cache_clear()


def test_missing_corner_section(monkeypatch, tmp_path, fresh_caches):
    def drop_wcs(text):
        start = text.index(".LIB res_wcs\n")
        end = text.index(".ENDL res_wcs\n") + len(".ENDL res_wcs\n")
        return text[:start] + text[end:]

    kit_copy(monkeypatch, tmp_path, "cornerRES.lib", drop_wcs)
    assert resistance("rsil", 1.0, 10.0, "typ") > 0
    with pytest.raises(InputError, match="no section res_wcs"):
        resistance("rsil", 1.0, 10.0, "wcs")


def test_garbled_sheet_resistance(monkeypatch, tmp_path, fresh_caches):
    kit_copy(monkeypatch, tmp_path, "cornerRES.lib",
             lambda text: text.replace("rsh_rsil  = 7.98", "rsh_rsil  = 7.9.8"))
    with pytest.raises(InputError, match="rsh_rsil"):
        resistance("rsil", 1.0, 10.0, "wcs")


def test_garbled_temperature_coefficient(monkeypatch, tmp_path, fresh_caches):
    kit_copy(monkeypatch, tmp_path, "resistors_mod.lib",
             lambda text: text.replace("+tc1rc=3100e-6", "+tc1rc=3100e-6e"))
    with pytest.raises(InputError, match="tc1rc"):
        resistance("rsil", 1.0, 10.0)


def test_missing_model(monkeypatch, tmp_path, fresh_caches):
    kit_copy(monkeypatch, tmp_path, "resistors_mod.lib",
             lambda text: text.replace(".model rmod_rsil r3_cmc", ".model rmod_rsilx r3_cmc"))
    with pytest.raises(InputError, match="no model rmod_rsil"):
        resistance("rsil", 1.0, 10.0)
