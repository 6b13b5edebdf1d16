import math

import numpy as np
import pytest

from ascsize import InputError
from ascsize.spectrum import amplitude, db, dbm


def tones(time, parts):
    return sum(a * np.sin(2 * np.pi * f * time + phase) for a, f, phase in parts)


def test_amplitude_is_peak_not_rms_or_half():
    time = np.linspace(0, 40e-9, 20001)
    wave = tones(time, [(0.3, 100e6, 0.4), (0.05, 5.2e9, 1.0), (0.2, 5.1e9, 0.0)])
    assert amplitude(time, wave, 100e6, 30e-9, 40e-9) == pytest.approx(0.3, rel=1e-3)
    assert amplitude(time, wave, 5.2e9, 30e-9, 40e-9) == pytest.approx(0.05, rel=2e-3)


def test_uneven_time_steps():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0, 20e-9], rng.uniform(0, 20e-9, 30000)]))
    wave = tones(time, [(1.0, 100e6, 0.0)])
    assert amplitude(time, wave, 100e6, 10e-9, 20e-9) == pytest.approx(1.0, rel=1e-3)


def test_window_with_broken_period_fails():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(InputError, match="whole number"):
        amplitude(time, np.sin(time), 100e6, 30e-9, 39.5e-9)


def test_coarse_grid_fails():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(InputError, match="below 8192"):
        amplitude(time, np.sin(time), 100e6, 30e-9, 40e-9, points=8191)


def test_window_outside_data_fails():
    time = np.linspace(0, 35e-9, 4001)
    with pytest.raises(InputError, match="outside the data"):
        amplitude(time, np.sin(time), 100e6, 30e-9, 40e-9)


def test_garbled_waveform_fails():
    time = np.linspace(0, 40e-9, 4001)
    wave = np.sin(time)
    wave[100] = np.nan
    with pytest.raises(InputError, match="finite"):
        amplitude(time, wave, 100e6, 30e-9, 40e-9)


def test_decibels():
    assert db(2.0) == pytest.approx(6.0206, abs=1e-4)
    assert dbm(math.sqrt(2 * 50 * 1e-3), 50) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(InputError):
        db(0.0)
