"""Known-answer and bad-input tests of the two-tone measurement in tools/twotone.py."""

import math

import numpy as np
import pytest

import twotone
from twotone import MeasurementError

F1, F2 = twotone.TWO_TONE
SPACING = F2 - F1
WINDOW = twotone.TWO_TONE_WINDOW


def sampled(signal, start=0.0, stop=WINDOW, points=200001):
    time_s = np.linspace(start, stop, points)
    return time_s, signal(time_s)


def tones(time_s, amplitude):
    return amplitude * (np.cos(2 * math.pi * F1 * time_s) + np.cos(2 * math.pi * F2 * time_s))


# spectrum

def test_spectrum_reads_known_amplitudes():
    def signal(t):
        return (0.8 * np.cos(2 * math.pi * F1 * t) + 0.2 * np.sin(2 * math.pi * F2 * t)
                + 1e-3 * np.cos(2 * math.pi * (2 * F1 - F2) * t) + 0.3)
    time_s, value = sampled(signal)
    lower, tone1, tone2, upper = twotone.spectrum(
        time_s, value, 0.0, WINDOW, [F1 - SPACING, F1, F2, F2 + SPACING])
    assert tone1 == pytest.approx(0.8, rel=1e-3)
    assert tone2 == pytest.approx(0.2, rel=1e-3)
    assert lower == pytest.approx(1e-3, rel=1e-2)
    assert upper < 1e-6


def test_spectrum_refuses_a_frequency_off_the_grid():
    time_s, value = sampled(lambda t: tones(t, 1.0))
    with pytest.raises(MeasurementError):
        twotone.spectrum(time_s, value, 0.0, WINDOW, [F1 + SPACING / 3])


# incident amplitude and intercept

def test_incident_amplitude_from_available_power():
    # -40 dBm available from 50 ohm: 6.325 mV EMF, 3.162 mV incident
    assert twotone.incident(-40) == pytest.approx(3.1623e-3, rel=1e-4)
    assert twotone.incident(-10) == pytest.approx(0.1, rel=1e-4)


def test_intercept_of_a_cubic():
    # y = a1 x - a3 x^3 has its input intercept at A = sqrt(4/3 a1/a3) in amplitude
    a1, a3 = 5.0, 40.0
    tone_dbm = -40.0
    amplitude = twotone.incident(tone_dbm)
    time_s, value = sampled(lambda t: a1 * tones(t, amplitude) - a3 * tones(t, amplitude) ** 3)
    lower, tone1, tone2, upper = twotone.spectrum(
        time_s, value, 0.0, WINDOW, [F1 - SPACING, F1, F2, F2 + SPACING])
    expected = 10 * math.log10((4 / 3 * a1 / a3) / 100 / 1e-3)
    for im3 in (lower, upper):
        assert twotone.intercept_dbm(tone_dbm, min(tone1, tone2), im3) == pytest.approx(expected, abs=0.05)


def test_intercept_moves_with_the_product():
    # doubling IM3 lowers the intercept by 3 dB, doubling the tone raises it by 3 dB
    base = twotone.intercept_dbm(-40.0, 1.0, 1e-3)
    assert twotone.intercept_dbm(-40.0, 1.0, 2e-3) == pytest.approx(base - 3.0103, abs=1e-3)
    assert twotone.intercept_dbm(-40.0, 2.0, 1e-3) == pytest.approx(base + 3.0103, abs=1e-3)


def test_intercept_refuses_a_value_in_db():
    with pytest.raises(MeasurementError):
        twotone.intercept_dbm(-40.0, 16.4, -72.7)


# crossing

def test_crossing_rising_and_falling():
    x = [0.0, 1.0, 2.0, 3.0]
    assert twotone.crossing(x, [0.0, 1.0, 2.0, 3.0], 1.5) == pytest.approx(1.5)
    assert twotone.crossing(x, [3.0, 2.0, 1.0, 0.0], 0.5) == pytest.approx(2.5)
    assert twotone.crossing(x, [0.0, 1.0, 2.0, 3.0], 4.0) is None


# wave files

def test_read_wave_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        twotone.read_wave(tmp_path / "absent.dat", 1e-9)


def test_read_wave_garbled_file(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 0\n1e-12 oops\n" * 100)
    with pytest.raises(MeasurementError):
        twotone.read_wave(path, 1e-12)


def test_read_wave_wrong_columns(tmp_path):
    path = tmp_path / "wave.dat"
    np.savetxt(path, np.column_stack([np.linspace(0, 1e-9, 200)] * 3))
    with pytest.raises(MeasurementError):
        twotone.read_wave(path, 1e-9)


def test_read_wave_cut_short(tmp_path):
    path = tmp_path / "wave.dat"
    time_s = np.linspace(0, 1e-9, 200)
    np.savetxt(path, np.column_stack([time_s, np.sin(time_s)]))
    with pytest.raises(MeasurementError):
        twotone.read_wave(path, 2e-9)
    assert len(twotone.read_wave(path, 1e-9)[0]) == 200
