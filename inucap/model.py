"""Parameters of the real-number model from block simulations at one corner, then its figures.

Run by signoff's command bench `model`, or by the make targets for long records with --study.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from inucap import dsm, noise

MCLK = 49.92e6
FRAME_RATE = MCLK / 65
BAND = (20.0, 20e3)
VREF = 1.8
DAC_TO_SPEAKER = 255 / 128
GAIN_CODES = (135, 120)
TONE_LEVEL_DBFS = -1.0
TONE_HZ = 1e3
RECORD = 2**15
LEAD = 6000
HARMONICS = range(2, 20)
GUARD = 4
ARRAY_SEEDS = (1, 2, 3)
GROUPS = [f"dac_{side}{bit}" for side in "pn" for bit in range(8)] + ["vref_p", "vref_n", "fb_p", "fb_n", "f_p", "f_n",
                                                                       "total_p", "total_n"]
SOURCES = ("rtl/inucap_logic.sv", "model/inucap_model.sv", "model/classd_loop_model.sv", "model/model_tb.sv")
CORES = 3


class ModelError(RuntimeError):
    pass


# measurements on a coherent record

def _record(values, cycles):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 16:
        raise ModelError(f"a record of shape {values.shape} is no record")
    if not np.all(np.isfinite(values)):
        raise ModelError("the record has a non-finite sample")
    if not GUARD < cycles < values.size // 2 - GUARD:
        raise ModelError(f"tone bin {cycles} is outside the record's spectrum")
    return values


def blackman_harris(size):
    k = np.arange(size)
    return (0.35875 - 0.48829 * np.cos(2 * np.pi * k / size) + 0.14128 * np.cos(4 * np.pi * k / size)
            - 0.01168 * np.cos(6 * np.pi * k / size))


def spectrum(values, cycles, sample_rate=FRAME_RATE):
    """Power spectrum through a Blackman-Harris window.

    A rectangular window leaks the out-of-band noise of the modulator, which the speaker carries up
    to the LC's peak near 100 kHz, into the band at about -140 dBc per Hz, so the record is windowed
    even though the tone is coherent.
    """
    values = _record(values, cycles)
    power = np.abs(np.fft.rfft((values - values.mean()) * blackman_harris(values.size))) ** 2
    frequency = np.fft.rfftfreq(values.size, 1 / sample_rate)
    if power[cycles] <= 0:
        raise ModelError("the record holds no tone")
    return power, frequency


def write_spectrum(values, cycles, path, sample_rate=FRAME_RATE):
    """Spectrum against the tone's peak bin in dB, for the datasheet."""
    power, frequency = spectrum(values, cycles, sample_rate)
    relative = 10 * np.log10(np.maximum(power, 1e-300) / power[cycles])
    np.savetxt(path, np.column_stack([frequency, relative]), fmt="%.6e", header="frequency db_to_tone", comments="")


def _lobe(index, size):
    return slice(max(index - GUARD, 0), min(index + GUARD + 1, size))


def _harmonic_bins(cycles, frequency, band, harmonics):
    return [cycles * order for order in harmonics if cycles * order + GUARD < frequency.size
            and frequency[cycles * order] <= band[1]]


def snr_db(values, cycles, sample_rate=FRAME_RATE, band=BAND, harmonics=HARMONICS):
    """Tone over the rest of the band less its harmonics, from a coherent record."""
    power, frequency = spectrum(values, cycles, sample_rate)
    in_band = (frequency >= band[0]) & (frequency <= band[1])
    for index in [cycles, *_harmonic_bins(cycles, frequency, band, harmonics)]:
        in_band[_lobe(index, power.size)] = False
    if not in_band.any():
        raise ModelError("no bin in the band")
    return 10 * math.log10(power[_lobe(cycles, power.size)].sum() / power[in_band].sum())


def sinad_db(values, cycles, sample_rate=FRAME_RATE, band=BAND):
    return snr_db(values, cycles, sample_rate, band, harmonics=())


def thd_dbc(values, cycles, sample_rate=FRAME_RATE, band=BAND, harmonics=HARMONICS):
    """Harmonics that fall in the band, over the tone."""
    power, frequency = spectrum(values, cycles, sample_rate)
    bins = _harmonic_bins(cycles, frequency, band, harmonics)
    if not bins:
        raise ModelError("no harmonic falls in the band")
    harmonic = sum(power[_lobe(index, power.size)].sum() for index in bins)
    return 10 * math.log10(harmonic / power[_lobe(cycles, power.size)].sum())


def amplitude(values, cycles):
    values = _record(values, cycles)
    return 2 * abs(np.fft.rfft(values)[cycles]) / values.size


def chopped_gain_db(high, low, codes=GAIN_CODES, vref=VREF):
    """Chopped gain from the demodulated V_A at two codes, against their DAC step."""
    step = vref * 2 * (codes[0] - codes[1]) / 255
    for name, value in (("high", high), ("low", low)):
        if not math.isfinite(value):
            raise ModelError(f"the {name} code's V_A is not a number")
    swing = high - low
    if swing <= 0:
        raise ModelError(f"V_A moves by {swing:.4g} V between the codes, the wrong way or not at all")
    return 20 * math.log10(swing / step)


# block simulations

def run_ngspice(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", log):
        raise ModelError(f"ngspice failed on {path.name}; see {path.with_suffix('.log')}")
    return log


def read_value(log, name, source):
    matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*[:=]\s*(\S+)\s*$", log)
    if len(matches) != 1:
        raise ModelError(f"{source}: {len(matches)} values of {name} printed, one expected")
    try:
        value = float(matches[0])
    except ValueError:
        raise ModelError(f"{source}: {name} reads {matches[0]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{source}: {name} is {value}")
    return value


class Corner:
    def __init__(self, root, folder, header, netlist):
        self.root = Path(root)
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist

    def deck(self, bench, header=None):
        text = (self.root / "benches" / bench).read_text()
        title, body = text.split("\n", 1)
        body = body.replace("../spice/inucap_core.spice", str(self.root / "spice" / "inucap_core.spice"))
        body = body.replace(".include classd_loop.spice", f".include {self.root / 'benches' / 'classd_loop.spice'}")
        body = body.replace(".include cal_core.spice", f".include {self.root / 'benches' / 'cal_core.spice'}")
        body = body.replace("$ROOT", str(self.root))
        if ".control" in body and "num_threads" not in body:
            body = body.replace(".control", ".control\nset num_threads=1", 1)
        return f"{title}\n{header or self.header}\n.include {self.netlist}\n{body}"

    def simulate(self, name, bench, header=None):
        return run_ngspice(name, self.deck(bench, header), self.folder)

    def gain(self):
        return read_value(self.simulate("gain", "gain.sp"), "chopped_db", "gain.sp")

    def ccca(self):
        log = self.simulate("ccca", "model_ccca.sp")
        return {name: read_value(log, name, "model_ccca.sp") for name in ("ccca_gain", "ccca_tau_ns", "va_limit")}

    def integrator(self):
        log = self.simulate("integrator_tau", "integrator_tau.sp")
        taus = {code: read_value(log, f"tau_code{code}_us", "integrator_tau.sp") * 1e-6 for code in (0, 1, 14, 15)}
        codes = np.array(list(taus))
        slope, intercept = np.polyfit(codes, np.array(list(taus.values())), 1)
        worst = max(abs(intercept + slope * code - tau) / tau for code, tau in taus.items())
        if slope <= 0 or worst > 0.02:
            raise ModelError(f"the bank is not linear in its code: step {slope:.4g} s, {100 * worst:.2f} % off a line")
        return {"tau_fixed": intercept, "tau_step": slope}

    def comparator(self):
        return read_value(self.simulate("comparator", "comparator.sp"), "trip_error_pct", "comparator.sp")

    def array(self, seed):
        header = re.sub(r"MC_MM_SWITCH=\d", "MC_MM_SWITCH=1", self.header)
        header = re.sub(r"(?m)^\.option seed=\d+.*$", "", header) + f"\n.option seed={seed}\n"
        log = self.simulate(f"array_{seed}", "model_array.sp", header)
        values = {name: read_value(log, f"{name}_ff", "model_array.sp") for name in GROUPS}
        for side in "pn":
            for bit in range(8):
                values[f"dac_{side}{bit}"] -= values[f"vref_{side}"]
        return {name: abs(value) for name, value in values.items()}

    def noise_density(self):
        folder = self.folder / "noise"
        folder.mkdir(exist_ok=True)
        netlists = [self.netlist, str(self.root / "spice" / "inucap_core.spice")]
        try:
            total, _, negative = noise.estimate(folder, self.header, netlists)
        except noise.NoiseError as error:
            raise ModelError(f"noise: {error}") from None
        if negative or not total > 0:
            raise ModelError("the noise estimate has a negative or zero power")
        return math.sqrt(total / (BAND[1] - BAND[0])), math.sqrt(total)


def array_units(values):
    """Every group in units of the mean bit-7 unit of both sides, and the summing nodes' other capacitance."""
    unit = (values["dac_p7"] + values["dac_n7"]) / 256
    units = {name: value / unit for name, value in values.items()}
    for side in "pn":
        known = sum(units[f"dac_{side}{bit}"] for bit in range(8)) + units[f"fb_{side}"] + units[f"f_{side}"] + units[f"vref_{side}"]
        units[f"parasitic_{side}"] = units[f"total_{side}"] - known
        if units[f"parasitic_{side}"] < 0:
            raise ModelError(f"the {side} summing node's total is below the sum of its groups")
    return unit * 1e-15, units


# the model

def model_values(units, unit, ccca, integrator, trip_pct, density, vdd, tau_scale=1.0, seed=1):
    threshold_ratio = 0.6215
    ramp = 0.965 * vdd / 1.8
    values = {
        "TAU_SCALE": tau_scale,
        "CMP_OFFSET": trip_pct / 100 * threshold_ratio * ramp,
        "UNIT": unit,
        "FB_P": units["fb_p"], "FB_N": units["fb_n"], "F_P": units["f_p"], "F_N": units["f_n"],
        "SUM_PARASITIC": (units["parasitic_p"] + units["parasitic_n"]) / 2,
        "CCCA_GAIN": ccca["ccca_gain"],
        "CCCA_TAU": ccca["ccca_tau_ns"] * 1e-9,
        "VA_LIMIT": ccca["va_limit"],
        "TAU_FIXED": integrator["tau_fixed"],
        "TAU_STEP": integrator["tau_step"],
        "RAMP": ramp,
        "THRESHOLD_RATIO": threshold_ratio,
        "NOISE_DENSITY": density,
    }
    for side in "PN":
        for bit in range(8):
            values[f"DAC_{side}{bit}"] = units[f"dac_{side.lower()}{bit}"]
    lines = [f"    .{name}({float(value)!r})," for name, value in values.items()] + [f"    .SEED({int(seed)})"]
    return "\n".join(lines) + "\n"


def compile_model(root, folder, values_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_values.svh").write_text(values_text)
    generated = subprocess.run([sys.executable, "-m", "inucap.model_loop", "--deck", str(root / "benches" / "classd_loop.spice"),
                                "--out", str(folder / "loop.svh")], capture_output=True, text=True, cwd=root)
    if generated.returncode != 0:
        raise ModelError(f"loop coefficients: {generated.stderr.strip()}")
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "1",
               f"+incdir+{folder}", '-DMODEL_VALUES="model_values.svh"', "--Mdir", str(folder / "obj"),
               "--top-module", "model_tb", "-o", "model_tb", *(str(root / source) for source in SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=root)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = (folder / "obj" / "model_tb").resolve()
    if done.returncode != 0 or not binary.exists():
        raise ModelError(f"Verilator failed; see {folder / 'verilator.log'}")
    return binary


def run_model(binary, codes, folder, name, open_loop=False, waves_frames=0):
    codes_path = folder / f"{name}.hex"
    dsm.write_readmemh(codes, codes_path)
    out = (folder / f"{name}.txt").resolve()
    arguments = [str(binary), f"+codes={codes_path.resolve()}", f"+frames={len(codes)}", f"+out={out}"]
    if open_loop:
        arguments.append("+open_loop")
    if waves_frames:
        arguments += [f"+waves={folder / (name + '_waves.txt')}", f"+waves_frames={waves_frames}"]
    start = time.monotonic()
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    seconds = time.monotonic() - start
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish" not in done.stdout + done.stderr:
        raise ModelError(f"the model failed on {name}; see {folder / (name + '.log')}")
    table = read_table(out, len(codes))
    return table, seconds


def read_table(path, frames):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["frame", "code", "bank", "cal_done", "speaker", "demod_va", "vint"]:
        raise ModelError(f"{path}: not a table of the model")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: unreadable number") from None
    if table.ndim != 2 or table.shape[0] != frames or table.shape[1] != 7:
        raise ModelError(f"{path}: {table.shape[0] if table.ndim == 2 else 0} frames written, {frames} expected")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: non-finite value")
    return table


def tone_codes(level_dbfs, frequency, record=RECORD, lead=LEAD, seed=1):
    """A coherent tone over the record, continued over a lead-in, through the modulator."""
    _, actual, cycles = dsm.tone(level_dbfs, frequency, record)
    n = np.arange(-lead, record)
    signal = 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * cycles * n / record)
    return dsm.modulate(signal, seed), actual, cycles


def model_gain(binary, folder, frames=40):
    codes = np.array([GAIN_CODES[0]] * frames + [GAIN_CODES[1]] * frames)
    table, _ = run_model(binary, codes, folder, "gain", open_loop=True)
    if not np.all(table[12:, 3] == 1):
        raise ModelError("the model's calibration did not end within 12 frames")

    # the code column holds the code of the next frame, and V_A settles within the frame after a step
    demod = table[:, 5]
    high = demod[16:frames - 2].mean()
    low = demod[frames + 2:].mean()
    return chopped_gain_db(high, low), high, low


def closed_loop(binary, folder, name, level_dbfs=TONE_LEVEL_DBFS, frequency=TONE_HZ, record=RECORD, waves_frames=0):
    codes, actual, cycles = tone_codes(level_dbfs, frequency, record)
    table, seconds = run_model(binary, codes, folder, name, waves_frames=waves_frames)
    speaker = table[-record:, 4]
    return {"speaker": speaker, "cycles": cycles, "frequency": actual, "seconds": seconds, "bank": int(table[-1, 2]),
            "codes": codes[-record:]}


def measure(root, folder, header, netlist):
    corner = Corner(root, folder, header, netlist)
    jobs = {"gain": corner.gain, "ccca": corner.ccca, "integrator": corner.integrator, "comparator": corner.comparator,
            "noise": corner.noise_density}
    jobs |= {f"array_{seed}": (lambda seed=seed: corner.array(seed)) for seed in ARRAY_SEEDS}
    with ThreadPoolExecutor(CORES) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--root", default=os.getcwd())
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"Error: {missing} is not set; this runs under signoff's command bench", file=sys.stderr)
        return 2
    root = Path(args.root).resolve()

    try:
        blocks = measure(root, folder, header, netlist)
        density, inband = blocks["noise"]
        print(f"transistors: chopped gain {blocks['gain']:.4f} dB, CCCA gain {blocks['ccca']['ccca_gain']:.4g}, "
              f"settling {blocks['ccca']['ccca_tau_ns']:.3f} ns, V_A limit {blocks['ccca']['va_limit']:.3f} V")
        print(f"transistors: integrator {1e6 * blocks['integrator']['tau_fixed']:.4f} us at code 0, "
              f"{1e9 * blocks['integrator']['tau_step']:.2f} ns a code, comparator trip {blocks['comparator']:+.3f} %")
        print(f"transistors: noise {1e6 * inband:.3f} uVrms in band, {1e9 * density:.2f} nV per root Hz")

        builds = {}
        for seed in ARRAY_SEEDS:
            unit, units = array_units(blocks[f"array_{seed}"])
            print(f"array seed {seed}: unit {1e15 * unit:.3f} fF, " + ", ".join(
                f"{name} {units[name]:.4f}" for name in ("dac_p7", "dac_n7", "dac_p0", "dac_n0", "fb_p", "fb_n", "f_p",
                                                         "f_n", "parasitic_p", "parasitic_n")))
            builds[seed] = model_values(units, unit, blocks["ccca"], blocks["integrator"], blocks["comparator"],
                                        density, vdd, seed=seed)

        with ThreadPoolExecutor(CORES) as pool:
            binaries = dict(zip(ARRAY_SEEDS, pool.map(
                lambda item: compile_model(root, folder / f"model_{item[0]}", item[1]), builds.items())))

        first = ARRAY_SEEDS[0]
        gain_model, _, _ = model_gain(binaries[first], folder / f"model_{first}")
        with ThreadPoolExecutor(CORES) as pool:
            runs = list(pool.map(lambda seed: closed_loop(binaries[seed], folder / f"model_{seed}", "tone",
                                                          waves_frames=200 if seed == first else 0), ARRAY_SEEDS))

        noisy = runs[0]
        snr = snr_db(noisy["speaker"], noisy["cycles"])
        thds = [thd_dbc(run["speaker"], run["cycles"]) for run in runs]
        expected = 10 ** (TONE_LEVEL_DBFS / 20) * VREF * DAC_TO_SPEAKER
        tau = blocks["integrator"]["tau_fixed"] + blocks["integrator"]["tau_step"] * noisy["bank"]
        print(f"model: chopped gain {gain_model:.4f} dB, bank code {noisy['bank']} after calibration, "
              f"{1e6 * tau:.4f} us through R_in")
        print(f"model: tone {noisy['frequency']:.2f} Hz, {amplitude(noisy['speaker'], noisy['cycles']):.5f} V at the speaker "
              f"against {expected:.5f} V, modulator alone {dsm.sqnr_db(noisy['codes'], noisy['cycles']):.2f} dB")
        print(f"model: one record of {RECORD + LEAD} frames ran in {noisy['seconds']:.2f} s")
        print("model: SINAD " + ", ".join(f"{sinad_db(run['speaker'], run['cycles']):.2f}" for run in runs) +
              " dB and THD " + ", ".join(f"{value:.2f}" for value in thds) + " dBc for the array's seeds " +
              ", ".join(str(seed) for seed in ARRAY_SEEDS))
        write_spectrum(noisy["speaker"], noisy["cycles"], folder / "model_spectrum.dat")
        print(f"snr_db = {snr:.3f}")
        print(f"gain_delta_db = {gain_model - blocks['gain']:.4f}")
        print(f"thd_dbc = {max(thds):.3f}")
    except (ModelError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
