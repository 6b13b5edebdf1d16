import math

import numpy as np
import pytest

from ascsize import InputError
from ascsize.spec import Corner
from ascsize.twotone import (COLUMNS, LEVELS_DBM, RAMP_NS, measure, open_circuit, timing,
                             twotone_deck, twotone_figures)

LO_HZ = 5.1e9
TONES_HZ = (5.2e9, 5.21e9)


def envelope(time, levels_dbm=LEVELS_DBM, extra_step_db=0.0):
    """Per-tone amplitude at the RF pins, half the open-circuit voltage of a matched source."""
    step, _, _ = timing()
    first, second = (open_circuit(level, 50.0) / 2 for level in levels_dbm)
    second *= 10 ** (extra_step_db / 20)
    ramp = np.clip((time - step * 1e-9) / (RAMP_NS * 1e-9), 0, 1)
    return first + (second - first) * ramp


def samples(step_ps=5.0):
    _, _, stop = timing()
    count = round(stop * 1e3 / step_ps)
    return np.arange(count + 1) * stop * 1e-9 / count


def columns(time, output, pins, common=0.8):
    return {"time": time, "v(ifp)": common + output / 2, "v(ifn)": common - output / 2,
            "v(rfp)": pins / 2, "v(rfn)": -pins / 2}


def cubic_mixer(linear, cubic, extra_step_db=0.0):
    time = samples()
    pins = envelope(time, extra_step_db=extra_step_db) * sum(np.sin(2 * np.pi * hz * time) for hz in TONES_HZ)
    output = (linear * pins + cubic * pins**3) * 2 * np.cos(2 * np.pi * LO_HZ * time)
    return columns(time, output, pins)


def write(path, data, names=("time",) + COLUMNS):
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.10e")
    return path


def intercept_dbm(linear, cubic):
    # a matched 50 ohm source delivers A**2 / 100 for a pin amplitude A per tone
    amplitude = math.sqrt(4 * linear / (3 * abs(cubic)))
    return 10 * math.log10(amplitude**2 / 100 / 1e-3)


def test_cubic_mixer_gives_the_analytic_intercept_and_slope(tmp_path):
    linear, cubic = 2.5, -20.0
    figures = twotone_figures(write(tmp_path / "twotone.txt", cubic_mixer(linear, cubic)))
    expected = intercept_dbm(linear, cubic)
    for side in ("lower", "upper"):
        assert figures[f"iip3_{side}_dbm"] == pytest.approx(expected, abs=0.2)
        assert figures[f"im3_slope_{side}"] == pytest.approx(3.0, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(linear), abs=0.05)
    assert figures["if_common_v"] == pytest.approx(0.8, abs=1e-6)


def sided(lower, upper):
    """IF tones at the two levels with the IM3 products (amplitude, dB per dB) set per side."""
    time = samples()
    pins = envelope(time) * sum(np.sin(2 * np.pi * hz * time) for hz in TONES_HZ)
    level = np.where(time < timing()[0] * 1e-9, 0.0, 5.0)
    output = 0.04 * 10 ** (level / 20) * (np.sin(2 * np.pi * 100e6 * time) + np.sin(2 * np.pi * 110e6 * time))
    for hz, (start, slope) in ((90e6, lower), (120e6, upper)):
        output += start * 10 ** (slope * level / 20) * np.sin(2 * np.pi * hz * time + 0.3)
    return columns(time, output, pins)


def test_unequal_sides_are_not_swapped():
    weak, strong = (1e-4, 3.0), (4e-4, 2.6)
    for lower, upper in ((weak, strong), (strong, weak)):
        figures = measure(sided(lower, upper))
        for side, (start, slope) in (("lower", lower), ("upper", upper)):
            expected = LEVELS_DBM[0] + 20 * math.log10(0.04 / start) / 2
            assert figures[f"iip3_{side}_dbm"] == pytest.approx(expected, abs=0.01)
            assert figures[f"im3_slope_{side}"] == pytest.approx(slope, abs=0.01)


def test_short_window_fails():
    data = cubic_mixer(2.5, -20.0)
    for window_ns in (50.0, 99.0):
        with pytest.raises(InputError, match="whole periods"):
            measure(data, window_ns=window_ns)


def test_data_that_stops_early_fails():
    data = cubic_mixer(2.5, -20.0)
    keep = data["time"] <= 255e-9
    with pytest.raises(InputError, match="ends at"):
        measure({name: values[keep] for name, values in data.items()})


def test_grid_under_8192_points_fails():
    data = cubic_mixer(2.5, -20.0)
    measure(data, points=8192)
    with pytest.raises(InputError, match="below 8192"):
        measure(data, points=8191)


def test_rf_step_just_past_its_tolerance_fails():
    measure(cubic_mixer(2.5, -20.0, extra_step_db=0.09))
    measure(cubic_mixer(2.5, -20.0, extra_step_db=-0.09))
    with pytest.raises(InputError, match="rose by"):
        measure(cubic_mixer(2.5, -20.0, extra_step_db=0.11))
    with pytest.raises(InputError, match="rose by"):
        measure(cubic_mixer(2.5, -20.0, extra_step_db=-0.11))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "twotone.txt", cubic_mixer(2.5, -20.0), names=("time", "v(ifp)", "v(ifn)", "v(rfp)"))
    with pytest.raises(InputError, match="no column v\\(rfn\\)"):
        twotone_figures(path)


def test_garbled_or_absent_file_fails(tmp_path):
    path = write(tmp_path / "twotone.txt", cubic_mixer(2.5, -20.0))
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="unreadable"):
        twotone_figures(path)
    path.write_text("")
    with pytest.raises(InputError, match="empty"):
        twotone_figures(path)
    with pytest.raises(InputError, match="no data"):
        twotone_figures(tmp_path / "absent.txt")


def test_deck_settings_and_bias():
    corner = Corner(name="tt", process="tt", vdd=1.2, temp=27)
    bias = {"VTAIL": 0.36, "VCMRF": 0.754, "VCMLO": 0.985, "VB": 0.497, "VCMINJ": 0.497}
    deck = twotone_deck("core.spice", "rxmix_core", corner, 1.2, bias)
    _, _, stop = timing()
    assert f".tran 2p {stop:g}n 0 2p" in deck
    assert ".option reltol=1e-5" in deck and "set num_threads=1" in deck
    assert "vvb vb 0 0.497000" in deck and "vcminj vcminj 0 0.497000" in deck
    assert "xdut vddm vss rfp rfn lop lon ifp ifn vtail vcmrf vcmlo vb vcminj rxmix_core" in deck
    with pytest.raises(InputError, match="no bias for VB, VCMINJ"):
        twotone_deck("core.spice", "rxmix_core", corner, 1.2, {k: bias[k] for k in ("VTAIL", "VCMRF", "VCMLO")})
    plain = twotone_deck("plain.spice", "rxmix_core_plain", corner, 1.2, bias)
    assert "vvb" not in plain
