import argparse
import math
import sys

import numpy as np

SAMPLE_RATE = 768e3
LEVELS = 256
MID_CODE = (LEVELS - 1) / 2
ORDER = 3
OUT_OF_BAND_GAIN = 2.0
BAND_EDGE = 20e3
DITHER_LSB = 0.125


class QuantizerOverload(ValueError):
    pass


def _butterworth_highpass_poles(order, cutoff):
    warped = math.tan((math.pi - cutoff) / 2)
    poles = []
    for k in range(order):
        analog = warped * np.exp(1j * math.pi * (2 * k + order + 1) / (2 * order))
        poles.append(-(1 + analog) / (1 - analog))
    return np.array(poles)


def _gain_at_nyquist(zeros, poles):
    return abs(np.prod(-1 - zeros) / np.prod(-1 - poles))


def design_ntf(oversampling=SAMPLE_RATE / (2 * BAND_EDGE), out_of_band_gain=OUT_OF_BAND_GAIN):
    """Zeros and poles of the third-order noise transfer function.

    The zeros are spread across the band for the least in-band noise. The poles are those of a
    Butterworth high-pass whose cutoff is searched until the gain at fs/2 equals out_of_band_gain.
    """
    band = math.pi / oversampling
    spread = math.sqrt(3 / 5) * band
    zeros = np.array([1.0, np.exp(1j * spread), np.exp(-1j * spread)])

    low, high = 1e-6, math.pi - 1e-6
    for _ in range(200):
        cutoff = (low + high) / 2
        if _gain_at_nyquist(zeros, _butterworth_highpass_poles(ORDER, cutoff)) < out_of_band_gain:
            low = cutoff
        else:
            high = cutoff
    poles = _butterworth_highpass_poles(ORDER, (low + high) / 2)
    return zeros, poles


def ntf_response(zeros, poles, frequency, sample_rate=SAMPLE_RATE):
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / sample_rate)
    numerator = np.prod([z - zero for zero in zeros], axis=0)
    denominator = np.prod([z - pole for pole in poles], axis=0)
    return numerator / denominator


def _validate_signal(signal):
    try:
        x = np.asarray(signal, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"modulator input is not numeric: {error}") from None
    if x.ndim != 1:
        raise ValueError(f"modulator input must be one-dimensional, got shape {x.shape}")
    if x.size == 0:
        raise ValueError("modulator input is empty")
    if not np.all(np.isfinite(x)):
        first = int(np.flatnonzero(~np.isfinite(x))[0])
        raise ValueError(f"modulator input has a non-finite value at sample {first}")
    if np.max(np.abs(x)) > 1.0:
        first = int(np.flatnonzero(np.abs(x) > 1.0)[0])
        raise ValueError(f"modulator input exceeds full scale (+-1) at sample {first}: {x[first]:.6g}")
    return x


def modulate(signal, seed, dither_lsb=DITHER_LSB, ntf=None):
    """Codes 0..255 for a signal in full-scale units (+-1 maps to codes 0 and 255).

    Raises QuantizerOverload where the quantizer input leaves the code range, instead of clipping.
    """
    x = _validate_signal(signal)
    zeros, poles = design_ntf() if ntf is None else ntf
    numerator = np.real(np.poly(zeros))
    denominator = np.real(np.poly(poles))
    feedforward = numerator[1:] - denominator[1:]
    feedback = denominator[1:]

    rng = np.random.default_rng(seed)
    dither = rng.uniform(-dither_lsb, dither_lsb, x.size)
    target = x * MID_CODE + MID_CODE

    # error feedback: shaped is (NTF - 1) applied to the quantizer error
    c1, c2, c3 = (float(value) for value in feedforward)
    d1, d2, d3 = (float(value) for value in feedback)
    e1 = e2 = e3 = 0.0
    f1 = f2 = f3 = 0.0
    top = LEVELS - 0.5
    codes = np.empty(x.size, dtype=np.int64)
    for n, (wanted_code, noise) in enumerate(zip(target.tolist(), dither.tolist())):
        shaped = c1 * e1 + c2 * e2 + c3 * e3 - d1 * f1 - d2 * f2 - d3 * f3
        wanted = wanted_code + shaped
        level = wanted + noise
        if level < -0.5 or level > top:
            raise QuantizerOverload(
                f"quantizer overload at sample {n}: input {level:.2f} outside 0..{LEVELS - 1} "
                f"(signal {x[n]:.4f} of full scale)"
            )
        code = math.floor(level + 0.5)
        codes[n] = code
        e1, e2, e3 = code - wanted, e1, e2
        f1, f2, f3 = shaped, f1, f2
    return codes


def coherent_cycles(frequency, samples, sample_rate=SAMPLE_RATE):
    """Whole number of periods in the record nearest frequency and prime to the record length."""
    if samples < 8:
        raise ValueError(f"record of {samples} samples is too short for a tone")
    wanted = frequency * samples / sample_rate
    if not 0 < wanted < samples / 2:
        raise ValueError(f"tone at {frequency:g} Hz is not between 0 and fs/2 for this record")
    nearest = max(1, int(round(wanted)))
    for offset in range(samples):
        for cycles in sorted({nearest - offset, nearest + offset}, key=lambda c: (abs(c - wanted), c)):
            if 1 <= cycles < samples / 2 and math.gcd(cycles, samples) == 1:
                return cycles
    raise ValueError(f"no coherent tone near {frequency:g} Hz in {samples} samples")


def tone(level_dbfs, frequency, samples, sample_rate=SAMPLE_RATE, phase=0.0):
    """Coherent sine at level_dbfs. Returns the samples, the tone's frequency and its cycles."""
    cycles = coherent_cycles(frequency, samples, sample_rate)
    amplitude = 10 ** (level_dbfs / 20)
    n = np.arange(samples)
    signal = amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)
    return signal, cycles * sample_rate / samples, cycles


def code_values(codes):
    codes = np.asarray(codes)
    if codes.size == 0 or codes.min() < 0 or codes.max() > LEVELS - 1:
        raise ValueError("codes must be a non-empty array within 0..255")
    return (codes - MID_CODE) / MID_CODE


def sqnr_db(codes, cycles, sample_rate=SAMPLE_RATE, band=(20.0, BAND_EDGE)):
    """In-band SQNR of a coherent record whose tone has the given whole number of cycles."""
    values = code_values(codes)
    spectrum = np.abs(np.fft.rfft(values)) ** 2
    frequency = np.fft.rfftfreq(values.size, 1 / sample_rate)
    in_band = (frequency >= band[0]) & (frequency <= band[1])
    if not 0 < cycles < spectrum.size - 1:
        raise ValueError(f"tone bin {cycles} is outside the record's spectrum")
    in_band[cycles] = False
    return 10 * np.log10(spectrum[cycles] / spectrum[in_band].sum())


def write_readmemh(codes, path):
    with open(path, "w") as handle:
        handle.writelines(f"{int(code):02x}\n" for code in codes)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m inucap.dsm",
        description="Seeded third-order 8-bit DSM tone, one hex code a line for $readmemh.",
    )
    parser.add_argument("--level-dbfs", type=float, required=True)
    parser.add_argument("--freq", type=float, required=True, help="moved to the nearest coherent bin")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--fs", type=float, default=SAMPLE_RATE)
    args = parser.parse_args(argv)

    if args.samples <= 0:
        parser.error(f"--samples must be positive, got {args.samples}")
    if args.level_dbfs > 0:
        parser.error(f"--level-dbfs must not exceed 0, got {args.level_dbfs:g}")
    try:
        signal, frequency, cycles = tone(args.level_dbfs, args.freq, args.samples, args.fs)
        codes = modulate(signal, args.seed)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    write_readmemh(codes, args.out)
    print(f"frequency {frequency:.6f} Hz ({cycles} periods in {args.samples} samples at {args.fs:g} Hz)")
    print(f"SQNR {sqnr_db(codes, cycles, args.fs):.1f} dB from 20 Hz to {BAND_EDGE / 1e3:g} kHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
