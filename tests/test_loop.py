import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from inucap import loop, measure

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "classd_loop.spice"


def integrator(frequency, crossover, delay=0.0, sign=1):
    s = 2j * np.pi * frequency
    return sign * 2 * np.pi * crossover / s * np.exp(-s * delay)


def test_single_integrator_crosses_where_it_must():
    grid = loop.frequency_grid()
    result = loop.margins(grid, integrator(grid, 150e3))
    assert result["crossover_hz"] == pytest.approx(150e3, rel=1e-3)
    assert result["phase_margin_deg"] == pytest.approx(90, abs=0.1)
    assert result["gain_margin_db"] == math.inf
    assert result["gain_reduction_margin_db"] == math.inf


def test_ip_integrator_crosses_at_313_khz():
    grid = loop.frequency_grid()
    gain = loop.ip_constant() / (2j * np.pi * grid)
    crossover = loop.margins(grid, gain)["crossover_hz"]
    assert crossover == pytest.approx(4 * 64 / 65 / (2 * math.pi * 2e-6), rel=1e-3)
    assert 310e3 < crossover < 317e3


@pytest.mark.parametrize("sign, margin", [(1, 90 - 360 * 150e3 * 400e-9), (-1, -90 - 360 * 150e3 * 400e-9)])
def test_margins_of_both_signs_of_a_delayed_integrator(sign, margin):
    grid = loop.frequency_grid(20000)
    result = loop.margins(grid, integrator(grid, 150e3, delay=400e-9, sign=sign))
    assert result["crossover_hz"] == pytest.approx(150e3, rel=1e-3)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


def test_margins_reject_a_gain_that_never_falls_through_one():
    grid = loop.frequency_grid()
    with pytest.raises(ValueError, match="does not fall through one"):
        loop.margins(grid, 1e9 / (2j * np.pi * grid))


def test_nominal_loop():
    result = loop.analyse()
    assert 250e3 < result["crossover_hz"] < 320e3
    assert 52 < result["phase_margin_deg"] < 62
    assert result["gain_margin_db"] > 15
    assert result["gain_reduction_margin_db"] == math.inf
    assert result["gain_20k_db"] > 27
    assert result["stable"]


def test_margin_across_the_lc_spread():
    margins = {(lc_scale, tau): result["phase_margin_deg"] for lc_scale, tau, result in loop.corner_cases()}
    assert min(margins.values()) > 30
    assert min(margins, key=margins.get)[0] == pytest.approx(1 - loop.LC_SPREAD)
    for lc_scale, tau, result in loop.corner_cases():
        assert result["gain_margin_db"] > 10, (lc_scale, tau)
        assert result["gain_20k_db"] > 27, (lc_scale, tau)


@pytest.mark.xfail(strict=True, reason="the step overshoots by 64 to 115 % across the LC spread; a loop that "
                   "keeps 20 % leaves the PWM no headroom for the -1 dBFS tone near 20 kHz (design notes)")
def test_step_overshoot_across_the_lc_spread():
    for lc_scale in (1.0, 1 - loop.LC_SPREAD, 1 + loop.LC_SPREAD):
        assert loop.overshoot(loop.LinearLoop(lc_scale=lc_scale)) <= 0.2, lc_scale


def test_pwm_headroom_of_the_tone_at_nominal():
    for tau_scale in (1.0, 1 - loop.TAU_SPREAD, 1 + loop.TAU_SPREAD):
        assert loop.swing_at_level(-1, tau=loop.TAU * tau_scale)["headroom_v"] > 0, tau_scale


def test_swapped_ip_sign_is_caught():
    # the margins of the swapped loop look healthy because b0 sets the crossover, so the poles decide
    assert loop.LinearLoop(ip_sign=1).stable()
    assert not loop.LinearLoop(ip_sign=-1).stable()
    assert not loop.analyse(ip_sign=-1)["stable"]
    with pytest.raises(ValueError, match="unstable"):
        loop.LinearLoop(ip_sign=-1).step_response([1e-6])


def test_every_lc_and_tau_case_is_stable():
    for lc_scale, tau, result in loop.corner_cases():
        assert result["stable"], (lc_scale, tau)


def test_dc_response_to_a_constant_code():
    model = loop.LinearLoop()
    codes = np.full(512, 200)
    response = loop.code_response(codes, model)
    speaker = loop.DAC_TO_SPEAKER * loop.VREF * (2 * 200 - 255) / 255
    assert np.allclose(response["speaker"], speaker, rtol=1e-6)
    assert np.allclose(response["vint"], 0, atol=1e-6)
    params = loop.NOMINAL
    bridge = speaker * (params.load + 2 * params.switch_resistance) / params.load
    assert np.allclose(response["modulation"], bridge / params.pwm_gain, rtol=1e-6)


def test_a0_alone_brings_the_speaker_to_its_target_at_dc():
    model = loop.LinearLoop()
    assert loop.NOMINAL.input_gain == pytest.approx(2.45)
    assert model.direct_gain(0.01) == pytest.approx(1.0, abs=1e-6)
    # second-order low-pass: -90 degrees and a gain of Q at its corner
    corner = model.input_filter(110e3)
    assert abs(corner) == pytest.approx(2.45 * 0.8, rel=1e-3)
    assert np.degrees(np.angle(corner)) == pytest.approx(-90, abs=0.1)


def test_a0_flattens_the_tone():
    model = loop.LinearLoop()
    assert loop.TONE_FREQUENCY == pytest.approx(19948.05, abs=0.01)
    assert abs(20 * np.log10(abs(model.closed_loop_gain(loop.TONE_FREQUENCY)))) < 0.02
    assert model.stable()

    # without a0 the loop reads about +0.78 dB at the tone
    model.set_input_path([0.0], [1.0])
    assert 20 * np.log10(abs(model.closed_loop_gain(loop.TONE_FREQUENCY))) == pytest.approx(0.78, abs=0.05)


@pytest.mark.parametrize("scale, error_db", [(2, -0.85), (-1, 1.52), (0.5, 0.39)])
def test_a_wrong_a0_moves_the_tone(scale, error_db):
    model = loop.LinearLoop()
    model.set_input_path(scale * model.input_num, model.input_den)
    assert model.direct_gain(0.01).real == pytest.approx(scale, rel=1e-6)
    assert 20 * np.log10(abs(model.closed_loop_gain(loop.TONE_FREQUENCY))) == pytest.approx(error_db, abs=0.02)


def test_swing_of_the_tone_at_nominal():
    swing = loop.swing_at_level(-1)
    assert swing["frequency_hz"] == pytest.approx(loop.TONE_FREQUENCY)
    assert 0.4 < swing["vint_peak_v"] < 1.0
    assert 0 < swing["headroom_v"] < 0.1


def test_overshoot_of_known_responses():
    class Response:
        def __init__(self, function):
            self.function = function

        def step_response(self, time):
            return self.function(np.asarray(time))

    # second order, damping 0.5: exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3 %
    zeta, natural = 0.5, 2 * np.pi * 100e3
    damped = natural * np.sqrt(1 - zeta**2)
    second = Response(lambda t: 1 - np.exp(-zeta * natural * t) * (np.cos(damped * t) + zeta / np.sqrt(1 - zeta**2)
                                                                  * np.sin(damped * t)))
    assert loop.overshoot(second) == pytest.approx(0.163, abs=0.002)
    assert loop.overshoot(Response(lambda t: 1 - np.exp(-t / 1e-6))) == 0
    assert loop.overshoot(Response(lambda t: 2 - np.exp(-t / 1e-6))) == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(ValueError, match="not finite"):
        loop.overshoot(Response(lambda t: np.full(t.shape, np.nan)))


def test_settling_of_a_known_first_order_loop():
    class FirstOrder:
        def __init__(self, tau):
            self.tau = tau

        def step_response(self, time):
            return 1 - np.exp(-np.asarray(time) / self.tau)

    assert loop.settling_frames(FirstOrder(1e-6)) == pytest.approx(math.log(1e3) * 1e-6 * 768e3, rel=1e-2)
    assert loop.settling_frames(FirstOrder(1e-3)) == math.inf


STANDIN = """classd_loop step with an ideal IP
.include {deck}
Vdac dac 0 PWL(0 0 5u 0 5.01u 0.18)
Venable enable 0 PWL(0 0 2u 0 2.001u {enable})
Bip 0 ipstate I={{{sign}*(64/65)/2e-6*((255/32)*v(dac)-4*v(outp,outn))}}
Cip ipstate 0 1 IC=0
Evint_p vint_p 0 VOL={{0.9+0.5*v(ipstate)}}
Evint_n vint_n 0 VOL={{0.9-0.5*v(ipstate)}}
Xloop vint_p vint_n outp outn enable dac classd_loop polarity=1
.tran 2n 40u uic
.control
set num_threads=1
run
wrdata {out} v(outp,outn) v(outp)+v(outn) v(ipstate) v(xloop.modulation) v(xloop.direct)
.endc
.end
"""


def run_standin(tmp_path, sign, enable=1):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    out = tmp_path / "step.data"
    deck = tmp_path / "step.sp"
    deck.write_text(STANDIN.format(deck=DECK, sign=sign, enable=enable, out=out))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    time, values = measure.read_wrdata(out)
    return time, values[:, 0], values[:, 1] / 2, values[:, 2], values[:, 3], values[:, 4]


def test_deck_step_follows_the_linear_model(tmp_path):
    time, speaker, common, *_ = run_standin(tmp_path, sign=1)
    target = 0.18 * loop.DAC_TO_SPEAKER
    instants = np.array([1, 2, 3, 4, 6, 8, 12, 20, 30]) * 1e-6
    deck = np.interp(5.01e-6 + instants, time, speaker) / target
    model = loop.LinearLoop().step_response(instants)
    assert np.max(np.abs(deck - model)) < 0.01
    assert abs(speaker[-1] / target - 1) < 1e-3
    assert np.max(np.abs(common - 1.8)) < 0.05


def test_deck_runs_away_with_the_wrong_ip_sign(tmp_path):
    time, speaker, *_ = run_standin(tmp_path, sign=-1)
    target = 0.18 * loop.DAC_TO_SPEAKER
    assert np.max(np.abs(speaker[time > 20e-6] - target)) > 1.0


def test_deck_idles_while_disabled(tmp_path):
    time, speaker, common, vint, modulation, direct = run_standin(tmp_path, sign=1, enable=0)
    assert np.max(np.abs(vint)) > 10
    assert np.max(np.abs(speaker)) < 0.01
    assert np.max(np.abs(common - 1.8)) < 0.05
    # the a0 filter follows the DAC while the PWM stays at 50 %
    assert direct[-1] == pytest.approx(0.18 * loop.DAC_TO_SPEAKER, rel=1e-3)
    assert np.max(np.abs(modulation)) == 0


HELD = """classd_loop a0 path with vint held at zero
.include {deck}
Vdac dac 0 PWL(0 0 5u 0 5.01u {dac})
Venable enable 0 1
Vvint_p vint_p 0 0.9
Vvint_n vint_n 0 0.9
Xloop vint_p vint_n outp outn enable dac classd_loop polarity=1
.tran 2n 30u uic
.control
set num_threads=1
run
wrdata {out} v(outp,outn)
.endc
.end
"""


@pytest.mark.parametrize("dac", [0.45, -0.3])
def test_deck_a0_path_alone_gives_the_target(tmp_path, dac):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    out = tmp_path / "held.data"
    deck = tmp_path / "held.sp"
    deck.write_text(HELD.format(deck=DECK, dac=dac, out=out))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    time, values = measure.read_wrdata(out)
    target = dac * loop.DAC_TO_SPEAKER
    assert np.mean(values[time > 28e-6, 0]) == pytest.approx(target, rel=2e-3)

    # the transient through the a0 filter and the inner loop against the model
    model = loop.LinearLoop()
    frequency = np.fft.rfftfreq(2**16, 2e-9)
    frequency[0] = 1e-3
    step = np.cumsum(np.fft.irfft(model.direct_gain(frequency), 2**16))
    instants = np.array([2, 4, 6, 10]) * 1e-6
    expected = np.interp(instants, np.arange(2**16) * 2e-9, step)
    assert np.allclose(np.interp(5.01e-6 + instants, time, values[:, 0]) / target, expected, atol=0.02)


TONE = """classd_loop tone with an ideal IP
.include {deck}
Vdac dac 0 PWL({dac})
Venable enable 0 1
Bip 0 ipstate I={{(64/65)/2e-6*((255/32)*v(dac)-4*v(outp,outn))}}
Cip ipstate 0 1 IC=0
Evint_p vint_p 0 VOL={{0.9+0.5*v(ipstate)}}
Evint_n vint_n 0 VOL={{0.9-0.5*v(ipstate)}}
Xloop vint_p vint_n outp outn enable dac classd_loop polarity=1
.options interp
.tran 2n {stop} uic
.control
set num_threads=1
run
wrdata {out} v(outp,outn) v(ipstate) v(xloop.modulation)
.endc
.end
"""


def test_deck_tone_through_an_ideal_ip(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    settle, frames = 40, loop.TONE_FRAMES
    codes, frequency = loop.tone_codes(-1, loop.TONE_PERIODS, frames, 2)
    dac = loop.VREF * (2 * codes[: settle + frames] - 255) / 255
    period = 1 / 768e3
    points = [f"{n * period + (1e-9 if n else 0):.12e} {value:.6f} {(n + 1) * period:.12e} {value:.6f}"
              for n, value in enumerate(dac)]
    out = tmp_path / "tone.data"
    deck = tmp_path / "tone.sp"
    deck.write_text(TONE.format(deck=DECK, dac=" ".join(points), stop=(settle + frames) * period + 20e-9, out=out))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    time, values = measure.read_wrdata(out)

    start, stop = settle * period, (settle + frames) * period
    grid, record = measure.coherent_record(time, values[:, 0], frequency, start, stop, 2 * 512, tolerance=1e-6)
    amplitude, _, _ = measure.fit_tone(grid, record, frequency)
    expected = loop.DAC_TO_SPEAKER * loop.VREF * 10 ** (-1 / 20)
    assert abs(measure.gain_error_db(amplitude, expected)) < 0.05
    window = (time >= start) & (time <= stop)
    assert np.max(np.abs(values[window, 1])) < 1.0
    assert np.max(np.abs(values[window, 2])) < 1.0
