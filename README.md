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
        dac_p/n, chop |  chop|     | och_a/b, resets, preset, ramp_en, bank, cmp clk  ^ cmp_out
                      v      v     v                                                |
 outp, outn   +--------------+ sum  +------------+ va  +--------------+ vint +-------+--------+
 ------------>|  cdac_array  +----->|  ccca_amp  +---->|  integrator  +--+-->| cal_comparator |
 (0 to 3.6 V) | C_DAC, C_FB, |<-----+ OTA, CMFB  |     | R_in, chopper|  |   | divider, latch |
              | C_F, HV chop |  va  +------------+     | C_int + bank |  |   +----------------+
              | (drawn)      |                         +--------------+  +--> vint_p, vint_n
              +--------------+
```

## Results

The table below is written by `python3 -m inucap.datasheet` from the outputs of one run of `.ci/run`
and lists every row of signoff/inucap.toml: the specification's rows, then the project's own. In every
bench cdac_array is the netlist extracted from its drawn layout (capacitance only); ccca_amp,
integrator, cal_comparator and the logic's output buffers are schematics with estimated wire loads,
which signoff calls "schematic" in the source column. The whole and tone benches run the RTL in
d_cosim, and the model rows come from the real-number model with its parameters from block
simulations at the same corner. Noise is an estimate from .noise in each chopper phase, because
ngspice has no periodic noise analysis. doc/datasheet.md gives the same table with the curves.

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

The offset row, power and the tone run at tt alone, as the specification sets them, and the mismatch
rows at tt with 30 seeds. The power row counts every supply and bias pin of the analog blocks and the
buffers of the logic's outputs, but not the logic, which runs in d_cosim; its synthesized netlist at
transistor level is too slow for a CI run (signoff/pending). The stretch row model_thd gates nothing.
signoff/pending lists every open item.

`signoff run signoff/cdac_array.toml` signs off the drawn array alone: no DRC violation, 1178 devices
and 27 ports matched by LVS, and the capacitance across C_F beyond its 32 units within its +-10 fF at
the four corners; cells/cdac_array.md has the details. Grounded metal under the summing-node spines
and over the bottom-plate tracks keeps the DAC bits binary-weighted, which the model's SNR row needs
(doc/design_notes.rst).

### Crossed corners

`make crossed` runs each block's bench once at corners that cross the transistors against the
passives, the supply and the temperature (signoff/crossed/corners.toml), outside CI and without
mismatch. Every row was met; the closest are the bank's ends and the common-mode margins. The table
comes from the run of commit d251cb3, before the array's shields and the class-D loop of R17; only
the array row was run again on the shielded array (cells/cdac_array.md).

| figure (bench) | limit | ss, R C low, 1.71 V, -20 C | ff, R C high, 1.71 V, 85 C | sf, R C high, 1.71 V, -20 C | fs, R C low, 1.89 V, 85 C |
|---|---|---|---|---|---|
| across C_F beyond its units, worse side (array, shielded array) | +-10 fF | 0.18 | 6.14 | 0.20 | 0.39 |
| chopped CCCA gain (gain) | 17.73 to 18.13 dB | 17.904 | 17.920 | 17.918 | 17.905 |
| phase margins: CCCA, integrator, CCCA cm, integrator cm (stability) | 55 deg | 62.6, 60.6, 63.0, 59.0 | 71.3, 76.2, 71.3, 63.1 | 70.4, 76.8, 71.5, 65.3 | 64.6, 60.7, 59.8, 63.1 |
| start-up without the loop (startup) | 5 us | 0.67 | 0.82 | 1.71 | 0.52 |
| time constant after calibration, and code (cal) | +-6 % | +1.38, 14 | -1.76, 1 | -1.74, 2 | +0.74, 12 |
| trip error of the decision (comparator) | +-0.8 % | 0.001 | 0.001 | -0.002 | 0.001 |
| time constant at codes 1 and 14 (integrator_tau) | 2.00 us at most, at least | 1.09, 2.02 | 1.96, 3.64 | 1.70, 2.99 | 1.17, 2.17 |

### Planted faults

Each is a patch in tests/faults that signoff applies to a copy of the project. The figures come
from the faults check of the run of `.ci/run` in a fresh clone of commit a4d43e3 (22 December 2026),
except where the row says otherwise.

| fault | caught by |
|---|---|
| cf_wrong_side: C_F's bottom plates on the V_A of their own side, in the layout script | LVS, and the array row at -3988 fF (cdac_array) |
| feedback_36_units: C_F of 36 units in the schematic and the layout | the gain row, 16.87 to 16.91 dB |
| integrator_bias_open: the integrator's bias pin on a misspelled net | the start-up row without the loop, 14.15 us at every corner; the whole bench's start-up row reads 10.34 us at every corner with it (`signoff sim` of the patched copy, outside CI: 17 minutes a corner) |
| trim_inputs_swapped: the inputs of the CCCA's slow common-mode OTA swapped | the start-up row without the loop, 14.15 us |
| threshold_taps_crossed: the threshold taps crossed at the integrator's preset | the calibration row at three of the four corners, up to 86.9 % (5.97 % at the fourth) |
| comparator_input_short: one input device of the comparator 0.5 um long instead of 1 um | the trip-point row, -1.06 to -1.88 % |
| blank_two_mclk: a blank of two MCLK periods in the gain bench | not caught: -0.14 dB stays inside the gain row's window (listed in signoff/pending) |
| pseudo_resistor_gates_low: the gates of the CCCA's four pseudo-resistors on avss | the model's agreement row, -3.35 to +10.36 dB at the four corners |
| pseudo_resistor_long: the CCCA's four pseudo-resistor devices 1 um long instead of 0.15 um | the hold row at 85 C, summing nodes 715 to 720 mV below the tap with the tt and ff_cold corners |
| dac_after_chop: the DAC loaded one MCLK after chop in the RTL | the logic's bench, 8496 failed checks |

## How it works

A frame is 65 MCLK periods of 49.92 MHz (1.302 us, fs = 768 kHz). At its first edge the logic loads
the code, toggles chop, and swaps the DAC's P and N bits with it, so the DAC is chopped digitally and
no switch sits on the summing nodes. The feedback capacitors see the speaker through a chopper of
5 V transmission gates driven from PVDD. The CCCA amplifies the difference at the summing nodes by
C_DAC / C_F = 255 / 32. Its output reaches the integrator through R_in of 50 kOhm, and four switches
at the integrator's virtual grounds demodulate it and open during the first MCLK of each frame, the
blanking period, so the chopped gain is 8 x 64 / 65 (17.93 dB).

During reset the summing nodes sit at the 0.9 V tap and two switches close the CCCA's loop across
C_F, so the amplifier never runs open loop and C_F keeps only its offset when they open; both DAC
halves show 128 units until then. After reset the calibration presets the integrator's plates to a
threshold from a resistor divider, ramps a reference into the integrator for 64 MCLK periods, and the
comparator decides the sign of vint_p - vint_n: whether the time constant is shorter than
2.00 us x (1 + h), with h = 3.15 %, half a bank step above the target, so that the search rounds.
Calibration ends 13.2 us after reset. Every switch whose channel sits near mid-supply is an
nfet_g5v0d10v5 with its gate at PVDD, because a 1.8 V transmission gate hardly conducts there at the
slow corner.

The design decisions and their reasons are in doc/design_review.rst, and every failure met on the
way is in doc/design_notes.rst.

## Views

| block | schematic or source | layout | page | testbenches |
|---|---|---|---|---|
| cdac_array | cells/cdac_array.sch | layout/cdac_array.tcl, doc/cdac_array.png | cells/cdac_array.md | array, and every bench of the stage |
| ccca_amp | cells/ccca_amp.sch | | cells/ccca_amp.md | gain, stability, startup, noise, hold, whole |
| integrator | cells/integrator.sch | | cells/integrator.md | integrator_tau, cal, stability, offset, whole |
| cal_comparator | cells/cal_comparator.sch | | cells/cal_comparator.md | comparator, cal, whole |
| hv_level_shifter | cells/hv_level_shifter.sch | | | inside the cells above |
| inucap_core | spice/inucap_core.spice | | | every deck of the stage |
| inucap_logic | rtl/inucap_logic.sv, logic/synth.tcl (Yosys, sky130_fd_sc_hd) | flow/ (OpenROAD, sky130hd) | | tests/logic, verif (logic), flow, logic_power, cal, whole, tone |
| real-number model | model/inucap_model.sv, model/classd_loop_model.sv | | model/README.md | model, logic |
| class-D loop of the testbench | benches/classd_loop.spice | | inucap/loop.py, doc/loop_gain.png | whole, tone |

The datasheet is doc/datasheet.md.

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
afterwards, because after reset only pseudo-resistors hold the summing nodes, and they restore a
disturbed summing node slowly (about 7 ms with ss devices at 85 C, 55 ms at tt and 27 C). With the
logic static they hold both summing nodes within 9.1 mV of the tap for 600 s at every corner and at
85 C (the hold rows above). A full-scale tone above about 18 kHz clips the CCCA output.

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice with XSPICE and its Icarus bridge,
xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and matplotlib, and the
sign-off command `signoff`, which judges what the project builds. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

    make whole     # builds the netlists, the logic, the code files and the array, then runs the whole circuit at tt
    make test      # the project's own tests

`make signoff` runs every check and bench of the stage at every corner, as CI does, and
`signoff run signoff/cdac_array.toml` signs off the drawn array. Outside CI, `make crossed` runs
each block's bench at the crossed corners, `make startup-offset` the start-up with 5 mV at one
CCCA input, `make characterise`, `make comparator-mismatch`, `make cal-seeds` and `make cal-sweep`
the integrator and comparator decks at the corners, under mismatch and between the corners, and
`make switches` the on-resistance of the switches near mid-supply and `make pseudo-resistor` the
CCCA's pseudo-resistor pair against the junction leakage of a summing node. `make flow` runs the stock
OpenROAD flow on the logic, `make verif` the logic's reset test and its bench around the model, and
`make model-linearity`, `make model-spectrum` and `make model-cal-spread` the model's long records
with the parameters of a model bench run at tt (`make model-params`).

## Continuous integration

`.ci/run` checks for the tools, builds the netlists, the synthesized logic, the d_cosim images, the
code tables and the array from source, runs `make test`, signs off every configuration in signoff/
with `signoff run`, draws the datasheet's curves from that run into build/datasheet, and prints
signoff/pending. The run of commit a4d43e3 in a fresh clone with an empty HOME took 29 minutes on
8 cores and exited 0: SIGNOFF PASS for cdac_array, and SIGNOFF OPEN for inucap with every row of the
specification and of the project met (38 of 38) and 8 of its 9 planted faults caught, the ninth
being the listed miss blank_two_mclk. Its spec figures are those of the run of 4cc241d in the tables
above, value for value. The spec check of signoff/inucap.toml spent 144 core-minutes and its faults
64, 208 in all against the 160 that sign-off aims at. The rest goes to the three faults that rerun a
gain or model bench at four corners (51 together), so on a machine with 2 cores sign-off could take
up to about 105 minutes.

| phase | wall time (run of a4d43e3) | core-minutes | where it goes |
|---|---|---|---|
| build, `make test`, signoff/cdac_array.toml | 52 s together | | netlists, logic, code tables, array; 172 tests passed and 2 listed misses in 36 s; DRC, LVS, extraction, array bench and two faults of the array |
| spec of signoff/inucap.toml | 18 min (1091 s) | 144 | offset 36 (30 seeds of two transients), whole 30 (four corners), start-up 13 and calibration 12 (30 seeds each and the corners), model 13, tone 10, comparator 8, gain 7, stability 6, noise 4, flow 2, hold 1 (six runs), integrator_tau and logic under 1 |
| faults of signoff/inucap.toml | 10 min (619 s) | 64 | nine patched copies side by side; blank_two_mclk 17, feedback_36_units 17 and pseudo_resistor_gates_low 18 rerun their benches at four corners, the other six 13 together |
| datasheet curves | 33 s | | |

The core-minutes are the time from each run folder's deck to its log, with eight runs sharing the
cores, so they overstate what the same runs need alone.
