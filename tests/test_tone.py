# ===========================================================================
# test_tone.py    Tone amplitude, phase and delay measurement
# ===========================================================================

import math

import numpy as np
import pytest

from fultap import tone

FREQUENCY = 5e6


def sine(amplitude, delay, step=0.37e-9, stop=500e-9):
    time = np.cumsum(np.full(int(stop / step), step)) - step
    time += 0.1e-9 * np.sin(np.arange(time.size))
    time = np.sort(time)
    return time, amplitude * np.sin(2 * math.pi * FREQUENCY * (time - delay))


def test_amplitude_and_delay_known():
    time, reference = sine(0.1, 0.0)
    _, delayed = sine(0.05, 3.125e-9)
    a = tone.component(time, reference, FREQUENCY, 50e-9)
    b = tone.component(time, delayed, FREQUENCY, 50e-9)
    assert abs(abs(a) - 0.1) < 1e-4
    assert abs(abs(b) / abs(a) - 0.5) < 1e-3
    assert abs(tone.delay_of(a, b, FREQUENCY) - 3.125e-9) < 1e-12


def test_sign_of_delay():
    time, reference = sine(0.1, 0.0)
    _, early = sine(0.1, -2e-9)
    a = tone.component(time, reference, FREQUENCY, 50e-9)
    b = tone.component(time, early, FREQUENCY, 50e-9)
    assert tone.delay_of(a, b, FREQUENCY) == pytest.approx(-2e-9, abs=1e-12)


def test_inverted_tone_is_half_a_period_off():
    time, reference = sine(0.1, 0.0)
    a = tone.component(time, reference, FREQUENCY, 50e-9)
    b = tone.component(time, -reference, FREQUENCY, 50e-9)
    assert abs(abs(tone.delay_of(a, b, FREQUENCY)) - 100e-9) < 1e-12


def test_window_outside_waveform_fails():
    time, reference = sine(0.1, 0.0)
    with pytest.raises(tone.MeasureError):
        tone.component(time, reference, FREQUENCY, 400e-9)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-9 nan\n")
    with pytest.raises(tone.MeasureError):
        tone.read_columns(path, 1)
    with pytest.raises(tone.MeasureError):
        tone.read_columns(tmp_path / "missing.txt", 1)


def test_fit_over_part_of_a_period():
    time, reference = sine(0.1, 0.0)
    _, delayed = sine(0.08, 4.7e-9)
    a = tone.fit(time, reference + 0.02, FREQUENCY, 100e-9, 62.5e-9)
    b = tone.fit(time, delayed, FREQUENCY, 100e-9, 62.5e-9)
    assert abs(a) == pytest.approx(0.1, rel=1e-4)
    assert abs(b) / abs(a) == pytest.approx(0.8, rel=1e-4)
    assert tone.delay_of(a, b, FREQUENCY) == pytest.approx(4.7e-9, abs=2e-12)


def test_fit_agrees_with_component_over_a_period():
    time, reference = sine(0.1, 1e-9)
    full = tone.component(time, reference, FREQUENCY, 50e-9)
    fitted = tone.fit(time, reference, FREQUENCY, 50e-9, 200e-9)
    assert abs(full - fitted) < 1e-5


def test_frame_average_rejects_images_and_spurs():
    time = np.linspace(0, 200e-9, 200001)
    tone_part = 0.1 * np.sin(2 * np.pi * FREQUENCY * time)
    images = 0.01 * np.sin(2 * np.pi * 315e6 * time) + 0.0003 * np.sin(2 * np.pi * 69e6 * time + 0.3)
    frame = 15.625e-9
    plain = tone.fit(time, tone_part + images, FREQUENCY, 100e-9, 62.5e-9)
    clean = tone.fit(time, tone_part, FREQUENCY, 100e-9, 62.5e-9, average=frame)
    averaged = tone.fit(time, tone_part + images, FREQUENCY, 100e-9, 62.5e-9, average=frame)
    assert abs(abs(plain) / 0.1 - 1) > 2e-3
    assert abs(averaged) / abs(clean) == pytest.approx(1, abs=2e-3)

    # the same average on both leaves their ratio and delay alone
    delayed = 0.05 * np.sin(2 * np.pi * FREQUENCY * (time - 3e-9))
    ratio = tone.fit(time, delayed, FREQUENCY, 100e-9, 62.5e-9, average=frame) / clean
    assert abs(ratio) == pytest.approx(0.5, rel=1e-4)
    assert tone.delay_of(clean, ratio * clean, FREQUENCY) == pytest.approx(3e-9, abs=2e-12)


def test_average_takes_nothing_from_outside_the_window():
    time, reference = sine(0.1, 0.0)
    upset = reference + np.where((time > 90e-9) & (time < 99e-9), 0.5, 0.0)
    frame = 15.625e-9
    clean = tone.fit(time, reference, FREQUENCY, 100e-9, 62.5e-9, average=frame)
    assert tone.fit(time, upset, FREQUENCY, 100e-9, 62.5e-9, average=frame) == pytest.approx(clean, abs=1e-9)


def test_window_must_hold_two_averages():
    time, reference = sine(0.1, 0.0)
    with pytest.raises(tone.MeasureError):
        tone.fit(time, reference, FREQUENCY, 100e-9, 31.25e-9, average=15.625e-9)
