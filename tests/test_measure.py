import math

import numpy as np
import pytest

from inucap import measure
from inucap.measure import MeasurementError

FREQUENCY = 20e3
AMPLITUDE = 0.75
PHASE = 0.6
OFFSET = 0.1


def write_wrdata(path, time, *columns):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write(" ".join(f" {t:.12e} {column[k]:.12e}" for column in columns) + "\n")


def uneven_time(stop, points):
    # ngspice steps are uneven, so the test's are too
    step = np.linspace(1.0, 3.0, points)
    return np.concatenate([[0.0], np.cumsum(step)]) / step.sum() * stop


def tone(time, amplitude=AMPLITUDE, phase=PHASE):
    return OFFSET + amplitude * np.cos(2 * np.pi * FREQUENCY * time + phase)


def test_read_and_fit_known_tone(tmp_path):
    time = uneven_time(150e-6, 20000)
    path = tmp_path / "tone.data"
    write_wrdata(path, time, tone(time), -tone(time))

    read_time, values = measure.read_wrdata(path)
    assert values.shape == (time.size, 2)
    assert np.allclose(read_time, time)

    grid, record = measure.coherent_record(read_time, values, FREQUENCY, 50e-6, 150e-6, 2000)
    amplitude, phase, offset = measure.fit_tone(grid, record[:, 0], FREQUENCY)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-4)
    assert phase == pytest.approx(PHASE, abs=1e-4)
    assert offset == pytest.approx(OFFSET, abs=1e-4)

    inverted = measure.fit_tone(grid, record[:, 1], FREQUENCY)
    assert inverted[0] == pytest.approx(AMPLITUDE, rel=1e-4)
    assert abs(math.remainder(inverted[1] - phase, 2 * math.pi)) == pytest.approx(math.pi, abs=1e-4)
    assert inverted[2] == pytest.approx(-OFFSET, abs=1e-4)


def test_header_line_and_single_scale(tmp_path):
    time = uneven_time(100e-6, 5000)
    path = tmp_path / "named.data"
    with open(path, "w") as handle:
        handle.write("time v(outp,outn) v(vint)\n")
        for t in time:
            handle.write(f"{t:.12e} {tone(t):.12e} {2 * tone(t):.12e}\n")
    read_time, values = measure.read_wrdata(path)
    assert values.shape == (time.size, 2)
    grid, record = measure.coherent_record(read_time, values[:, 1], FREQUENCY, 0.0, 100e-6, 1000)
    assert measure.fit_tone(grid, record, FREQUENCY)[0] == pytest.approx(2 * AMPLITUDE, rel=1e-4)


def test_gain_error_db_sign_and_scale():
    assert measure.gain_error_db(2.0, 1.0) == pytest.approx(20 * math.log10(2))
    assert measure.gain_error_db(1.0, 2.0) == pytest.approx(-20 * math.log10(2))
    assert measure.gain_error_db(3.196, 3.196) == 0
    with pytest.raises(MeasurementError):
        measure.gain_error_db(0.0, 1.0)
    with pytest.raises(MeasurementError):
        measure.gain_error_db(1.0, -1.0)


def test_record_that_is_not_coherent_fails():
    time = uneven_time(150e-6, 5000)
    values = tone(time)
    with pytest.raises(MeasurementError, match="not a whole number"):
        measure.coherent_record(time, values, FREQUENCY, 50e-6, 145e-6, 1000)
    with pytest.raises(MeasurementError, match="not inside the simulation"):
        measure.coherent_record(time, values, FREQUENCY, 50e-6, 200e-6, 1000)

    grid = np.arange(1000) * (97e-6 / 1000)
    with pytest.raises(MeasurementError, match="not a whole number"):
        measure.fit_tone(grid, tone(grid), FREQUENCY)


def test_fit_needs_even_spacing():
    grid = np.sort(np.random.default_rng(1).uniform(0, 100e-6, 400))
    with pytest.raises(MeasurementError, match="evenly spaced"):
        measure.fit_tone(grid, tone(grid), FREQUENCY)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        ("time v(out)\n", "header but no data"),
        ("0 1\n1e-9 2 3\n", "has 3 columns"),
        ("0 1\n1e-9 x\n", "unreadable number"),
        ("0 x\n1e-9 1\n2e-9 2\n", "unreadable number"),
        ("0 1\n1e-9 nan\n", "non-finite"),
        ("0\n1e-9\n", "at least one value column"),
        ("0 1\n0 2\n", "not strictly increasing"),
    ],
)
def test_empty_or_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such wrdata file"):
        measure.read_wrdata(tmp_path / "absent.data")


@pytest.mark.parametrize("values, expected", [([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3), ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3)])
def test_worst_in_both_orders(values, expected):
    assert measure.worst(values) == expected


def test_worst_rejects_nothing_to_pick():
    with pytest.raises(MeasurementError):
        measure.worst([])
    with pytest.raises(MeasurementError):
        measure.worst([0.1, float("nan")])
