"""Speaker tone of the tone testbench against the capacitor ratio, from its coherent record."""

import os
import re
import sys
from pathlib import Path

from inucap import measure

VREF = 1.8
CLASS_D_GAIN = 255 / 128
POINTS_PER_PERIOD = 512


def read_window(path):
    """record_from, record_to, tone_hz and tone_amplitude as the deck printed them."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no window file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise measure.MeasurementError(f"{path}: unreadable line {line!r}") from None
    wanted = ("record_from", "record_to", "tone_hz", "tone_amplitude")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise measure.MeasurementError(f"{path}: no {', '.join(missing)}")
    return [found[name] for name in wanted]


def gain_error(folder):
    start, stop, frequency, amplitude = read_window(Path(folder) / "tone_window.txt")
    time, values = measure.read_wrdata(Path(folder) / "tone_spk.dat")
    periods = round((stop - start) * frequency)
    grid, record = measure.coherent_record(time, values[:, 0], frequency, start, stop, periods * POINTS_PER_PERIOD, tolerance=1e-3)
    measured, _, _ = measure.fit_tone(grid, record, frequency, tolerance=1e-3)
    expected = CLASS_D_GAIN * VREF * amplitude
    return measured, expected, measure.gain_error_db(measured, expected)


def main():
    try:
        measured, expected, error = gain_error(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasurementError as failure:
        print(f"Error: {failure}")
        return 1
    print(f"speaker_amplitude_v = {measured:.6g}")
    print(f"expected_amplitude_v = {expected:.6g}")
    print(f"gain_error_db = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
