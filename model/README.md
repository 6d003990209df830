# Real-number model of inucap

inucap_model is the stage in real numbers, advanced once every MCLK period around the calibration
logic itself (rtl/inucap_logic.sv, instance logic_core). Each summing node holds the charge of its
groups: the eight DAC bits on VREF or avss as dac_p and dac_n set them, C_FB on the speaker side that
the feedback chopper selects, C_F on the V_A of the other side, and the node's other capacitance. The
loop reset stores whatever the plates show, so V_A starts from zero when va_reset falls. The CCCA is
a finite gain A in the loop of C_F, whose output settles exponentially with one time constant and is
limited in swing. R_in integrates the mean of V_A over each period into the integrator through the
output chopper, whose switches open for the blank, so the chopped gain follows from the unit counts,
A, the settling and the blank. The integrator has finite gain and a time constant of R_in times the
fixed plates plus the bank's, the preset puts the threshold on vint, the ramp discharges it, and the
comparator decides on the sign of vint against its offset.

The testbench's class-D loop (benches/classd_loop.spice) is modelled beside it in
classd_loop_model.sv, with its coefficients read from that deck at build time by inucap/model_loop.py
into loop.svh. Its three-level PWM is naturally sampled against the triangle inside steps of a quarter
MCLK, and the LC filter is integrated by the trapezoidal rule. The loop's common mode is not modelled.

## Ports

| port | direction | type | description |
|---|---|---|---|
| mclk | in | logic | 49.92 MHz master clock |
| rst_n | in | logic | reset, starts calibration when released |
| code[7:0] | in | logic | modulator code, loaded at the start of each frame |
| speaker | in | real | outp - outn in volts, about a common mode of SPEAKER_CM |
| vint | out | real | vint_p - vint_n in volts |
| va | out | real | va_p - va_n in volts |
| cal_done | out | logic | calibration finished |
| bank[3:0] | out | logic | capacitor bank code |

## Parameters

| parameter | default | description |
|---|---|---|
| TAU_SCALE | 1.0 | scales R_in times every plate, to sweep the bank's range |
| CMP_OFFSET | 0.0 | comparator trip point in vint, volts |
| UNIT, DAC_P0 to DAC_N7, FB_P, FB_N, F_P, F_N, SUM_PARASITIC | drawn counts | capacitance of each group per side in units, and the unit in farads |
| CCCA_GAIN, CCCA_TAU, VA_LIMIT | 30000, 3 ns, 1.5 V | DC gain, settling time constant in the loop, and the differential swing of V_A |
| TAU_FIXED, TAU_STEP | 1.44 us, 64 ns | integrator time constant at bank code 0, and one code |
| INT_GAIN, VINT_LIMIT | 10000, 1.2 V | integrator DC gain and differential swing |
| RAMP, THRESHOLD_RATIO | 0.965 V, 0.6215 | ramp taps, and the threshold as their share |
| NOISE_DENSITY, SEED | 0, 1 | white noise at the DAC input in V per root Hz, drawn once a frame |

The defaults let the model run alone. The model bench replaces every one of them with a figure from
a block simulation at its corner, and the values it used are in model_values.svh of each run folder.
model_tb.sv is the testbench of the bench and of the long-record targets (make model-linearity,
model-spectrum and model-cal-spread).

## Results

Every figure below comes from the model, with its parameters from block simulations of the
schematics and of the extracted array (`signoff sim signoff/inucap.toml model` at commit 9d35024, and the make targets on the
parameters of its tt run). One closed-loop record
of 38768 frames runs in 2.4 to 3.6 s, and the bench takes about 7.5 minutes a corner on three cores,
most of it in the transistor gain and noise decks. The README's table gives the rows at every corner
from the CI run.

| figure | limit | tt | ss_hot |
|---|---|---|---|
| SNR, -1 dBFS at 1007.8 Hz, 20 Hz to 20 kHz | 100 dB at least | 106.07 | 106.22 |
| chopped gain, model minus transistors | +-0.1 dB | -0.0363 | -0.0641 |
| THD, worst of three seeds of the array (stretch row) | -80 dBc at most | -85.26 | -86.00 |

`make model-linearity` (records of 2^16 frames near 1 kHz, one seed of the array) gives an SNR that
follows the level, from 50.1 dB at -60 dBFS to 105.6 dB at -1 dBFS and 106.4 dB at -0.5 dBFS, with
a gain error within +0.023 dB from -60 to -0.5 dBFS. THD is -60.4 dBc at -60 dBFS, -77.3 dBc at
-20 dBFS and -88.2 dBc at -1 dBFS, so the harmonics sit near -97 dBFS whatever the level, and SINAD
is 77.0 dB at -20 dBFS and 88.1 dB at -1 dBFS. Below -60 dBFS the records are too short for the
figures to mean anything. `make model-spectrum` gives -1 dBFS tones at 10.0, 15.0 and 19.96 kHz a
gain error of -0.004, -0.013 and -0.022 dB against 255/128 and an SNR of 102.1 to 103.6 dB.
`make model-cal-spread` calibrates R x C from 0.70 to 1.35 of its value at tt in steps of 0.05 and
ends within -1.86 and +3.03 % of 2.00 us at every step, with code 15 at 0.70 and code 1 at 1.35.

The first drawn array gave 83.55 dB of SNR and -74.79 dBc of THD at tt, because the DAC bits carried
the capacitance of their tracks; the design notes give the cause and the shields that fixed it.
