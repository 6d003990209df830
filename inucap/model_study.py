"""Long records of the real-number model: linearity across level, tones near 20 kHz, and calibration across R x C.

The model's parameters come from a run of the model bench at one corner (make model-params).
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from inucap import dsm, model

LEVELS_DBFS = (-120, -100, -80, -60, -40, -20, -10, -6, -3, -1, -0.5)
HIGH_TONES_HZ = (10e3, 15e3, 19.95e3)
TAU_SCALES = tuple(np.round(np.arange(0.70, 1.40, 0.05), 2))
TAU_TARGET = 2.00e-6


def values_with(text, **changes):
    lines = []
    for line in text.splitlines():
        name = line.strip().lstrip(".").split("(")[0]
        if name in changes:
            end = "," if line.rstrip().endswith(",") else ""
            line = f"    .{name}({changes[name]!r}){end}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def tone_row(binary, folder, name, level, frequency, record):
    try:
        run = model.closed_loop(binary, folder, name, level_dbfs=level, frequency=frequency, record=record)
    except dsm.QuantizerOverload as error:
        return {"level": level, "frequency": frequency, "error": f"modulator overload: {error}"}
    except model.ModelError as error:
        return {"level": level, "frequency": frequency, "error": str(error)}
    speaker, cycles = run["speaker"], run["cycles"]
    expected = 10 ** (level / 20) * model.VREF * model.DAC_TO_SPEAKER
    row = {"level": level, "frequency": run["frequency"], "seconds": run["seconds"],
           "gain_error_db": 20 * np.log10(model.amplitude(speaker, cycles) / expected),
           "snr_db": model.snr_db(speaker, cycles), "sinad_db": model.sinad_db(speaker, cycles),
           "modulator_db": dsm.sqnr_db(run["codes"], cycles)}
    try:
        row["thd_dbc"] = model.thd_dbc(speaker, cycles)
    except model.ModelError:
        row["thd_dbc"] = None
    return row


def print_tones(rows, title):
    print(title)
    print("| level (dBFS) | tone (Hz) | gain error (dB) | SNR (dB) | SINAD (dB) | THD (dBc) | modulator alone (dB) |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        if "error" in row:
            print(f"| {row['level']:g} | {row['frequency']:.0f} | failed: {row['error']} | | | | |")
            continue
        thd = "no harmonic in band" if row["thd_dbc"] is None else f"{row['thd_dbc']:.1f}"
        print(f"| {row['level']:g} | {row['frequency']:.1f} | {row['gain_error_db']:+.4f} | {row['snr_db']:.1f} | "
              f"{row['sinad_db']:.1f} | {thd} | {row['modulator_db']:.1f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("study", choices=("linearity", "spectrum", "cal-spread"))
    parser.add_argument("--params", required=True, help="model_values.svh of a model bench run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--record", type=int, default=2**16)
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    root = Path.cwd()
    out = Path(args.out)
    try:
        text = Path(args.params).read_text()
    except OSError as error:
        print(f"Error: {error}; run make model-params first", file=sys.stderr)
        return 1
    failed = False
    try:
        if args.study in ("linearity", "spectrum"):
            binary = model.compile_model(root, out / "model", text)
            cases = ([(level, model.TONE_HZ) for level in LEVELS_DBFS] if args.study == "linearity"
                     else [(-1.0, frequency) for frequency in HIGH_TONES_HZ])
            with ThreadPoolExecutor(args.jobs) as pool:
                rows = list(pool.map(lambda case: tone_row(binary, out / "model", f"tone_{case[0]:g}_{case[1]:.0f}",
                                                           case[0], case[1], args.record), cases))
            print_tones(rows, f"{args.study}, records of {args.record} frames")
            failed = any("error" in row for row in rows)
        else:
            def calibrate(scale):
                folder = out / f"scale_{scale:.2f}"
                binary = model.compile_model(root, folder, values_with(text, TAU_SCALE=float(scale), NOISE_DENSITY=0.0))
                table, _ = model.run_model(binary, np.full(24, 128), folder, "cal", open_loop=True)
                return scale, int(table[-1, 2]) if table[-1, 3] == 1 else None

            with ThreadPoolExecutor(args.jobs) as pool:
                rows = list(pool.map(calibrate, TAU_SCALES))
            fixed = float(text.split(".TAU_FIXED(")[1].split(")")[0])
            step = float(text.split(".TAU_STEP(")[1].split(")")[0])
            print("calibration across R x C, as a share of the bench's corner")
            print("| R x C | bank code | time constant (us) | error against 2.00 us (%) |")
            print("|---|---|---|---|")
            for scale, bank in rows:
                if bank is None:
                    print(f"| {scale:.2f} | not done | | |")
                    failed = True
                    continue
                tau = scale * (fixed + step * bank)
                print(f"| {scale:.2f} | {bank} | {1e6 * tau:.4f} | {100 * (tau / TAU_TARGET - 1):+.2f} |")
    except (model.ModelError, OSError, IndexError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
