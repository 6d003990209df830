import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inucap import dsm

ROOT = Path(__file__).resolve().parents[1]


def test_ntf_out_of_band_gain_is_two_at_half_fs():
    zeros, poles = dsm.design_ntf()
    frequency = np.linspace(0, dsm.SAMPLE_RATE / 2, 4001)
    gain = np.abs(dsm.ntf_response(zeros, poles, frequency))
    assert gain.max() == pytest.approx(2.0, abs=1e-6)
    assert gain[-1] == pytest.approx(2.0, abs=1e-6)
    assert np.all(np.abs(poles) < 1)


def test_sqnr_at_minus_one_dbfs_1khz():
    # seeds 1 to 8 give 109.4 to 110.2 dB with 65536 samples
    signal, frequency, cycles = dsm.tone(-1, 1e3, 65536)
    codes = dsm.modulate(signal, seed=1)
    assert frequency == pytest.approx(996.09375)
    assert 107.0 <= dsm.sqnr_db(codes, cycles) <= 112.0


def test_codes_follow_the_signal_not_its_double_or_inverse():
    signal, _, cycles = dsm.tone(-6, 1e3, 4096)
    codes = dsm.modulate(signal, seed=3)
    values = dsm.code_values(codes)
    spectrum = np.fft.rfft(values) / (values.size / 2)
    reference = np.fft.rfft(signal) / (signal.size / 2)
    assert abs(spectrum[cycles]) == pytest.approx(10 ** (-6 / 20), rel=1e-3)
    assert np.angle(spectrum[cycles] / reference[cycles]) == pytest.approx(0, abs=1e-3)
    assert codes.min() >= 0 and codes.max() <= 255


def test_tone_is_coherent():
    samples = 65536
    signal, frequency, cycles = dsm.tone(-1, 20e3, samples)
    assert cycles == 1707
    assert frequency == pytest.approx(cycles * dsm.SAMPLE_RATE / samples)
    assert np.gcd(cycles, samples) == 1
    spectrum = np.abs(np.fft.rfft(signal))
    leakage = np.delete(spectrum, cycles).max() / spectrum[cycles]
    assert leakage < 1e-9


def test_coherent_cycles_skips_a_common_factor():
    # 20 and 21 share a factor with 768, so 19 is the nearest count prime to it
    assert dsm.coherent_cycles(20e3, 768) == 19
    with pytest.raises(ValueError, match="between 0 and fs/2"):
        dsm.coherent_cycles(500e3, 768)


def test_same_seed_same_codes():
    signal, _, _ = dsm.tone(-1, 5e3, 2048)
    first = dsm.modulate(signal, seed=7)
    assert np.array_equal(first, dsm.modulate(signal, seed=7))
    assert not np.array_equal(first, dsm.modulate(signal, seed=8))


@pytest.mark.parametrize(
    "signal, message",
    [
        ([], "empty"),
        (["a", "b"], "not numeric"),
        ([0.1, float("nan")], "non-finite"),
        ([[0.1, 0.2]], "one-dimensional"),
        ([0.5, 1.2], "exceeds full scale"),
    ],
)
def test_missing_or_garbled_input_fails(signal, message):
    with pytest.raises(ValueError, match=message):
        dsm.modulate(signal, seed=1)


def test_overload_is_reported_not_clipped():
    signal, _, _ = dsm.tone(0, 1e3, 4096)
    with pytest.raises(dsm.QuantizerOverload, match="quantizer overload at sample"):
        dsm.modulate(signal, seed=1)
    # a DC input just under full scale overloads once the shaped error builds up
    with pytest.raises(dsm.QuantizerOverload, match="signal 0.9980"):
        dsm.modulate(np.full(4096, 0.998), seed=1)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "inucap.dsm", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def test_cli_writes_readmemh(tmp_path):
    out = tmp_path / "codes.hex"
    result = run_cli("--level-dbfs", "-1", "--freq", "20e3", "--samples", "768", "--seed", "5", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert "frequency 19000.000000 Hz (19 periods in 768 samples" in result.stdout
    lines = out.read_text().splitlines()
    assert len(lines) == 768
    assert all(len(line) == 2 for line in lines)
    codes = np.array([int(line, 16) for line in lines])
    signal, _, _ = dsm.tone(-1, 20e3, 768)
    assert np.array_equal(codes, dsm.modulate(signal, seed=5))


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--level-dbfs", "-1", "--freq", "1e3", "--samples", "64", "--out", "x.hex"], "--seed"),
        (["--level-dbfs", "-1", "--freq", "1k", "--samples", "64", "--seed", "1", "--out", "x.hex"], "invalid float"),
        (["--level-dbfs", "-1", "--freq", "1e3", "--samples", "0", "--seed", "1", "--out", "x.hex"], "positive"),
    ],
)
def test_cli_rejects_missing_or_garbled_arguments(arguments, message, tmp_path):
    result = run_cli(*[str(tmp_path / a) if a == "x.hex" else a for a in arguments])
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "x.hex").exists()


def test_cli_reports_overload(tmp_path):
    out = tmp_path / "codes.hex"
    result = run_cli("--level-dbfs", "0", "--freq", "1e3", "--samples", "4096", "--seed", "1", "--out", str(out))
    assert result.returncode == 1
    assert "quantizer overload" in result.stderr
    assert not out.exists()
