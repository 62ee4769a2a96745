import math

import numpy as np
import pytest

import tone


def uneven_time(start, stop, count, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, count)
    return start + (stop - start) * np.concatenate(([0], np.cumsum(steps))) / steps.sum()


def test_amplitude_and_phase():
    time = uneven_time(0, 200e-9, 20000)
    wave = 0.3 + 0.04 * np.cos(2 * math.pi * 10e6 * time + 0.7)
    value = tone.tone(time, wave, 10e6, 0, 200e-9)
    assert abs(abs(value) - 0.04) < 0.04 * 1e-3
    assert abs(np.angle(value) - 0.7) < 1e-3


def test_factor_of_two_is_seen():
    time = uneven_time(0, 100e-9, 10000)
    small = tone.tone(time, 1e-3 * np.sin(2 * math.pi * 10e6 * time), 10e6, 0, 100e-9)
    large = tone.tone(time, 2e-3 * np.sin(2 * math.pi * 10e6 * time), 10e6, 0, 100e-9)
    assert abs(abs(large) / abs(small) - 2) < 1e-3


def test_sign_and_quadrature():
    time = uneven_time(0, 100e-9, 10000)
    cosine = tone.tone(time, np.cos(2 * math.pi * 10e6 * time), 10e6, 0, 100e-9)
    inverted = tone.tone(time, -np.cos(2 * math.pi * 10e6 * time), 10e6, 0, 100e-9)
    sine = tone.tone(time, np.sin(2 * math.pi * 10e6 * time), 10e6, 0, 100e-9)
    assert abs(cosine - 1) < 1e-3
    assert abs(inverted + 1) < 1e-3
    assert abs(sine + 1j) < 1e-3


def test_two_tones_are_separated():
    time = uneven_time(0, 200e-9, 40000)
    wave = 0.01 * np.cos(2 * math.pi * 10e6 * time) + 0.1 * np.cos(2 * math.pi * 5e6 * time + 1)
    near = tone.tone(time, wave, 10e6, 0, 200e-9, others=[5e6])
    far = tone.tone(time, wave, 5e6, 0, 200e-9, others=[10e6])
    assert abs(abs(near) - 0.01) < 0.01 * 1e-3
    assert abs(abs(far) - 0.1) < 0.1 * 1e-3


def test_window_of_partial_periods_fails():
    time = uneven_time(0, 200e-9, 1000)
    wave = np.cos(2 * math.pi * 10e6 * time)
    with pytest.raises(tone.MeasurementError):
        tone.tone(time, wave, 10e6, 0, 150e-9)
    with pytest.raises(tone.MeasurementError):
        tone.tone(time, wave, 10e6, 0, 100e-9, others=[15e6])


def test_window_outside_the_waveform_fails():
    time = uneven_time(0, 100e-9, 1000)
    with pytest.raises(tone.MeasurementError):
        tone.tone(time, np.cos(2 * math.pi * 10e6 * time), 10e6, 50e-9, 150e-9)


def test_mean_over_whole_periods():
    time = uneven_time(0, 100e-9, 5000)
    wave = 0.25 + 0.1 * np.sin(2 * math.pi * 20e6 * time)
    assert abs(tone.mean(time, wave, 0, 100e-9, others=[20e6]) - 0.25) < 1e-5


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 2 3\n")
    columns = tone.read_wrdata(path, ["time", "v(b)"])
    assert list(columns["v(b)"]) == [2, 2.5, 3]


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n",
    " time v(a)\n 0 1\n 1e-9 2 9\n 2e-9 3\n",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-9 nan\n 2e-9 3\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(tone.MeasurementError):
        tone.read_wrdata(path, ["time", "v(a)"])


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(tone.MeasurementError):
        tone.read_wrdata(tmp_path / "none.txt", ["time"])
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    with pytest.raises(tone.MeasurementError):
        tone.read_wrdata(path, ["time", "v(b)"])


def test_decibels():
    assert abs(tone.db20(10) - 20) < 1e-9
    with pytest.raises(tone.MeasurementError):
        tone.db20(0)
    assert abs(tone.dbm_to_available_peak(-40) - math.sqrt(2 * 50 * 1e-7)) < 1e-12


def trapezoid(duty, period=2e-9, edge=50e-12, periods=8):
    time = np.linspace(0, periods * period, periods * 2000 + 1)
    phase = np.mod(time, period)
    high = duty * period
    wave = np.clip(np.minimum(phase / edge + 0.5, (high - phase) / edge + 0.5), 0, 1)
    return time, 1.2 * wave


@pytest.mark.parametrize("duty", [0.23, 0.27])
def test_gate_duty_known_share(duty):
    time, gate = trapezoid(duty)
    assert tone.gate_duty(time, gate, 0.6, 2e-9, 2e-9, 4) == pytest.approx(duty, abs=2e-3)


def test_gate_duty_above_the_swing_is_zero():
    time, gate = trapezoid(0.25)
    assert tone.gate_duty(time, gate, 1.3, 2e-9, 2e-9, 4) == 0


def test_gate_duty_needs_the_whole_window():
    time, gate = trapezoid(0.25, periods=4)
    with pytest.raises(tone.MeasurementError):
        tone.gate_duty(time, gate, 0.6, 2e-9, 2e-9, 4)
