"""Datasheet curves and the results table, from the folder of a `signoff run` of signoff/inucap.toml."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from inucap import measure, noise

TABLE_START = "<!-- results table: written by python3 -m inucap.datasheet, do not edit by hand -->"
TABLE_END = "<!-- end of results table -->"


class DatasheetError(RuntimeError):
    pass


def read_config(path):
    """Corners and spec rows of a configuration, with its includes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    config = tomllib.loads(path.read_text())
    corners, rows = [], []
    # includes are named from the project's root, where signoff and this script run
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        included_corners, included_rows = read_config(name)
        corners += included_corners
        rows += included_rows
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += config.get("spec", [])
    return corners, rows


def read_values(path):
    """row -> list of (where, value, unit, netlist) from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the run wrote no values")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: line {number} has no number ({record['value']!r})") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def corner_of(where, corners):
    """The corner that a values.csv place belongs to (a sample's place starts with its corner)."""
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner or re.match(rf"{re.escape(corner)}\b", where):
            return corner
    return None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if math.isclose(low, -high):
            return f"+-{high:g}{unit}"
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return "none"


def figure_text(records, row):
    """A corner's (place, figure) pairs as text; a row with a statistic gets signoff's bounds, mean -+ the statistic."""
    if not records:
        return ""
    numbers = [value for _, value in records]
    if row.get("samples"):
        counts = {match[1] for place, _ in records if (match := re.search(r"of (\d+) samples", place))}
        if row.get("statistic"):
            if len(numbers) != 2 or len(counts) != 1:
                raise DatasheetError(f"row {row['name']}: expected the two bounds of its statistic")
            return f"{min(numbers):.4g} to {max(numbers):.4g} ({row['statistic'].replace('3sigma', '3 sigma')} of {counts.pop()} seeds)"
        return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} seeds)"
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def source_text(row, records):
    if row["figure"].startswith("model."):
        return "model"
    if row["figure"].startswith("logic."):
        return "RTL with the model"
    if row["figure"].startswith("flow."):
        return "routed logic"
    kinds = sorted({record[3] for record in records})
    return ", ".join(kinds) if kinds else ""


def results_table(corners, rows, values):
    """Markdown table of every row of the configuration at every corner."""
    lines = ["| row | limit | " + " | ".join(corners) + " | source |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        records = values.get(row["name"], [])
        by_corner = {corner: [] for corner in corners}
        for where, value, _, _ in records:
            corner = corner_of(where, corners)
            if corner is None:
                raise DatasheetError(f"row {row['name']}: place {where!r} is no corner of the configuration")
            by_corner[corner].append((where, value))
        cells = [figure_text(by_corner[corner], row) for corner in corners]
        if not records:
            cells = ["not measured"] + [""] * (len(corners) - 1)
        about = row.get("about", row["name"]).split(":")[0]
        name = f"{row['name']}{' (stretch)' if row.get('stretch') else ''}"
        lines.append(f"| {name}: {about} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {source_text(row, records)} |")
    return "\n".join(lines)


def replace_table(path, table, run):
    path = Path(path)
    text = path.read_text()
    if text.count(TABLE_START) != 1 or text.count(TABLE_END) != 1:
        raise DatasheetError(f"{path}: needs exactly one pair of results-table markers")
    head, rest = text.split(TABLE_START)
    _, tail = rest.split(TABLE_END)
    body = f"{TABLE_START}\n\n{run}\n\n{table}\n\n{TABLE_END}"
    path.write_text(head + body + tail)


def bench_folders(spec, bench, corners):
    """corner -> run folder of a bench, the plain run where a corner also has seeded ones."""
    found = {}
    for corner in corners:
        folder = Path(spec) / bench / corner
        if folder.is_dir():
            found[corner] = folder
    return found


def plot_loops(spec, corners, values, out, plt):
    folders = bench_folders(spec, "stability", corners)
    if not folders:
        raise DatasheetError("no run of the stability bench")
    figure, axes = plt.subplots(2, 4, figsize=(12, 5), sharex=True)
    names = [("ccca", "CCCA"), ("int", "integrator"), ("ccca_cm", "CCCA common mode"),
             ("int_cm", "integrator common mode")]
    rows = [("pm_ccca", 0), ("pm_integrator", 1), ("pm_ccca_cm", 2), ("pm_integrator_cm", 3)]
    for corner, folder in folders.items():
        frequency, data = measure.read_wrdata(folder / "stability_loops.dat")
        for index, (_, title) in enumerate(names):
            # the phase as ngspice wraps it into +-180 degrees, broken at each wrap; the margin is the
            # distance from +-180 at the crossing, marked by a dot
            gain, phase = data[:, 2 * index], data[:, 2 * index + 1].copy()
            phase[1:][np.abs(np.diff(phase)) > 180] = np.nan
            line, = axes[0, index].semilogx(frequency, gain, label=corner)
            axes[1, index].semilogx(frequency, phase, color=line.get_color())
            crossing = np.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
            if crossing.size:
                at = crossing[-1]
                axes[1, index].plot(frequency[at], data[at, 2 * index + 1], "o", color=line.get_color(), markersize=4)
            axes[0, index].set_title(title, fontsize=8)
    for index, (row, _) in enumerate(rows):
        margins = {corner_of(where, corners): value for where, value, _, _ in values.get(row, [])}
        if margins:
            axes[0, index].set_title(f"{names[index][1]}\nmargin {min(margins.values()):.1f} deg or more", fontsize=8)
        axes[0, index].axhline(0, color="grey", linewidth=0.5)
        for level in (-180, 180):
            axes[1, index].axhline(level, color="grey", linewidth=0.5)
        axes[1, index].set_xlabel("frequency (Hz)")
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[0, 0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "loop_gains.png", dpi=80)
    plt.close(figure)


def noise_contributions(log_text):
    """(owner, device, uVrms) of the noise bench's listing, largest first."""
    found = []
    for line in log_text.splitlines():
        match = re.match(r"^\s{2}(\S+)\s+(\S+)\s+(-?\d+\.\d+)\s*$", line)
        if match:
            found.append((match[1], match[2], float(match[3])))
    if not found:
        raise DatasheetError("the noise bench's log lists no contribution")
    return sorted(found, key=lambda item: -abs(item[2]))


def read_table(path):
    """Column name -> values, from a wrdata table written with wr_vecnames and wr_singlescale."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()] if Path(path).is_file() else []
    if len(rows) < 2:
        raise DatasheetError(f"{path}: no table")
    names = rows[0]
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: unreadable value") from None
    if table.shape[1] != len(names):
        raise DatasheetError(f"{path}: {table.shape[1]} columns under {len(names)} names")
    return {name: table[:, index] for index, name in enumerate(names)}


def ip_density(audio, harmonics_text):
    """Frequencies and the IP's noise density (V^2/Hz) at the speaker input in one chopper phase.

    audio is the noise bench's table of every device's output density in the audio band, and
    harmonics_text its table at the odd chopper harmonics. The CCCA's sources are folded from the
    harmonics as the noise bench folds them; the testbench's own resistors are left out, as in its figure.
    """
    for wanted in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if wanted not in audio:
            raise DatasheetError(f"noise table without {wanted}")
    names = [name for name in audio if name.startswith("onoise") and name != "onoise_spectrum"]
    bands = noise.harmonic_bands(harmonics_text, [n * noise.CHOP_HZ for n in noise.HARMONICS])
    folded = noise.combine({}, bands, lambda name: noise.CHOPPED_PREFIX in name)
    chopped_folded = sum(power for name, power in folded.items()
                         if noise.CHOPPED_PREFIX in name and noise.owner(name) != "testbench") / noise.AUDIO_HZ[1]
    to_input = audio["inoise_spectrum"] / audio["onoise_spectrum"]
    density = np.zeros_like(audio["frequency"])
    for index in range(len(density)):
        powers = noise.device_totals({name: audio[name][index] for name in names}, "onoise")
        density[index] = sum(power for name, power in powers.items()
                             if noise.owner(name) != "testbench" and noise.CHOPPED_PREFIX not in name) * to_input[index]
    return audio["frequency"], density + chopped_folded


def plot_noise(spec, corners, out, plt):
    folders = bench_folders(spec, "noise", corners)
    if not folders:
        raise DatasheetError("no run of the noise bench")
    figure, (left, right) = plt.subplots(1, 2, figsize=(12, 4))
    for corner, folder in folders.items():
        phases = [ip_density(read_table(folder / f"density{phase}.txt"), (folder / f"harmonics{phase}.txt").read_text())
                  for phase in (0, 1)]
        frequency = phases[0][0]
        density = np.sqrt((phases[0][1] + phases[1][1]) / 2) * noise.FEEDBACK_TO_DAC
        left.semilogx(frequency, density * 1e9, label=corner)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("nV/sqrt(Hz) at the DAC input")
    left.set_title("noise density of the IP, CCCA folded from the chopper harmonics (estimate)", fontsize=9)
    left.set_ylim(bottom=0)
    left.legend(fontsize=7)
    tt = folders.get(corners[0]) or next(iter(folders.values()))
    listing = [item for item in noise_contributions((tt / "command.log").read_text()) if item[0] != "testbench"][:10]
    labels = [re.sub(r"^m\.|\.m?sky130_fd_pr__", " ", device)[-40:] for _, device, _ in listing]
    right.barh(range(len(listing)), [abs(value) for _, _, value in listing])
    right.set_yticks(range(len(listing)), labels, fontsize=6)
    right.invert_yaxis()
    right.set_xlabel("uVrms at the DAC input, 20 Hz to 20 kHz")
    right.set_title(f"largest contributions at {tt.name} (estimate)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=80)
    plt.close(figure)


def plot_corners(corners, values, out, plt):
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 3.5))
    for axis, row, limits, label in ((left, "gain", (17.73, 18.13), "chopped gain (dB)"),
                                     (right, "cal_tau_corners", (-6, 6), "time constant after calibration (%)")):
        records = {corner_of(where, corners): value for where, value, _, _ in values.get(row, [])}
        if not records:
            raise DatasheetError(f"no figure of row {row}")
        shown = [corner for corner in corners if corner in records]
        axis.plot(shown, [records[corner] for corner in shown], "o-",
                  label="integrator, comparator and logic alone" if row == "cal_tau_corners" else "gain bench")
        for limit in limits:
            axis.axhline(limit, color="red", linewidth=0.8, linestyle="--")
        axis.set_ylabel(label)
    tau = {corner_of(where, corners): value for where, value, _, _ in values.get("tau", [])}
    if tau:
        shown = [corner for corner in corners if corner in tau]
        right.plot(shown, [tau[corner] for corner in shown], "s--", label="whole circuit")
    right.legend(fontsize=7)
    left.set_title("limits dashed", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "corners.png", dpi=80)
    plt.close(figure)


def plot_calibration(spec, corners, out, plt):
    folders = bench_folders(spec, "cal", corners)
    if not folders:
        raise DatasheetError("no run of the calibration bench")
    figure, axis = plt.subplots(figsize=(8, 3.5))
    for corner, folder in folders.items():
        time, data = measure.read_wrdata(folder / "cal_waves.dat")
        axis.plot(time * 1e6, data[:, 0], label=corner, linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vint_p - vint_n (V)")
    axis.set_title("calibration search: preset, ramp and decision for each bank bit", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "calibration.png", dpi=80)
    plt.close(figure)


def plot_closed_loop(spec, corners, out, plt, before=3, after=15):
    """V_A, vint and the speaker around the closed loop's code step of the whole bench."""
    folders = bench_folders(spec, "whole", corners[:1])
    if not folders:
        raise DatasheetError("no run of the whole bench at the first corner")
    time, data = measure.read_wrdata(folders[corners[0]] / "whole_waves.dat")
    frame = 65 / 49.92e6
    # the step is where vint moves most in the second half of the run, after the loop has closed
    late = time > time[-1] / 2
    if not late.any():
        raise DatasheetError("the whole bench's record is empty")
    peak = time[late][np.argmax(np.abs(data[late, 0]))]
    keep = (time >= peak - before * frame) & (time <= peak + after * frame)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    upper.plot(time[keep] * 1e6, data[keep, 1], label="V_A", linewidth=0.6)
    upper.plot(time[keep] * 1e6, data[keep, 0], label="vint", linewidth=1.0)
    upper.set_ylabel("differential voltage (V)")
    upper.legend(fontsize=7)
    upper.set_title(f"closed loop at {corners[0]}, code step of the whole bench", fontsize=9)
    lower.plot(time[keep] * 1e6, data[keep, 2], linewidth=0.8)
    lower.set_ylabel("speaker outp - outn (V)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out / "closed_loop.png", dpi=80)
    plt.close(figure)


def plot_spectrum(spec, corners, out, plt):
    folders = bench_folders(spec, "model", corners[:1])
    if not folders:
        raise DatasheetError("no run of the model bench at the first corner")
    frequency, data = measure.read_wrdata(folders[corners[0]] / "model_spectrum.dat")
    figure, axis = plt.subplots(figsize=(8, 3.5))
    axis.semilogx(frequency[1:], data[1:, 0], linewidth=0.6)
    axis.axvline(20e3, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB against the tone")
    axis.set_title(f"speaker spectrum of the real-number model at {corners[0]}, -1 dBFS near 1 kHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="out folder of signoff run signoff/inucap.toml")
    parser.add_argument("--config", default="signoff/inucap.toml")
    parser.add_argument("--plots", help="folder for the PNG curves")
    parser.add_argument("--table", action="append", default=[], help="document whose results table is rewritten")
    parser.add_argument("--run-name", default="", help="sentence naming the run, put above the table")
    args = parser.parse_args(argv)
    try:
        corners, rows = read_config(args.config)
        spec = Path(args.run) / "spec"
        values = read_values(spec / "values.csv")
        table = results_table(corners, rows, values)
        for document in args.table:
            replace_table(document, table, args.run_name)
        if args.plots:
            import matplotlib
            matplotlib.use("Agg")
            from matplotlib import pyplot
            out = Path(args.plots)
            out.mkdir(parents=True, exist_ok=True)
            plot_loops(spec, corners, values, out, pyplot)
            plot_noise(spec, corners, out, pyplot)
            plot_corners(corners, values, out, pyplot)
            plot_calibration(spec, corners, out, pyplot)
            plot_closed_loop(spec, corners, out, pyplot)
            plot_spectrum(spec, corners, out, pyplot)
    except (DatasheetError, measure.MeasurementError, noise.NoiseError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if not args.table:
        print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
