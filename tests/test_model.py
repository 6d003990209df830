import math
from pathlib import Path

import numpy as np
import pytest

from inucap import loop, model, model_loop

ROOT = Path(__file__).resolve().parent.parent
SIZE = 4096
CYCLES = 101
RATE = SIZE * 40.0
WIDE = (0, RATE / 2)


def tone(amplitude, cycles=CYCLES, size=SIZE, phase=0.3):
    n = np.arange(size)
    return amplitude * np.sin(2 * np.pi * cycles * n / size + phase)


def test_snr_of_a_known_spur_and_harmonics_left_out():
    # a spur 60 dB down in the band, and a second harmonic only 40 dB down, which SNR leaves to THD
    record = tone(1.0) + tone(1e-3, cycles=150, phase=1.0) + tone(1e-2, cycles=2 * CYCLES)
    assert model.snr_db(record, CYCLES, sample_rate=RATE, band=WIDE) == pytest.approx(60.0, abs=0.01)
    assert model.sinad_db(record, CYCLES, sample_rate=RATE, band=WIDE) == pytest.approx(
        -10 * math.log10(1e-6 + 1e-4), abs=0.01)


def test_snr_is_not_spoiled_by_noise_out_of_band():
    # band-limited noise from 40 to 60 kHz, cut from a longer run, leaks 5 dB into the band through a
    # rectangular window
    rng = np.random.default_rng(5)
    longer = 8 * SIZE
    spectrum = np.fft.rfft(rng.normal(0, 1, longer))
    frequency = np.fft.rfftfreq(longer, 1 / RATE)
    spectrum[(frequency < 40e3) | (frequency > 60e3)] = 0
    out_of_band = np.fft.irfft(spectrum, longer)[:SIZE]
    record = tone(1.0) + 0.01 * out_of_band / np.std(out_of_band) + tone(1e-4, cycles=150)
    assert model.snr_db(record, CYCLES, sample_rate=RATE, band=(20, 20e3)) == pytest.approx(80.0, abs=0.1)


def test_snr_counts_only_the_band():
    record = tone(1.0) + tone(1e-3, cycles=150) + tone(1e-1, cycles=1500)
    assert model.snr_db(record, CYCLES, sample_rate=RATE, band=(0, 1000 * 40.0)) == pytest.approx(60.0, abs=0.01)


def test_thd_of_known_harmonics():
    record = tone(2.0) + tone(2e-3, cycles=2 * CYCLES) + tone(2e-4, cycles=3 * CYCLES, phase=2.0) + tone(1e-2, cycles=150)
    expected = 10 * math.log10((1e-3) ** 2 + (1e-4) ** 2)
    assert model.thd_dbc(record, CYCLES, sample_rate=RATE, band=WIDE) == pytest.approx(expected, abs=0.01)


def test_thd_stops_at_the_band_edge():
    record = tone(1.0) + tone(1e-3, cycles=2 * CYCLES) + tone(1e-1, cycles=5 * CYCLES)
    assert model.thd_dbc(record, CYCLES, sample_rate=SIZE * 1.0, band=(0, 4.5 * CYCLES)) == pytest.approx(-60.0, abs=0.01)


def test_amplitude_of_a_tone():
    assert model.amplitude(tone(0.75), CYCLES) == pytest.approx(0.75, rel=1e-9)


def test_chopped_gain_of_a_known_swing():
    step = 1.8 * 2 * 15 / 255
    assert model.chopped_gain_db(4 * step, -4 * step) == pytest.approx(20 * math.log10(8), abs=1e-9)
    assert model.chopped_gain_db(2 * step, -2 * step) == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_chopped_gain_of_the_wrong_sign_fails():
    step = 1.8 * 2 * 15 / 255
    with pytest.raises(model.ModelError, match="wrong way"):
        model.chopped_gain_db(-4 * step, 4 * step)


@pytest.mark.parametrize("high, low", [(float("nan"), -0.8), (0.8, float("inf"))])
def test_chopped_gain_of_a_garbled_value_fails(high, low):
    with pytest.raises(model.ModelError, match="not a number"):
        model.chopped_gain_db(high, low)


@pytest.mark.parametrize("record, cycles, message", [
    (np.array([0.0, 1.0]), 1, "no record"),
    (np.where(np.arange(SIZE) == 5, np.nan, tone(1.0)), CYCLES, "non-finite"),
    (tone(1.0), SIZE, "outside"),
    (np.zeros(SIZE), CYCLES, "no tone"),
])
def test_a_garbled_record_fails(record, cycles, message):
    with pytest.raises(model.ModelError, match=message):
        model.snr_db(record, cycles)


def test_table_of_the_model_is_read(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("frame code bank cal_done speaker demod_va vint\n0 128 9 1 0.5 0.25 -0.1\n1 127 9 1 0.4 0.2 0.1\n")
    table = model.read_table(path, 2)
    assert table[1, 4] == pytest.approx(0.4)


@pytest.mark.parametrize("text, message", [
    ("frame code bank cal_done speaker demod_va vint\n0 128 9 1 0.5 0.25 -0.1\n", "1 frames written, 2"),
    ("frame code bank cal_done speaker demod_va vint\n0 128 9 1 0.5 x -0.1\n1 127 9 1 0.4 0.2 0.1\n", "unreadable"),
    ("", "not a table"),
    ("frame code bank cal_done speaker demod_va vint\n0 128 9 1 nan 0.25 -0.1\n1 127 9 1 0.4 0.2 0.1\n", "non-finite"),
])
def test_a_short_or_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_table(path, 2)


def test_read_value_needs_exactly_one_number():
    assert model.read_value("ccca_gain: 2.5e4\n", "ccca_gain", "deck") == pytest.approx(2.5e4)
    with pytest.raises(model.ModelError, match="0 values"):
        model.read_value("other: 1\n", "ccca_gain", "deck")
    with pytest.raises(model.ModelError, match="reads"):
        model.read_value("ccca_gain: nope\n", "ccca_gain", "deck")


def test_loop_coefficients_are_those_of_the_deck():
    values = model_loop.read_deck((ROOT / "benches" / "classd_loop.spice").read_text())
    nominal = loop.NOMINAL
    assert values["a1"] == pytest.approx(nominal.integrator_feedforward, rel=1e-6)
    assert values["a2"] == pytest.approx(nominal.second_integrator, rel=1e-6)
    assert values["k_integral"] == pytest.approx(nominal.integral_gain, rel=1e-6)
    assert values["lowpass_resistance"] * values["lowpass_capacitance"] == pytest.approx(
        1 / (2 * math.pi * nominal.lowpass_frequency), rel=1e-6)


def test_a_loop_deck_with_another_equation_fails():
    text = (ROOT / "benches" / "classd_loop.spice").read_text().replace("v(second)+a0*v(direct)", "v(second)+a0*v(dac)")
    with pytest.raises(model_loop.LoopDeckError, match="bresonator"):
        model_loop.read_deck(text)


def test_a_loop_deck_without_a_coefficient_fails():
    text = (ROOT / "benches" / "classd_loop.spice").read_text().replace("f_pwm=4.992e6 ", "")
    with pytest.raises(model_loop.LoopDeckError, match="f_pwm"):
        model_loop.read_deck(text)
