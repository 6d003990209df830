import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from inucap import dsm

VREF = 1.8
DAC_TO_SPEAKER = 255 / 128
FEEDBACK_RATIO = 128 / 32
BLANKING = 64 / 65
TAU = 2.00e-6
TAU_SPREAD = 0.06
LC_SPREAD = 0.30
AUDIO_EDGE = 20e3

# the testbench's tone, two periods in 77 frames
TONE_PERIODS = 2
TONE_FRAMES = 77
TONE_FREQUENCY = TONE_PERIODS * dsm.SAMPLE_RATE / TONE_FRAMES

# polynomials are kept in s / NORMAL so that their coefficients stay near one
NORMAL = 2 * math.pi * 1e6


def ip_constant(tau=TAU):
    """K of the IP's speaker-to-vint gain K / s."""
    return FEEDBACK_RATIO * BLANKING / tau


@dataclass(frozen=True)
class LoopParameters:
    """Values of benches/classd_loop.spice. A change on one side must be made on the other."""

    supply: float = 3.6
    triangle_peak: float = 1.0
    pwm_frequency: float = 4.992e6
    lowpass_frequency: float = 42e3
    inner_bandwidth: float = 1.2e6
    b0: float = 1.45
    input_filter_frequency: float = 110e3
    input_filter_q: float = 0.80
    zero_frequency: float = 80e3
    zero_q: float = 0.85
    tau_design: float = TAU
    inductance: float = 3.3e-6
    capacitance: float = 1e-6
    load: float = 8.0
    switch_resistance: float = 0.1

    @property
    def pwm_delay(self):
        # a quarter PWM period, pessimistic for the deck's naturally sampled PWM
        return 0.25 / self.pwm_frequency

    @property
    def pwm_gain(self):
        return self.supply / self.triangle_peak

    @property
    def integral_gain(self):
        return 2 * math.pi * self.inner_bandwidth / self.pwm_gain

    @property
    def proportional_gain(self):
        return self.integral_gain / (2 * math.pi * self.lowpass_frequency)

    @property
    def input_gain(self):
        # the inner loop's DC gain to the speaker is one, so a0 = b0 + 1 leaves the second integrator no DC
        return self.b0 + 1.0

    @property
    def integrator_feedforward(self):
        zero = 2 * math.pi * self.zero_frequency
        return self.b0 * zero / (self.zero_q * ip_constant(self.tau_design))

    @property
    def second_integrator(self):
        zero = 2 * math.pi * self.zero_frequency
        return self.b0 * zero**2 / ip_constant(self.tau_design)


NOMINAL = LoopParameters()


class LinearLoop:
    """Linear equations of the loop for one LC and one IP time constant.

    lc_scale multiplies f_LC through the filter capacitance, as the LC-suppression paper varies it.
    ip_sign is +1 for the IP sign that classd_loop expects, -1 for the opposite one.
    """

    def __init__(self, params=NOMINAL, tau=None, lc_scale=1.0, ip_sign=1):
        if ip_sign not in (1, -1):
            raise ValueError(f"ip_sign must be +1 or -1, got {ip_sign}")
        if lc_scale <= 0:
            raise ValueError(f"lc_scale must be positive, got {lc_scale}")
        self.params = params
        self.tau = params.tau_design if tau is None else tau
        self.ip_sign = ip_sign
        w = NORMAL
        p = params

        # pwm as a gain with a second-order Pade delay
        delay = p.pwm_delay * w
        self.pwm_num = p.pwm_gain * np.array([delay**2 / 12, -delay / 2, 1.0])
        self.pwm_den = np.array([delay**2 / 12, delay / 2, 1.0])

        # pi stage and rc low-pass of the bridge voltage
        lowpass = 2 * math.pi * p.lowpass_frequency
        forward_num = np.polymul(self.pwm_num, [p.proportional_gain * w, p.integral_gain])
        forward_den = np.polymul(self.pwm_den, [w, 0.0])

        # differential filter: 2L and 2 switches in series, C/2 across the load
        series_l = 2 * p.inductance
        series_r = 2 * p.switch_resistance
        shunt_c = p.capacitance / lc_scale**2 / 2
        rc_load = [p.load * shunt_c * w, 1.0]
        self.filter_den = np.polyadd(np.polymul([series_l * w, series_r], rc_load), [p.load])
        self.filter_num = np.array([p.load])
        bridge_num = np.polyadd(np.polymul([series_l * w, 0.0], rc_load), [p.load])

        # speaker path b0 and the integrators, over s^2
        k = ip_constant(self.tau)
        resonator = ip_sign * k * np.array([p.integrator_feedforward * w, p.second_integrator])
        outer_num = np.polyadd([p.b0 * w**2, 0.0, 0.0], resonator)
        outer_den = np.array([w**2, 0.0, 0.0])

        inner_den = np.polyadd(
            np.polymul(np.polymul(forward_den, self.filter_den), [w, lowpass]),
            lowpass * np.polymul(forward_num, bridge_num),
        )
        self.inner_den = inner_den
        self.path = np.polymul(np.polymul(forward_num, [w, lowpass]), self.filter_num)
        self.resonator = resonator
        self.loop_num = np.polymul(self.path, outer_num)
        self.loop_den = np.polymul(inner_den, outer_den)

        # a0 path and its low-pass
        corner = 2 * math.pi * p.input_filter_frequency
        self.set_input_path([p.input_gain * corner**2], [w**2, corner * w / p.input_filter_q, corner**2])

    def set_input_path(self, numerator, denominator):
        """Replaces the a0 path from the speaker's target to the inner loop's input (polynomials in s / NORMAL)."""
        self.input_num = np.asarray(numerator, dtype=float)
        self.input_den = np.asarray(denominator, dtype=float)
        direct = np.polymul(self.input_num, [NORMAL**2, 0.0, 0.0])
        self.signal_num = np.polymul(self.path, np.polyadd(np.polymul(self.resonator, self.input_den), direct))
        self.closed_den = np.polymul(np.polyadd(self.loop_den, self.loop_num), self.input_den)

    @staticmethod
    def _s(frequency):
        return 1j * np.asarray(frequency, dtype=float) * 2 * math.pi / NORMAL

    def input_filter(self, frequency):
        """a0 path from the speaker's target to the inner loop's input."""
        s = self._s(frequency)
        return np.polyval(self.input_num, s) / np.polyval(self.input_den, s)

    def direct_gain(self, frequency):
        """Speaker over its target through the a0 path alone, with vint held at zero."""
        s = self._s(frequency)
        inner = np.polyval(self.path, s) / np.polyval(self.inner_den, s)
        return inner * self.input_filter(frequency) / (1 + self.params.b0 * inner)

    def loop_gain(self, frequency):
        s = self._s(frequency)
        return np.polyval(self.loop_num, s) / np.polyval(self.loop_den, s)

    def closed_loop_gain(self, frequency):
        """Speaker over DAC_TO_SPEAKER times the DAC voltage."""
        s = self._s(frequency)
        return np.polyval(self.signal_num, s) / np.polyval(self.closed_den, s)

    def vint_gain(self, frequency):
        """vint_p - vint_n over the speaker's target (DAC_TO_SPEAKER times the DAC voltage)."""
        frequency = np.maximum(np.asarray(frequency, dtype=float), 1e-3)
        s = 2j * math.pi * frequency
        return self.ip_sign * ip_constant(self.tau) / s * (1 - self.closed_loop_gain(frequency))

    def modulation_gain(self, frequency):
        """PWM input over the speaker's target."""
        s = self._s(frequency)
        bridge_to_speaker = np.polyval(self.filter_num, s) / np.polyval(self.filter_den, s)
        pwm = np.polyval(self.pwm_num, s) / np.polyval(self.pwm_den, s)
        return self.closed_loop_gain(frequency) / (bridge_to_speaker * pwm)

    def step_response(self, time, step=2e-9, points=2**18):
        """Speaker over its target for a DAC step at time zero."""
        if not self.stable():
            raise ValueError("an unstable loop has no step response")
        frequency = np.fft.rfftfreq(points, step)
        frequency[0] = 1e-3
        impulse = np.fft.irfft(self.closed_loop_gain(frequency), points)
        response = np.cumsum(impulse)
        return np.interp(np.asarray(time, dtype=float), np.arange(points) * step, response)

    def closed_loop_poles(self):
        return np.roots(self.closed_den) * NORMAL / (2 * math.pi)

    def stable(self):
        return bool(np.all(self.closed_loop_poles().real < 0))


def margins(frequency, gain):
    """Crossover, phase margin and gain margin of a sampled loop gain (return ratio).

    The crossover is the highest frequency at which |gain| falls through one. The phase margin is
    180 degrees plus the phase there, wrapped into -180..180, so a loop of the wrong sign reads
    negative. The gain margin is read where the gain next crosses the negative real axis above
    the crossover. Crossings below it, where the loop is conditionally stable, give the gain
    reduction margin. Either is infinite where there is no crossing inside the range.
    """
    f = np.asarray(frequency, dtype=float)
    g = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or f.shape != g.shape or f.size < 2:
        raise ValueError("frequency and gain must be one-dimensional arrays of the same length")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequency must be positive and increasing")
    if not np.all(np.isfinite(g)) or np.any(g == 0):
        raise ValueError("loop gain must be finite and non-zero")

    magnitude = np.log(np.abs(g))
    falling = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if falling.size == 0:
        raise ValueError("the loop gain does not fall through one inside the frequency range")
    i = falling[-1]
    fraction = magnitude[i] / (magnitude[i] - magnitude[i + 1])
    crossover = math.exp(math.log(f[i]) + fraction * math.log(f[i + 1] / f[i]))
    phase = np.angle(g[i]) + fraction * np.angle(g[i + 1] / g[i])
    phase_margin = (180 + math.degrees(phase) + 180) % 360 - 180

    upper = []
    lower = []
    for k in range(f.size - 1):
        a, b = g[k].imag, g[k + 1].imag
        if a * b > 0 or a == b:
            continue
        t = a / (a - b)
        point = g[k] + t * (g[k + 1] - g[k])
        if point.real >= 0:
            continue
        at = math.exp(math.log(f[k]) + t * math.log(f[k + 1] / f[k]))
        (upper if at > crossover else lower).append((at, 20 * math.log10(abs(point))))
    gain_margin = -upper[0][1] if upper else math.inf
    phase_crossover = upper[0][0] if upper else None
    reduction_margin = min(level for _, level in lower) if lower else math.inf
    return {
        "crossover_hz": crossover,
        "phase_margin_deg": phase_margin,
        "gain_margin_db": gain_margin,
        "phase_crossover_hz": phase_crossover,
        "gain_reduction_margin_db": reduction_margin,
    }


def frequency_grid(points=4000):
    return np.logspace(2, 7.3, points)


def analyse(params=NOMINAL, tau=None, lc_scale=1.0, ip_sign=1):
    loop = LinearLoop(params, tau, lc_scale, ip_sign)
    grid = frequency_grid()
    result = margins(grid, loop.loop_gain(grid))
    result["gain_20k_db"] = 20 * math.log10(abs(loop.loop_gain(AUDIO_EDGE)))
    result["closed_loop_20k_db"] = 20 * math.log10(abs(loop.closed_loop_gain(AUDIO_EDGE)))
    result["error_1k_db"] = 20 * math.log10(abs(loop.closed_loop_gain(1e3)))
    result["error_tone_db"] = 20 * math.log10(abs(loop.closed_loop_gain(TONE_FREQUENCY)))
    result["stable"] = loop.stable()
    return result


def corner_cases(params=NOMINAL):
    cases = []
    for lc_scale in (1.0, 1 - LC_SPREAD, 1 + LC_SPREAD):
        for tau_scale in (1.0, 1 - TAU_SPREAD, 1 + TAU_SPREAD):
            tau = params.tau_design * tau_scale
            cases.append((lc_scale, tau, analyse(params, tau, lc_scale)))
    return cases


def code_response(codes, loop, sample_rate=dsm.SAMPLE_RATE, oversample=16):
    """Periodic response of the speaker, vint and the PWM input to a coherent code record.

    The DAC is a zero-order hold at sample_rate. PWM ripple is not in the linear model.
    """
    target = DAC_TO_SPEAKER * VREF * dsm.code_values(codes)
    held = np.repeat(target, oversample)
    spectrum = np.fft.rfft(held)
    frequency = np.fft.rfftfreq(held.size, 1 / (sample_rate * oversample))
    frequency[0] = 1e-3
    waves = {
        "speaker": loop.closed_loop_gain(frequency),
        "vint": loop.vint_gain(frequency),
        "modulation": loop.modulation_gain(frequency),
    }
    return {name: np.fft.irfft(spectrum * gain, held.size) for name, gain in waves.items()}


def settling_frames(loop, tolerance=1e-3, span=400e-6):
    """Frames after a DAC step until the speaker stays within tolerance of its target, inf if never."""
    time = np.arange(0, span, 1 / (64 * dsm.SAMPLE_RATE))
    outside = np.flatnonzero(np.abs(loop.step_response(time) - 1) > tolerance)
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        return math.inf
    return time[outside[-1] + 1] * dsm.SAMPLE_RATE


def overshoot(loop, span=60e-6):
    """Peak of the speaker over its target after a DAC step, less one; zero for a response that never passes it."""
    time = np.arange(0, span, 1 / (64 * dsm.SAMPLE_RATE))
    response = np.asarray(loop.step_response(time), dtype=float)
    if response.size == 0 or not np.all(np.isfinite(response)):
        raise ValueError("the step response is empty or not finite")
    return max(float(np.max(response)) - 1.0, 0.0)


def tone_codes(level_dbfs, periods, frames, repeats, seed=1):
    """DSM codes of a sine of periods cycles in frames, repeated, and its frequency."""
    n = np.arange(frames * repeats)
    signal = 10 ** (level_dbfs / 20) * np.sin(2 * math.pi * periods * n / frames)
    return dsm.modulate(signal, seed), periods * dsm.SAMPLE_RATE / frames


def swing_at_level(level_dbfs, periods=TONE_PERIODS, frames=TONE_FRAMES, params=NOMINAL, tau=None, lc_scale=1.0,
                   repeats=None, seed=1):
    """Peaks of vint and of the PWM input for a DSM tone, and the PWM's headroom."""
    loop = LinearLoop(params, tau, lc_scale)
    repeats = repeats or max(1, 6000 // frames)
    codes, frequency = tone_codes(level_dbfs, periods, frames, repeats, seed)
    response = code_response(codes, loop)
    modulation = float(np.max(np.abs(response["modulation"])))
    return {
        "frequency_hz": frequency,
        "vint_peak_v": float(np.max(np.abs(response["vint"]))),
        "modulation_peak_v": modulation,
        "headroom_v": params.triangle_peak - modulation,
        "closed_loop_db": 20 * math.log10(abs(loop.closed_loop_gain(frequency))),
    }


def plot(path, params=NOMINAL):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = np.logspace(3, 7, 1500)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    cases = [
        (1.0, params.tau_design, "nominal", "k", "-"),
        (1 - LC_SPREAD, params.tau_design, "f_LC -30 %", "tab:red", "-"),
        (1 + LC_SPREAD, params.tau_design, "f_LC +30 %", "tab:blue", "-"),
        (1.0, params.tau_design * (1 - TAU_SPREAD), "tau -6 %", "tab:gray", "--"),
        (1.0, params.tau_design * (1 + TAU_SPREAD), "tau +6 %", "tab:gray", ":"),
    ]
    for lc_scale, tau, label, colour, style in cases:
        gain = LinearLoop(params, tau, lc_scale).loop_gain(grid)
        upper.semilogx(grid, 20 * np.log10(np.abs(gain)), color=colour, linestyle=style, label=label)
        lower.semilogx(grid, np.degrees(np.unwrap(np.angle(gain))), color=colour, linestyle=style)
    upper.axhline(0, color="0.6", linewidth=0.8)
    lower.axhline(-180, color="0.6", linewidth=0.8)
    upper.axvline(AUDIO_EDGE, color="0.8", linewidth=0.8)
    lower.axvline(AUDIO_EDGE, color="0.8", linewidth=0.8)
    upper.set_ylabel("|L| (dB)")
    upper.set_ylim(-60, 100)
    lower.set_ylabel("phase (deg)")
    lower.set_ylim(-450, 0)
    lower.set_xlabel("frequency (Hz)")
    upper.set_title("Class-D loop gain broken at the speaker, linear model (python3 -m inucap.loop)", fontsize=10)
    upper.legend(fontsize=8, ncol=5, loc="upper right")
    for axis in (upper, lower):
        axis.grid(True, which="both", color="0.92")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def _decibels(value):
    return "none" if math.isinf(value) else f"{value:.1f}dB"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m inucap.loop")
    parser.add_argument("--figure", default=str(Path(__file__).resolve().parents[1] / "doc" / "loop_gain.png"))
    args = parser.parse_args(argv)

    params = NOMINAL
    print("linear model of benches/classd_loop.spice, loop broken at the speaker")
    print(f"inner loop bandwidth {params.inner_bandwidth / 1e6:.2f} MHz against f_PWM/pi "
          f"{params.pwm_frequency / math.pi / 1e6:.2f} MHz, low-pass corner {params.lowpass_frequency / 1e3:.0f} kHz")
    print(f"outer zeros at {params.zero_frequency / 1e3:.0f} kHz with Q {params.zero_q:.2f}, b0 {params.b0:.2f}")
    print(f"{'f_LC':>8} {'tau':>8} {'crossover':>10} {'phase margin':>13} {'gain margin':>12} "
          f"{'reduction':>10} {'gain 20 kHz':>12} {'stable':>7}")
    for lc_scale, tau, result in corner_cases():
        print(f"{lc_scale * 100:7.0f}% {tau * 1e6:6.2f}us {result['crossover_hz'] / 1e3:7.1f}kHz "
              f"{result['phase_margin_deg']:11.1f}deg {result['gain_margin_db']:10.1f}dB "
              f"{_decibels(result['gain_reduction_margin_db']):>10} "
              f"{result['gain_20k_db']:10.1f}dB {'yes' if result['stable'] else 'NO':>7}")

    print(f"a0 {params.input_gain:.3f} through a {params.input_filter_frequency / 1e3:.0f} kHz low-pass of Q "
          f"{params.input_filter_q:.3f}, speaker over 255/128 V_dac, and peaks at -1 dBFS {TONE_FREQUENCY:.0f} Hz "
          "from DSM codes (seed 1, no PWM ripple)")
    print(f"{'f_LC':>8} {'tau':>8} {'1 kHz':>9} {TONE_FREQUENCY / 1e3:7.3f}kHz {'vint peak':>10} "
          f"{'PWM input peak':>15} {'headroom':>9} {'step to 0.1 %':>14} {'overshoot':>10}")
    for lc_scale, tau, result in corner_cases():
        swing = swing_at_level(-1, params=params, tau=tau, lc_scale=lc_scale)
        model = LinearLoop(params, tau, lc_scale)
        frames = settling_frames(model)
        print(f"{lc_scale * 100:7.0f}% {tau * 1e6:6.2f}us {result['error_1k_db']:+7.3f}dB "
              f"{result['error_tone_db']:+8.3f}dB {swing['vint_peak_v']:9.2f}V "
              f"{swing['modulation_peak_v']:14.3f}V {swing['headroom_v']:+8.3f}V {frames:7.1f} frames "
              f"{overshoot(model) * 100:8.0f} %")
    swing = swing_at_level(-1, periods=1, frames=768, params=params)
    print(f"nominal at -1 dBFS {swing['frequency_hz']:.0f} Hz: vint peak {swing['vint_peak_v']:.2f} V, "
          f"PWM input peak {swing['modulation_peak_v']:.3f} V")

    try:
        plot(args.figure)
    except ImportError as error:
        print(f"error: no figure written, matplotlib is missing ({error})", file=sys.stderr)
        return 1
    print(f"figure {args.figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
