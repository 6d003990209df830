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
| speaker inputs outp, outn | -0.3 | | pvdd + 0.3 | V |

## Sequencing

PVDD must be up before the speaker inputs rise, and outp and outn must never rise more than a diode
drop above PVDD, because the wells of the feedback chopper's 5 V PMOS switches sit on PVDD and their
drain junctions would otherwise conduct. rst_n is held low while avdd, vref and pvdd ramp and until
the speaker's common mode has settled. While rst_n is low the summing nodes are held at the 0.9 V
tap, the CCCA's loop is closed across C_F, and both DAC halves show 128 units. After rst_n rises the
summing nodes are released after one frame and V_A after two, and the calibration starts. Its search
takes four steps of two frames each, and cal_done rises 13.2 us after reset at every corner. The code
at the pins is applied from the frame after V_A is released, and the integrator is in normal operation
once cal_done is high. After reset only pseudo-resistors hold the summing nodes, with a time constant
of milliseconds, so the speaker's common mode must stay within 0.1 V of its value at reset.

| frames after rst_n rises | state |
|---|---|
| 0 | summing nodes at the tap, CCCA loop closed across C_F, DAC at mid-scale |
| 1 | summing nodes released |
| 2 | V_A released, calibration starts |
| 2 to 10 | four search steps: preset, ramp of 64 MCLK, decision |
| 11 | cal_done, normal operation |

## Characteristics

Every row is judged at the four corners of the limits (tt: 1.8 V, 27 C; ss_hot: 1.71 V, 85 C, R and
C high; ff_cold: 1.89 V, -20 C, R and C low; ss_cold: 1.71 V, -20 C, R and C high) unless its
corners say otherwise. The source column says whether a figure comes from the real-number model, the
schematic, or the netlist extracted from the drawn array (the CDAC array is always the extracted
netlist where the row's source says "extracted"; the other cells are schematics with estimated wire
loads). Noise is an estimate from .noise in each chopper phase, because ngspice has no periodic
noise analysis.

<!-- results table: written by python3 -m inucap.datasheet, do not edit by hand -->
<!-- end of results table -->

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
