import math

import numpy as np
import pytest

from inucap import measure, tone

FREQUENCY = 2 * 768e3 / 77


def write_record(folder, amplitude, start=10e-6, periods=2, window=None):
    stop = start + periods / FREQUENCY
    time = np.linspace(0, stop + 1e-6, 20001)
    values = amplitude * np.sin(2 * math.pi * FREQUENCY * (time - start) + 0.3) + 0.01
    np.savetxt(folder / "tone_spk.dat", np.column_stack([time, values]))
    lines = window or [f"record_from = {start:.12e}", f"record_to = {stop:.12e}",
                       f"tone_hz = {FREQUENCY:.12e}", "tone_amplitude = 8.912509e-01"]
    (folder / "tone_window.txt").write_text("\n".join(lines) + "\n")


def expected():
    return 255 / 128 * 1.8 * 0.8912509


def test_exact_amplitude_reads_zero_error(tmp_path):
    write_record(tmp_path, expected())
    measured, wanted, error = tone.gain_error(tmp_path)
    assert measured == pytest.approx(wanted, rel=1e-4)
    assert error == pytest.approx(0.0, abs=1e-3)


def test_half_amplitude_reads_minus_six_db(tmp_path):
    write_record(tmp_path, expected() / 2)
    assert tone.gain_error(tmp_path)[2] == pytest.approx(-6.0206, abs=1e-3)


def test_inverted_tone_keeps_its_amplitude(tmp_path):
    write_record(tmp_path, -expected())
    assert tone.gain_error(tmp_path)[2] == pytest.approx(0.0, abs=1e-3)


def test_window_of_one_and_a_half_periods_fails(tmp_path):
    write_record(tmp_path, expected(), periods=1.5)
    with pytest.raises(measure.MeasurementError):
        tone.gain_error(tmp_path)


def test_missing_window_line_fails(tmp_path):
    write_record(tmp_path, expected(), window=["record_from = 1e-5", "tone_hz = 19948.05"])
    with pytest.raises(measure.MeasurementError, match="record_to"):
        tone.gain_error(tmp_path)


def test_garbled_window_line_fails(tmp_path):
    write_record(tmp_path, expected(), window=["record_from = 1e-5x", "record_to = 2e-5", "tone_hz = 1", "tone_amplitude = 1"])
    with pytest.raises(measure.MeasurementError):
        tone.gain_error(tmp_path)


def test_missing_record_fails(tmp_path):
    write_record(tmp_path, expected())
    (tmp_path / "tone_spk.dat").unlink()
    with pytest.raises(measure.MeasurementError):
        tone.gain_error(tmp_path)
