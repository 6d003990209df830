# inucap

inucap is the 1.8 V input stage of a digital-input class-D audio amplifier on SKY130. An 8-bit
capacitive DAC and the filtered speaker voltage are chopped at 384 kHz and summed at a capacitively
coupled chopper amplifier (CCCA) with a capacitor-ratio gain of 8. The CCCA drives the first
active-RC integrator of the class-D loop filter, whose time constant is trimmed at power-up by a
4-bit successive-approximation search.

```
                    mclk  rst_n  code[7:0]
                      |     |     |
                   +--v-----v-----v--+
                   |  inucap_logic   +----------------------------------> cal_done, bank[3:0]
                   +--+------+-----+-+
        dac_p/n, chop |  chop|     | och_a/b, resets, ramp_en, bank, cmp clk       ^ cmp_out
                      v      v     v                                             |
 outp, outn   +--------------+ sum  +------------+ va  +--------------+ vint +----+-----------+
 ------------>|  cdac_array  +----->|  ccca_amp  +---->|  integrator  +--+-->| cal_comparator |
 (0 to 3.6 V) | C_DAC, C_FB, |<-----+ OTA, CMFB  |     | R_in, chopper|  |   | divider, latch |
              | C_F, HV chop |  va  +------------+     | C_int + bank |  |   +----------------+
              +--------------+                         +--------------+  +--> vint_p, vint_n
```

## Results

Every figure below comes from schematic simulation in ngspice of the netlists that `make` builds.
Noise is an estimate from .noise in each chopper phase, because ngspice has no periodic noise
analysis. Nothing is extracted from a layout yet.

| row | limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| in-band noise at the DAC input, 20 Hz to 20 kHz (estimate) | 4.0 uVrms at most | 2.61 | 2.94 | 2.39 | 2.38 |
| chopped CCCA gain | 17.73 to 18.13 dB | 17.891 | 17.888 | 17.890 | 17.890 |
| residual offset, 3 sigma of 30 seeds | 100 uV | 62 | | | |
| phase margin, CCCA loop | 55 deg at least | 69.6 | 73.8 | 66.1 | 73.6 |
| phase margin, integrator loop | 55 deg at least | 70.7 | 76.4 | 63.9 | 78.2 |
| phase margin, CCCA common mode | 55 deg at least | 73.5 | 74.8 | 70.5 | 75.5 |
| phase margin, integrator common mode | 55 deg at least | 64.7 | 59.3 | 64.0 | 63.3 |
| start-up after the supply ramp | 5 us at most | 0.55 | 0.66 | 0.68 | 1.15 |
| calibration time after reset | 20 us at most | 13.2 | 13.2 | 13.2 | 13.2 |
| time constant after calibration | +-6 % | -3.7 | -3.3 | -4.8 | **-8.9** |
| closed-loop step against 255/128 | +-0.2 dB | -0.005 | -0.004 | -0.003 | -0.004 |
| power at 1.8 V | 3 mW at most | 1.36 | | | |
| closed-loop tone, -1 dBFS at 19.95 kHz | +-0.2 dB | -0.010 | | | |
| SNR, THD and agreement of the real-number model | | not built | | | |

The figures come from one CI run of `signoff run signoff/inucap.toml` (signoff 1.6c) on
20 December 2026, all on schematics. The offset row runs at tt under mismatch, and power and the tone at tt
alone, as the specification sets them. The time constant misses at ss_cold, where the calibration
comparator decides one step low; signoff/pending gives that and every other open item. The CCCA
amplifier has 90.2 dB of DC gain and a unity-gain frequency of 237 MHz at tt (stability bench), and
V_A peaks at 1.51 V differential in the tone bench.

## How it works

A frame is 65 MCLK periods of 49.92 MHz (1.302 us, fs = 768 kHz). At its first edge the logic loads
the code, toggles chop, and swaps the DAC's P and N bits with it, so the DAC is chopped digitally and
no switch sits on the summing nodes. The feedback capacitors see the speaker through a chopper of
5 V transmission gates driven from PVDD. The CCCA amplifies the difference at the summing nodes by
C_DAC / C_F = 255 / 32. Its output reaches the integrator through R_in of 50 kOhm, and four switches
at the integrator's virtual grounds demodulate it and open during the first MCLK of each frame, the
blanking period, so the chopped gain is 8 x 64 / 65 (17.93 dB).

After reset the integrator ramps a reference from a resistor divider for 64 MCLK periods in every
second frame, and the comparator tells whether the time constant is shorter than 2.00 us (1 + h),
half a bank step above the target, so that the search rounds. Calibration ends 13.2 us after reset.
Every switch whose channel sits near mid-supply is an nfet_g5v0d10v5 with its gate at PVDD, because
a 1.8 V transmission gate hardly conducts there at the slow corner.

The design decisions and their reasons are in doc/design_review.rst, and every failure met on the
way is in doc/design_notes.rst.

## Views

| block | schematic | page | testbenches |
|---|---|---|---|
| cdac_array | cells/cdac_array.sch | | gain, offset, noise, whole |
| ccca_amp | cells/ccca_amp.sch | cells/ccca_amp.md | gain, stability, noise, whole |
| integrator | cells/integrator.sch | cells/integrator.md | stability, offset, whole |
| cal_comparator | cells/cal_comparator.sch | cells/cal_comparator.md | whole |
| hv_level_shifter | cells/hv_level_shifter.sch | | inside the cells above |
| inucap_core | spice/inucap_core.spice | | every deck |
| inucap_logic | rtl/inucap_logic.sv | | tests/logic, whole, tone |
| class-D loop of the testbench | benches/classd_loop.spice | inucap/loop.py, doc/loop_gain.png | whole, tone |

## Interface

| signal | direction | domain | description |
|---|---|---|---|
| avdd, avss | supply | 1.71 to 1.89 V | analog and logic supply |
| vref | supply | 1.8 V | DAC reference, drives the bottom plates |
| pvdd | supply | 3.6 V | gate drive of the 5 V switches |
| ib_ccca, ib_int | in | 10 uA | bias currents, sunk into the cells |
| mclk | in | 49.92 MHz | master clock, 65 fs |
| rst_n | in | logic | reset, starts calibration when released |
| code[7:0] | in | logic | modulator code, loaded at the start of each frame |
| outp, outn | in | 0 to 3.6 V | filtered speaker voltage |
| vint_p, vint_n | out | 0.9 V +- 0.6 V | integrator output |
| cal_done | out | logic | calibration finished |
| bank[3:0] | out | logic | capacitor bank code |

The speaker's common mode must have settled before rst_n rises and must stay within 0.1 V of it
afterwards, because after reset only pseudo-resistors hold the summing nodes. A full-scale tone above
about 18 kHz clips the CCCA output.

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice with XSPICE and its Icarus bridge,
xschem, Icarus Verilog, Python 3 with NumPy and pytest, and the sign-off command `signoff`. Only a
run whose last line reads SIGNOFF PASS is signed off.

    make whole     # builds the netlists, the logic and the code files, then runs the whole circuit at tt
    make test      # the project's own tests

`make signoff` runs every check and bench at every corner, as CI does. Rows that are not met yet,
with their best figure and reason, are listed in signoff/pending.

CI (.ci/run on a clean clone with an empty HOME) took 22 minutes on 8 cores in the run that gave
the table above, 20 of them in the benches.
