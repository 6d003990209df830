# inucap datasheet

inucap is the 1.8 V input stage of a digital-input class-D audio amplifier on SKY130. It takes the
8-bit noise-shaped code of the amplifier's modulator at 768 kHz and the filtered speaker voltage, and
delivers their difference, integrated, to the rest of the amplifier's loop filter. An 8-bit capacitive
DAC and capacitive feedback from the speaker are summed at a chopped, capacitively coupled amplifier
(CCCA) with a capacitor-ratio gain of 8. The CCCA drives the first active-RC integrator of the loop
filter, which trims its own time constant to 2.00 us at power-up. The stage is built so that it never
limits the amplifier's dynamic range: its in-band noise is below 4 uVrms at the DAC input, against a
full scale of 3.6 Vpp differential.

## Block diagram

```
                    mclk  rst_n  code[7:0]
                      |     |     |
                   +--v-----v-----v--+
                   |  inucap_logic   +----------------------------------> cal_done, bank[3:0]
                   +--+------+-----+-+
        dac_p/n, chop |  chop|     | och_a/b, resets, preset, ramp_en, bank, cmp clk  ^ cmp_out
                      v      v     v                                                |
 outp, outn   +--------------+ sum  +------------+ va  +--------------+ vint +-------+--------+
 ------------>|  cdac_array  +----->|  ccca_amp  +---->|  integrator  +--+-->| cal_comparator |
 (0 to 3.6 V) | C_DAC, C_FB, |<-----+ OTA, CMFB  |     | R_in, chopper|  |   | divider, latch |
              | C_F, HV chop |  va  +------------+     | C_int + bank |  |   +----------------+
              | (drawn)      |                         +--------------+  +--> vint_p, vint_n
              +--------------+
```

A frame is 65 MCLK periods of 49.92 MHz (1.302 us, fs = 768 kHz). At its first edge the logic loads
the code, toggles the chopper, and swaps the DAC's P and N bits with it, so the DAC is chopped
digitally and no switch sits on the summing nodes. The feedback capacitors see the speaker through a
chopper of 5 V transmission gates driven from PVDD. The CCCA's output reaches the integrator through
R_in of 50 kOhm, and four switches at the integrator's virtual grounds demodulate it and stay open
during the first MCLK of each frame (the blank), so the nominal chopped gain is 8 x 64 / 65
(17.93 dB) from the DAC's differential input, or 255 / 128 x 8 x 64 / 65 from the code's full scale.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| avdd, avss | supply | 1.71 to 1.89 V | analog and logic supply |
| vref | supply | 1.8 V | DAC reference, drives the bottom plates |
| pvdd | supply | 3.6 V | gate drive of the 5 V switches and wells of the feedback chopper's 5 V PMOS |
| ib_ccca, ib_int | in | 10 uA each | bias currents, sunk into the cells |
| mclk | in | 49.92 MHz | master clock, 65 fs |
| rst_n | in | 1.8 V logic | reset, active low; calibration starts when it is released |
| code[7:0] | in | 1.8 V logic | modulator code, offset binary, loaded at the start of each frame |
| outp, outn | in | 0 to 3.6 V | filtered speaker voltage |
| vint_p, vint_n | out | 0.9 V +- 0.6 V | integrator output |
| cal_done | out | 1.8 V logic | calibration finished, the bank code is final |
| bank[3:0] | out | 1.8 V logic | capacitor bank code reached by the calibration |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| avdd | 1.71 | 1.80 | 1.89 | V |
| vref | | 1.80 | | V |
| pvdd | | 3.60 | | V |
| ambient temperature | -20 | 27 | 85 | C |
| bias currents ib_ccca, ib_int | | 10 | | uA |
| mclk | | 49.92 | | MHz |
| speaker common mode, (outp + outn) / 2 | | 1.80 | | V |
| speaker common mode, move after reset | | | 0.1 | V |
| speaker inputs outp, outn | avss | | pvdd | V |

## Sequencing

PVDD must be up before the speaker inputs rise, and outp and outn must never rise more than a diode
drop above PVDD, because the wells of the feedback chopper's 5 V PMOS switches sit on PVDD and their
drain junctions would otherwise conduct. rst_n is held low while avdd, vref and pvdd ramp and until
the speaker's common mode has settled. While rst_n is low the summing nodes are held at the 0.9 V
tap, the CCCA's loop is closed across C_F, and both DAC halves show 128 units. After rst_n rises the
summing nodes are released after one frame and V_A after two, and the calibration starts. Its search
takes four steps of two frames each, and cal_done rises 13.2 us after reset at every corner. The code
at the pins is applied from the frame after V_A is released, and the integrator is in normal operation
from the frame after cal_done rises. After reset only the pseudo-resistors across C_F hold the summing
nodes. With every logic output static for 600 s after reset they keep both summing nodes within
9.1 mV of the 0.9 V tap and both output common modes within 4.1 mV, at the four corners and with the
tt and ff_cold corners at 85 C (hold rows of the table below). They restore a disturbed summing node
slowly, with a time constant of about 7 ms with ss devices at 85 C and 55 ms at tt and 27 C, and more
slowly still when cold, so the speaker's common mode must stay within 0.1 V of its value at reset.

| frames after rst_n rises | state |
|---|---|
| 0 | summing nodes at the tap, CCCA loop closed across C_F, DAC at mid-scale |
| 1 | summing nodes released |
| 2 | V_A released, calibration starts |
| 3 | first frame whose DAC shows the code at the pins |
| 2 to 10 | four search steps: preset, ramp of 64 MCLK, decision early in the next frame |
| 10 | last decision, cal_done rises at count 7 |
| 11 | normal operation, output chopper running |

## Characteristics

Every row is judged at the four corners of the limits (tt: 1.8 V, 27 C; ss_hot: 1.71 V, 85 C, R and
C high; ff_cold: 1.89 V, -20 C, R and C low; ss_cold: 1.71 V, -20 C, R and C high) unless its
corners say otherwise. The source column says whether a figure comes from the real-number model, the
logic, or transistors. Every transistor bench that holds cdac_array runs the netlist extracted from
its drawn layout (capacitance only), and the other cells are schematics with estimated wire loads,
which signoff calls "schematic". Noise is an estimate from .noise in each chopper phase, because
ngspice has no periodic noise analysis. The logic's power is not in the power row (see the known
limits).

<!-- results table: written by python3 -m inucap.datasheet, do not edit by hand -->

Figures from the spec check of one run of `.ci/run` on a clean clone of commit 4cc241d with an empty HOME (`signoff run signoff/inucap.toml`, signoff 1.6c, 22 December 2026), written into this table by `python3 -m inucap.datasheet`. The source column is signoff's: "schematic" benches run the drawn array's extracted netlist wherever they hold cdac_array (every bench of the stage) and the schematics of the other cells. The rows ending in _85c hold the tt and ff_cold columns at 85 C.

| row | limit | tt | ss_hot | ff_cold | ss_cold | source |
|---|---|---|---|---|---|---|
| noise: in-band noise, 20 Hz to 20 kHz, referred to the DAC differential input; estimate from .noise in each chopper phase | at most 4 uVrms | 2.604 | 2.928 | 2.377 | 2.373 | schematic |
| gain: chopped CCCA gain after blanking, DC input averaged over eight chopper periods | 17.73 to 18.13 dB | 17.91 | 17.92 | 17.89 | 17.92 | schematic |
| offset: residual offset of the whole stage after chopping, integrator included, referred to the DAC differential input, under mismatch | +-100 uV | -49.78 to 58.45 (3 sigma of 30 seeds) |  |  |  | schematic |
| pm_ccca: phase margin of the CCCA differential loop, broken at the amplifier output, chopper in one phase | at least 55 deg | 64.8 | 69.45 | 60.63 | 68.82 | schematic |
| pm_integrator: phase margin of the integrator differential loop, broken at the amplifier output | at least 55 deg | 68.92 | 74.84 | 62.39 | 76.79 | schematic |
| pm_ccca_cm: phase margin of the CCCA common-mode feedback loop | at least 55 deg | 66.51 | 67.63 | 63.36 | 68.9 | schematic |
| pm_integrator_cm: phase margin of the integrator common-mode feedback loop | at least 55 deg | 64.04 | 59.77 | 63.84 | 58.57 | schematic |
| startup: from the end of the supply ramp until both amplifiers' output common modes lie within 20 mV of the 0.9 V reference and both summing nodes within 0.1 V of it | at most 5 us | 0.66 | 0.789 | 0.7377 | 1.354 | schematic |
| cal_time: whole circuit on transistors | at most 20 us | 13.23 | 13.23 | 13.23 | 13.23 | schematic |
| tau: whole circuit on transistors | +-6 % | -1.534 | -2.754 | 2.26 | -2.248 | schematic |
| loop_gain: whole circuit on transistors, closed loop | +-0.2 dB | -0.007649 | -0.005989 | -0.01123 | -0.007029 | schematic |
| power: every supply and bias pin of the IP in normal operation, from a transient | at most 3 mW | 1.357 |  |  |  | schematic |
| tone: whole circuit on transistors, closed loop, -1 dBFS at 20 kHz | +-0.2 dB | -0.0249 |  |  |  | schematic |
| model_snr: real-number model, closed loop, -1 dBFS tone near 1 kHz, in-band SNR from a coherent record | at least 100 dB | 106.1 | 106.2 | 106 | 106.4 | model |
| model_agreement: chopped gain of the model minus that of the transistors at the same corner | +-0.1 dB | -0.0363 | -0.0641 | -0.0108 | -0.051 | model |
| model_thd (stretch): real-number model with the unit capacitor mismatch measured on the bench | at most -80 dBc | -85.26 | -86 | -84.65 | -85.72 | model |
| logic_bench: self-checking bench around the model | at most 0 | 0 |  |  |  | RTL with the model |
| logic_reset: outputs unknown after reset | at most 0 | 0 |  |  |  | RTL with the model |
| flow_setup: worst setup slack of the routed logic over its slow and fast corners | at least 0 ns | 1.467 |  |  |  | routed logic |
| flow_hold: worst hold slack of the routed logic over its slow and fast corners | at least 0 ns | 0.0738 |  |  |  | routed logic |
| flow_violations: routing and DRC violations of the routed logic | at most 0 | 0 |  |  |  | routed logic |
| cal_tau: integrator, comparator and logic alone | +-6 % | -1.539 to 3.579 (30 seeds) |  |  |  | schematic |
| cal_tau_corners: integrator, comparator and logic alone | +-6 % | -1.367 | -2.661 | 2.339 | -2.171 | schematic |
| cmp_trip: trip point of the calibration decision in vint_p - vint_n, with the integrator in hold and the divider's taps, as a share of the threshold | +-0.8 % | 0.0008189 | -0.001054 | 0.002326 | -0.001691 | schematic |
| cmp_trip_mismatch: trip point of the calibration decision under mismatch, as a share of the threshold | +-0.8 % | -0.3038 to 0.3326 (3 sigma of 30 seeds) |  |  |  | schematic |
| bank_floor: time constant through R_in at bank code 1 | at most 2 us | 1.479 | 1.941 | 1.099 | 1.832 | schematic |
| bank_ceiling: time constant through R_in at bank code 14 | at least 2 us | 2.748 | 3.606 | 2.041 | 3.406 | schematic |
| va_dc_135: unchopped part of V_A at code 135, the mean of va_p - va_n over eight chopper periods, against half of the 0.1 Vpp that the swing budget gives the CCCA offset | +-50 mV | 0.003013 | -0.1323 | -0.4607 | 0.08575 | schematic |
| va_dc_120: unchopped part of V_A at code 120, as va_dc_135 | +-50 mV | -0.004652 | 0.1225 | 0.02941 | -0.0209 | schematic |
| startup_reset: amplifiers and array without the class-D loop | at most 5 us | 0.6705 | 0.8101 | 0.598 | 1.364 | schematic |
| startup_reset_mismatch: startup_reset under the kit's mismatch, every sample | at most 5 us | 0.575 to 0.9617 (30 seeds) |  |  |  | schematic |
| whole_speaker_cm: whole testbench | at most 50 mV | 4.389 | 4.235 | 4.847 | 4.456 | schematic |
| whole_summing_nodes: whole testbench | at most 100 mV | 21.38 | 19.51 | 22.67 | 27.5 | schematic |
| hold_summing_nodes: normal operation with static logic for 600 s after reset | at most 100 mV | 2.398 | 2.105 | 2.098 | 9.149 | schematic |
| hold_common_mode: as hold_summing_nodes | at most 20 mV | 2.397 | 3.061 | 1.715 | 4.124 | schematic |
| hold_settled: as hold_summing_nodes | at most 1 mV | 0.00234 | 0.001175 | 0.002892 | 0.7518 | schematic |
| hold_summing_nodes_85c: hold_summing_nodes with the typical and the fast corner's devices, supply and passives at 85 C | at most 100 mV | 2.743 |  | 2.567 |  | schematic |
| hold_common_mode_85c: hold_common_mode with the typical and the fast corner's devices, supply and passives at 85 C | at most 20 mV | 2.261 |  | 2.338 |  | schematic |
| hold_settled_85c: hold_settled with the typical and the fast corner's devices, supply and passives at 85 C | at most 1 mV | 0.000474 |  | 6.9e-06 |  | schematic |

<!-- end of results table -->

## Logic

inucap_logic (rtl/inucap_logic.sv) counts the 65 MCLK periods of a frame, toggles the chopper and
loads the code at its first edge, drives the blank and the output chopper, the resets of the summing
nodes and of V_A, and runs the 4-bit successive-approximation search of the bank. The comparator is
clocked on the falling MCLK edge inside count 5 of the frame after a ramp, and the integrator's reset
and the next trial bit follow its decision at count 6 and 7. The threshold sits half a bank step
beyond the target, so the search rounds to the nearest code.

| output | changes at | during reset |
|---|---|---|
| dac_p[7:0], dac_n[7:0], chop | rising MCLK at count 0, together | 128 units on both halves until V_A is released |
| och_a, och_b | rising MCLK at count 1, low for the blank at count 0 | low |
| sum_reset, va_reset | count 0 of frames 1 and 2 after reset | high |
| cal_en, ramp_en, int_reset, int_preset, bank[3:0] | calibration frames only | divider on, plates reset |
| cmp_clk | falling MCLK inside count 5 of a decision frame | low |
| cal_done | after the last decision | low |

The logic's own testbench (verif/, the logic row) runs the RTL with the real-number model of the
analog stage across the bank's range of R x C, both ends included, and checks the decision order,
a restart after a reset in the middle of the calibration, the loading of code, chop, DAC and blank at
one edge, and the DAC at mid-scale until V_A is released. Its reset test in Icarus starts with every
register unknown. The stock OpenROAD flow (flow/run.py) places and routes the logic on sky130hd at
49.92 MHz and times it at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a
5 % derate; the flow rows of the table give its slacks and violations.

## Real-number model

model/inucap_model.sv models the stage in real numbers around the RTL itself: the charge of each
capacitor group on the summing nodes, the chopped DAC and feedback chopper, the CCCA as a finite gain
with one settling time constant and a swing limit, R_in with the blank and the output chopper, the
integrator with its bank and finite gain, and the comparator with its offset. The model bench takes
every parameter from block simulations at its corner (the CCCA's gain, settling and swing, the
integrator's time constant per code, the comparator's trip error, the unit capacitances of three
seeded runs of the extracted array and the noise density of the noise testbench) and runs the
testbench's class-D loop beside it with the coefficients of benches/classd_loop.spice. One record of
38768 frames takes 2.4 to 3.6 s in Verilator. model/README.md gives its ports, parameters and the
long records below.

| long record (make target, model, parameters of `make model-params` at commit 9d35024, tt) | result |
|---|---|
| SNR across level near 1 kHz (model-linearity) | 50.1 dB at -60 dBFS, 105.6 dB at -1 dBFS; harmonics near -97 dBFS at every level |
| -1 dBFS tones at 10.0, 15.0, 19.96 kHz (model-spectrum) | gain error -0.004, -0.013, -0.022 dB, SNR 102.1 to 103.6 dB |
| calibration for R x C from 0.70 to 1.35 of tt (model-cal-spread) | -1.86 to +3.03 % of 2.00 us, every step |

## Known limits

- Clipping. V_A carries the DAC's image at the chopping frequency, whose size grows with the tone's
  frequency, plus the shaped quantization noise and the CCCA's chopped offset. The swing budget of
  the design review puts the onset of clipping at full scale near 18 kHz. At -1 dBFS and 19.95 kHz
  the tone testbench reads -0.025 dB against the capacitor ratio at tt on transistors, with V_A
  peaking at 1.53 V (run named above the table), and the model gives -0.022 dB at 19.96 kHz. A full-scale tone above about
  18 kHz must be expected to clip V_A.
- Overload recovery. In the model's closed-loop record at tt (model bench, run of 9d35024) the speaker
  rests at 0 V while the calibration runs and the code already asks for the tone, so V_A sits at its
  1.775 V limit from frame 3 to frame 14 after reset and vint at its 1.2 V limit from frame 12 to 15.
  Once the loop follows, V_A stays within 0.31 V from frame 60 on. No other overload was simulated.
- Time constant. The bank rounds to the nearest of 16 codes, and half a step at code 1 with R and C
  high is 3.2 % of 2.00 us. With the decision, the divider and the calibration path the worst case is
  4.5 % by linear sum (cells/integrator.md). The whole and calibration testbenches give -2.75 to
  +2.34 % over the corners and -1.54 to +3.58 % over 30 seeds at tt (table above).
- The speaker's common mode must stay within 0.1 V of its value at reset, because the
  pseudo-resistors that hold the summing nodes restore them with a time constant of about 7 ms
  (ss, 85 C) to 55 ms (tt, 27 C), and longer when cold (cells/ccca_amp.md).
- The testbench's class-D loop overshoots a small step by 63 to 115 % over the LC's spread, so the
  closed-loop step and tone figures are taken after the loop has settled.
- Power. The power row counts every supply and bias pin of the analog blocks and of the buffers that
  the logic drives, but not the logic itself, whose synthesized netlist at transistor level did not
  finish in a testbench of CI length.

## Curves

Each curve is drawn by `python3 -m inucap.datasheet` from the outputs of the run named above the
table.

![Loop gains of the four feedback loops at the four corners, with the smallest phase margin](loop_gains.png)

![Noise density of the IP at the DAC input and its largest contributions](noise.png)

![Chopped gain and trimmed time constant over the corners](corners.png)

![Calibration search at each corner](calibration.png)

![Speaker spectrum of the real-number model at -1 dBFS near 1 kHz](model_spectrum.png)

![V_A and vint in closed loop](closed_loop.png)

![Layout of the CDAC array](cdac_array.png)
