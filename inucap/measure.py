import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file.

    wrdata writes a scale column before every vector unless wr_singlescale is set, and a header
    line with wr_vecnames. Repeated scale columns are checked against the first and dropped.
    Returns (time, values) with one column of values per vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such wrdata file")
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: file is empty")

    if not any(_is_number(field) for field in rows[0]):
        rows = rows[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no data")

    width = len(rows[0])
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise MeasurementError(f"{path}: data row {number} has {len(row)} columns, expected {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if width < 2:
        raise MeasurementError(f"{path}: needs a time column and at least one value column")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite value in the data")

    time = table[:, 0]
    if width % 2 == 0 and all(np.array_equal(table[:, k], time) for k in range(0, width, 2)):
        values = table[:, 1::2]
    else:
        values = table[:, 1:]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time column is not strictly increasing")
    return time, values


def _check_periods(span, frequency, tolerance):
    if frequency <= 0:
        raise MeasurementError(f"tone frequency must be positive, got {frequency:g}")
    periods = span * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > tolerance:
        raise MeasurementError(
            f"record of {span:.6g} s holds {periods:.6f} periods of {frequency:g} Hz, not a whole number"
        )
    return whole


def coherent_record(time, values, frequency, start, stop, points, tolerance=1e-6):
    """values resampled at points instants spread evenly over [start, stop).

    stop - start must hold a whole number of periods of frequency, and the window must lie
    inside the simulated time.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2:
        raise MeasurementError("record has fewer than two time points")
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is not inside the simulation ({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    if points < 4:
        raise MeasurementError(f"a record needs at least 4 points, got {points}")
    _check_periods(stop - start, frequency, tolerance)

    grid = start + (stop - start) * np.arange(points) / points
    if values.ndim == 1:
        return grid, np.interp(grid, time, values)
    return grid, np.column_stack([np.interp(grid, time, column) for column in values.T])


def fit_tone(time, values, frequency, tolerance=1e-6):
    """Amplitude, phase and offset of values = offset + amplitude * cos(2 pi frequency t + phase).

    time must be evenly spaced and span a whole number of periods (a record from coherent_record).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasurementError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if time.size < 4:
        raise MeasurementError("tone fit needs at least 4 points")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("tone fit needs evenly spaced, increasing time points")
    _check_periods(time.size * step.mean(), frequency, tolerance)

    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitude = math.hypot(cosine, sine)
    phase = math.atan2(-sine, cosine)
    return amplitude, phase, offset


def gain_error_db(amplitude, expected):
    if not amplitude > 0 or not expected > 0:
        raise MeasurementError(f"gain error needs positive amplitudes, got {amplitude:g} and {expected:g}")
    return 20 * math.log10(amplitude / expected)


def worst(values):
    """The value farthest from zero, sign kept. The first one wins a tie."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("worst() needs finite values")
    return float(values[np.argmax(np.abs(values))])
