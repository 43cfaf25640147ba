# ===========================================================================
# test_tapgain.py    Tap gain and offset per window from one tone
# ===========================================================================

import numpy as np
import pytest

from fultap import tapgain, tone


def test_gain_per_window_on_known_waveform(tmp_path):
    time = np.linspace(0, 300e-9, 9000)
    transmit = 0.1 * np.sin(2 * np.pi * 5e6 * time)
    out = np.where(time < 150e-9, 0.05, 0.08) * np.sin(2 * np.pi * 5e6 * (time - 3e-9))
    out += np.where(time < 150e-9, -0.004, 0.012)
    np.savetxt(tmp_path / "wave.txt", np.column_stack([time, transmit, time, out]))
    first, second = tapgain.measure(tmp_path / "wave.txt", [(45e-9, 107.5e-9), (200e-9, 262.5e-9)])
    assert abs(first.gain) == pytest.approx(0.5, rel=1e-3)
    assert abs(second.gain) == pytest.approx(0.8, rel=1e-3)
    assert -np.angle(first.gain) / (2 * np.pi * 5e6) == pytest.approx(3e-9, abs=1e-12)

    # offsets keep their sign and size
    assert first.offset_v == pytest.approx(-0.004, abs=1e-5)
    assert second.offset_v == pytest.approx(0.012, abs=1e-5)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0 0\n")
    with pytest.raises(tone.MeasureError):
        tapgain.measure(tmp_path / "wave.txt", [(0, 1e-9)])
