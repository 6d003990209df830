# integrator

The integrator is the first active-RC integrator of the loop filter. It turns the chopped and blanked CCCA output (va_p, va_n) into vint through R_in of 50 kOhm per side and a trimmable feedback capacitance, so that the time constant R_in x C can be set to 2.00 us by the calibration search. The same cell provides the calibration input from the ramp taps of cal_comparator and the reset of the feedback capacitors.

## Amplifier

The amplifier is a fully differential two-stage Miller OTA, the topology of the CCCA amplifier resized for offset and flicker noise. The NMOS input pair (M1A, M1B, 200/6 um, 1200 um2 each) runs at 20 uA per side in weak inversion and works into PMOS loads of 600 um2 (M3A, M3B, 50/12 um). The second stage is a PMOS common-source device (M5A, M5B) with a 100 uA NMOS sink (M7A, M7B). Each side has a 6 pF MIM Miller capacitor in series with a res_high_po nulling resistor of about 2 kOhm.

The common-mode loop senses the outputs amp_p and amp_n through two 490 kOhm res_high_po resistors, bypassed by 0.2 pF, and compares the sense node with vcm in a small differential pair (MC1, MC2). The reference side current is mirrored out through the diode MC6, whose gate is the port cmfb_out. The node it controls, the port cmfb_in, is the gate of MT2, which supplies 10 uA of the 40 uA tail beside the fixed 30 uA of MT1. inucap_core ties cmfb_out to cmfb_in and amp_p, amp_n to vint_p, vint_n, and every testbench must do the same.

With int_reset asserted and the input open, the input common mode equals the output common mode. Below about 0.7 V the input pair starves, the first stage pulls its outputs high, and the amplifier can rest with both outputs near 0 V. A start-up branch prevents this state. MSU1 copies the reference side current of the common-mode amplifier and MSU2 sinks 3/4 of that amplifier's tail current. When the sensed common mode falls well below vcm, MSU1 wins and MSUP, MSUN pull the first-stage outputs down until the loop takes over. In normal operation the start node sits below 0.15 V and MSUP, MSUN are off.

All bias currents are mirrored from the diode MB0, which sinks the 10 uA that the testbench pushes into ib.

## Input, calibration and reset

R_in (RINP, RINN) is res_high_po, 2 um wide and 306.3 um long (49.92 kOhm at tt), hard-wired from va_p and va_n to four nfet_g5v0d10v5 switches (W 4 um, L 0.5 um) at the virtual grounds vg_p and vg_n. The switches combine the output chopper of the CCCA path and the blanking. Their on-resistance does not depend on the signal because both terminals stay within a few millivolts of the virtual ground.

| och_a | och_b | connection |
|---|---|---|
| high | low | va_p to vg_p, va_n to vg_n |
| low | high | va_p to vg_n, va_n to vg_p |
| low | low | input open |

R_cal (RCALP, RCALN) has the geometry of R_in and reaches the virtual grounds from ramp_p and ramp_n through two switches equal to the chopper switches, closed while ramp_en is high. A positive ramp_p - ramp_n drives vint_p - vint_n negative.

The feedback capacitance per side is C_int of 28.8 pF (16 plates) plus a binary bank of 1, 2, 4 and 8 plates selected by bank3 to bank0. One plate is a cap_mim_m3_1 of 29.85 x 29.85 um, which is 1.800 pF at tt including the edge term. Top plates face the virtual ground. A selected plate connects to vint through an nfet_g5v0d10v5 whose width scales with the plate (4 um per plate). A plate that is switched out is shorted to its own virtual ground by a second switch, so it neither floats nor loads the virtual ground or vint. Parking it on vcm instead puts up to 27 pF on each virtual ground at bank code 0. With an earlier sizing of the amplifier (8 pF Miller capacitors, 10 uA per input device) that made the calibration error described under limitations three times larger at code 0 (-6.3 % against -2.1 % in the calramp run at tt).

int_reset shorts vint_p to vg_p and vint_n to vg_n through nfet_g5v0d10v5 switches (W 4 um, 33 ns on 55.8 pF). The bank code must change only while the reset is asserted.

All switch gates are driven from pvdd through hv_level_shifter, which gives each bank bit its selecting and its parking phase.

## Ports

| port | direction | description |
|---|---|---|
| va_p, va_n | in | CCCA output, into R_in |
| ramp_p, ramp_n | in | ramp taps of cal_comparator, into R_cal |
| amp_p, amp_n | out | amplifier outputs, tied to vint_p, vint_n in inucap_core |
| vint_p, vint_n | inout | integrator outputs, every feedback element and load |
| cmfb_out | out | common-mode amplifier output, tied to cmfb_in in inucap_core |
| cmfb_in | in | gate of the controlled tail device |
| vcm | in | 0.9 V common-mode reference from ccca_amp, used by the common-mode loop only |
| och_a, och_b | in | input chopper and blanking, 1.8 V logic |
| ramp_en | in | calibration input, 1.8 V logic |
| int_reset | in | reset of the feedback capacitors, 1.8 V logic |
| bank3 to bank0 | in | capacitor bank code, 1.8 V logic |
| ib | inout | 10 uA bias sunk from the testbench |
| avdd, pvdd, avss | supply | 1.8 V, 3.6 V switch drive, ground |

## Results

All figures come from schematic simulation of cells/integrator.sch in ngspice with the corner headers of the sign-off set-up, junction areas and the estimated wire loads of the schematic. Unless stated otherwise the testbench holds va at vcm, drives the logic inputs from ideal sources and loads each vint with 1 pF and the inputs of cal_comparator. The run names refer to the development testbenches listed at the end.

| figure | tt | ss_hot | ff_cold | ss_cold | run |
|---|---|---|---|---|---|
| supply current from avdd, ib included | 261 uA (0.47 mW) | 267 uA | 254 uA | 252 uA | op |
| output common mode, vdd/2 as reference | +1.6 mV | +1.0 mV | +0.8 mV | +0.1 mV | op |
| differential loop gain at 10 Hz | 84.3 dB | 83.9 dB | 84.3 dB | 84.0 dB | stab |
| differential phase margin, code 0 / 15 | 73.9 / 70.5 deg | 78.9 / 76.2 deg | 67.9 / 63.7 deg | 81.0 / 78.1 deg | stab |
| differential unity-gain frequency, code 0 / 15 | 8.6 / 9.3 MHz | 7.0 / 7.6 MHz | 10.4 / 11.3 MHz | 9.2 / 10.0 MHz | stab |
| differential gain margin, worst code | 10.2 dB | 9.9 dB | 10.7 dB | 8.0 dB | stab |
| common-mode phase margin, worst code | 64.8 deg | 63.4 deg | 64.2 deg | 62.8 deg | stab |
| common-mode unity-gain frequency | 1.08 MHz | 0.82 MHz | 1.37 MHz | 0.98 MHz | stab |
| phase margin with the input open, differential / common mode | 69.6 / 64.3 deg | 75.5 / 60.2 deg | 62.7 / 63.9 deg | 77.4 / 61.1 deg | stab_open |
| amplifier gain at vint_p - vint_n = 1.2 V | 81.1 dB | 77.9 dB | 82.3 dB | 80.0 dB | swing |
| output range per side with gain above 60 dB, about vdd/2 | +-0.77 V | +-0.71 V | +-0.80 V | +-0.74 V | swing |
| time constant through R_in, code 0 | 1.474 us | 1.937 us | 1.095 us | 1.825 us | ramp |
| time constant through R_in, code 15 | 2.842 us | 3.734 us | 2.109 us | 3.520 us | ramp |
| reset from vint_p - vint_n = -1.2 V, code 15, difference within 1 mV | 385 ns | | | 346 ns | reset |
| the same, each side within 1 mV | 1027 ns | | | 1086 ns | reset |
| output common mode within 20 mV of vdd/2 after a 1 us supply ramp, int_reset high | 2.45 us | | 2.52 us | 2.36 us | startup |

The time constant is taken from the slope of vint_p - vint_n for va_p - va_n = 0.5 V with och_a high. The target of 2.00 us lies inside the bank range at every corner. At ss_hot code 0 is 3.2 % below it and the search there ends at code 0 or 1.

| figure at tt | value | run |
|---|---|---|
| input offset, 30 seeds, sigma | 0.162 mV | offset |
| input offset, 3 sigma, divided by 7.88 (DAC input) | 61.6 uV | offset |
| input-referred noise, 20 Hz to 20 kHz | 3.65 uVrms | noise |
| the same at the DAC input | 0.46 uVrms | noise |
| noise density at 20 Hz, 1 kHz, 20 kHz | 201, 40, 17 nV/rtHz | noise |

The offset run closes the reset switches with the input open, which makes vint_p - vint_n equal to the input-referred offset. The noise run uses the same connection. The input pair gives 2.5 uVrms per device and the loads 0.66 uVrms per device, flicker included. The fully-on nfet_g5v0d10v5 switches (reset, parking) report NaN contributions in the kit's model. Their thermal noise at about 600 Ohm would be near 0.2 uVrms in total and does not change the figure.

## Limitations

The comparator is clocked about 10 ns after the input opens. At that instant vint has not settled. The input current that stops flows through the amplifier's output impedance, and the virtual-ground error of the ramp has not decayed. The calramp run ramps from ideal 0.5 V taps for 64 MCLK periods and compares vint_p - vint_n 10 ns after the input opens with its settled value:

| code | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 0 | +0.59 % | +0.55 % | +0.59 % | +0.58 % |
| 15 | +2.18 % | +2.48 % | +1.89 % | +2.16 % |

The error reads the time constant short, and the trim ends long by the same amount. vint settles to within 0.01 % of its final value 100 ns after the input opens. The settled value gives the same time constant as the normal path within 0.25 %.

The reset brings vint_p - vint_n within 1 mV in under 400 ns. The common mode dips by about 50 mV while the amplifier slews and needs about 1.1 us to return within 1 mV, which is not well under a frame.

## Development testbenches

| run | what it does |
|---|---|
| op | operating point, supply current and output common mode, code 0 |
| stab | Tian probes between amp and vint (differential) and between cmfb_out and cmfb_in (common mode), och_a high, codes 0 and 15 |
| stab_open | as stab with och_a low and ramp_en high, ramp taps through 1 GOhm |
| swing | ideal servo on va holds vint_p - vint_n at each value of a DC sweep, gain from the virtual-ground voltage |
| ramp | reset, then va_p - va_n = 0.5 V with och_a high, slope of vint |
| calramp | reset, then ramp_en for 64 MCLK periods from ideal taps, vint 10 ns after and long after the input opens |
| reset | ramp to vint_p - vint_n = -1.2 V, input open, then int_reset |
| startup | avdd, pvdd, vcm and ib ramp over 1 us with int_reset high and the input open |
| offset | reset closed, input open, 30 fixed seeds with the kit's mismatch models |
| noise | .noise of vint_p - vint_n with the reset closed and the input open |
