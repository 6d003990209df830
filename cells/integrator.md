# integrator

The integrator is the first active-RC integrator of the loop filter. It turns the chopped and blanked CCCA output (va_p, va_n) into vint through R_in of 50 kOhm per side and a trimmable feedback capacitance, so that the time constant R_in x C can be set to 2.00 us by the calibration search. The same cell provides the calibration input from the ramp taps of cal_comparator, the preset of its plates to the threshold taps, and the reset of the plates.

## Amplifier

The amplifier is a fully differential two-stage Miller OTA, the topology of the CCCA amplifier resized for offset and flicker noise. The NMOS input pair (M1A, M1B, 200/6 um, 1200 um2 each) runs at 20 uA per side in weak inversion and works into PMOS loads of 600 um2 (M3A, M3B, 50/12 um). The second stage is a PMOS common-source device (M5A, M5B) with a 100 uA NMOS sink (M7A, M7B). Each side has a 6 pF MIM Miller capacitor in series with a res_high_po nulling resistor of about 2 kOhm.

The common-mode loop senses the outputs amp_p and amp_n through two 490 kOhm res_high_po resistors, bypassed by 0.2 pF, and compares the sense node with vcm in a small differential pair (MC1, MC2). The reference side current is mirrored out through the diode MC6, whose gate is the port cmfb_out. The node it controls, the port cmfb_in, is the gate of MT2, which supplies 10 uA of the 40 uA tail beside the fixed 30 uA of MT1. inucap_core ties cmfb_out to cmfb_in and amp_p, amp_n to vint_p, vint_n, and every testbench must do the same.

With int_reset asserted and the input open, the input common mode equals the output common mode. Below about 0.7 V the input pair starves, the first stage pulls its outputs high, and the amplifier can rest with both outputs near 0 V. A start-up branch prevents this state. MSU1 copies the reference side current of the common-mode amplifier and MSU2 sinks 3/4 of that amplifier's tail current. When the sensed common mode falls well below vcm, MSU1 wins and MSUP, MSUN pull the first-stage outputs down until the loop takes over. In normal operation the start node sits below 0.15 V and MSUP, MSUN are off.

All bias currents are mirrored from the diode MB0, which sinks the 10 uA that the testbench pushes into ib.

## Input, plates and switches

R_in (RINP, RINN) is res_high_po, 2 um wide and 306.3 um long (49.92 kOhm at tt), hard-wired from va_p and va_n to four nfet_g5v0d10v5 switches (W 4 um, L 0.5 um) at the virtual grounds vg_p and vg_n. The switches combine the output chopper of the CCCA path and the blanking. Their on-resistance does not depend on the signal because both terminals stay within a few millivolts of the virtual ground. R_cal (RCALP, RCALN) has the geometry of R_in and reaches the virtual grounds from ramp_p and ramp_n through two switches equal to the chopper switches. A positive ramp_p - ramp_n, like a positive va_p - va_n with och_a high, drives vint_p - vint_n negative.

The plates sit between the virtual ground (top plate) and the plate node cap_p or cap_n. C_int is 14 plates and the bank adds 1, 2, 4 and 8 plates, selected by bank3 to bank0. One plate is a cap_mim_m3_1 of 30.94 x 30.94 um, 1.93 pF at tt. A selected plate connects to the plate node through an nfet_g5v0d10v5 whose width scales with the plate (4 um per plate). A plate that is switched out is shorted to its own virtual ground, so it neither floats nor loads the virtual ground. MOUTP and MOUTN (56/0.5 um) join the plate nodes to vint_p and vint_n, MPREP and MPREN (8/0.5 um) join them to th_p and th_n, and MRSTP and MRSTN (4/0.5 um) join vint to the virtual grounds. Every switch gate is driven from pvdd through hv_level_shifter.

| int_reset | int_preset | ramp_en | och_a, och_b | state |
|---|---|---|---|---|
| high | low | low | low | reset, plates shorted, amplifier in unity gain |
| high | high | low | low | preset, plates between the virtual grounds and the threshold taps |
| low | low | low | low | hold, input open |
| low | low | high | low | ramp from the ramp taps through R_cal |
| low | low | low | one high | normal operation |

In the preset the amplifier holds its virtual grounds at its own offset through the reset switches, and the threshold charges the plates. When the reset opens, the virtual grounds float on the plates and keep their charge. The preset switches then open and the plate nodes join the amplifier output, which has to move by about 0.3 V per side, and the virtual grounds move by up to 0.4 V differentially while it does. The logic therefore ends the preset 20 MCLK before the ramp. Just before the ramp, vint_p - vint_n lies within 0.4 mV (0.07 % of the threshold) of th_p - th_n in the calibration bench at every corner. The bank code changes only while the reset is asserted.

## Bank range

The bank must reach 2.00 us at the extremes of R x C and keep a step of room at both ends. In the kit, res_high_po has 325 Ohm per square with corners of +45 and -48 Ohm, a head resistance of 346 Ohm per square with corners of +-12.5 %, a body temperature coefficient of 0.514e-3 per K from 30 C, and a width that the transistor corner moves by 11 nm. The MIM plate has 2.0 fF per um2 with corners of +0.23 and -0.22 fF per um2, and an edge term of 0.15 um on each side with corners of +-0.095 um. R x C is therefore 1.327 of typical with fast transistors, R and C high at 85 C, and 0.734 of typical with slow transistors, R and C low at -20 C, a ratio of 1.81. With N0 fixed plates and 15 switched, the target keeps a step of room at both ends only if (N0 + 14) / (N0 + 1) exceeds that ratio, which needs N0 of 15 or fewer. The half step at the top end must stay under 3.7 %, the 6 % of the specification less the 2.3 % that the architecture budgets for the other terms, which needs N0 of 13 or more. C_int is 14 plates, and the plate is sized so that the target lies 1.32 steps inside both ends.

| time-constant error after trim, worst case | % |
|---|---|
| bank quantization, rounded, half of the step at code 1 with R and C high | 3.2 |
| decision, systematic and 3 sigma (cal_comparator page) | 0.4 |
| divider ratio, systematic, with the tap resistance term and the shared switches | 0.1 |
| divider ratio, 3 sigma of the strings' mismatch | 0.5 |
| calibration path against R_in, preset and settling | 0.3 |
| linear sum (limit 6) | 4.5 |

The switch resistance and the parasitics of the bank are inside the measured steps. The divider terms are the largest distance of the ratio from 0.6215 at the four corners and three times its spread over 30 seeds (cal_comparator page).

## Ports

| port | direction | description |
|---|---|---|
| va_p, va_n | in | CCCA output, into R_in |
| ramp_p, ramp_n | in | ramp taps of cal_comparator, into R_cal |
| th_p, th_n | in | threshold taps of cal_comparator, into the preset switches |
| amp_p, amp_n | out | amplifier outputs, tied to vint_p, vint_n in inucap_core |
| vint_p, vint_n | inout | integrator outputs, every load |
| cmfb_out | out | common-mode amplifier output, tied to cmfb_in in inucap_core |
| cmfb_in | in | gate of the controlled tail device |
| vcm | in | 0.9 V common-mode reference from ccca_amp, used by the common-mode loop only |
| och_a, och_b | in | input chopper and blanking, 1.8 V logic |
| ramp_en | in | calibration input, 1.8 V logic |
| int_reset | in | reset of the plates, amplifier in unity gain, 1.8 V logic |
| int_preset | in | plates onto the threshold taps and off vint, 1.8 V logic |
| bank3 to bank0 | in | capacitor bank code, 1.8 V logic |
| ib | inout | 10 uA bias sunk from the testbench |
| avdd, pvdd, avss | supply | 1.8 V, 3.6 V switch drive, ground |

## Results

Every figure below comes from schematic simulation in ngspice with the kit's corner models and the estimated wire loads of the schematic.

benches/integrator_tau.sp releases the reset, steps va_p - va_n by 0.25 V through 200 Ohm with och_a high, and takes the time constant from the slope of vint against the input at the pins over 1.2 us. `make characterise` runs it at the four corners.

| time constant through R_in | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| code 0 | 1.381 us | 1.813 us | 1.026 us | 1.711 us |
| code 1 | 1.479 us | 1.941 us | 1.099 us | 1.832 us |
| code 14 | 2.748 us | 3.606 us | 2.041 us | 3.406 us |
| code 15 | 2.845 us | 3.734 us | 2.113 us | 3.527 us |

The crossed corners were run outside CI with a corner header of their own, at 1.71 V: fast transistors with R and C high at 85 C give 1.830, 1.959, 3.638 and 3.768 us at codes 0, 1, 14 and 15, and slow transistors with R and C low at -20 C give 1.018, 1.090, 2.023 and 2.095 us. The target lies 1.32 steps above code 0 in the first and 1.32 steps below code 15 in the second.

benches/cal.sp runs the integrator, the comparator and the logic (rtl/inucap_logic.sv in d_cosim) with the buffers of inucap_core: supply ramp, reset, calibration to cal_done, then a step of 0.25 V into R_in and the time constant from the slope of vint in the first frame with och_a high. The CCCA is replaced by a source of 200 Ohm and vcm by a divider of 15 kOhm.

| calibration | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| bank code, no mismatch | 6 | 1 | 14 | 2 |
| time constant error, no mismatch | -1.37 % | -2.66 % | +2.34 % | -2.17 % |
| time constant error, 30 seeds, lowest and highest | -1.54 %, +3.58 % | -2.82 %, -2.52 % | +2.16 %, +2.49 % | -2.34 %, -2.03 % |
| bank codes in 30 seeds | 6 (24 seeds), 7 (6 seeds) | 1 | 14 | 2 |
| calibration done after reset | 13.2 us | 13.2 us | 13.2 us | 13.2 us |

The row cal_tau holds the 30 seeds at tt and cal_tau_corners the four corners, and `make cal-seeds` runs 30 seeds at each corner. At tt the time constant at code 7 (2.07 us) lies within 0.3 % of the threshold, so the comparator's offset decides between codes 6 and 7 there. A run takes 35 to 60 s of CPU per seed at one corner on a shared machine, so the 30 seeds at tt cost about 25 CPU minutes in CI.

`make cal-sweep` runs the same bench at 1.71, 1.80 and 1.89 V and at -20, 27 and 85 C with the process and passives of each corner. The supply moved no error by more than 0.03 %, so the table gives the range over the three supplies and the bank code.

| process and passives | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | +1.10 to +1.13 % (7) | -1.38 to -1.35 % (6) | +2.19 to +2.24 % (6) |
| ss, R and C high | -2.17 to -2.15 % (2) | +0.14 to +0.18 % (2) | -2.66 to -2.62 % (1) |
| ff, R and C low | +2.32 to +2.34 % (14) | +1.09 to +1.12 % (13) | +0.98 to +1.01 % (12) |

The crossed corners were run once each outside CI, with a corner header of their own at 1.71 V. Fast transistors with R and C high at 85 C gave -1.76 % at code 1, and slow transistors with R and C low at -20 C gave +1.38 % at code 14.

The stability bench (benches/stability.sp, bank code 15) gives the integrator loop 68.9 degrees of phase margin and its common-mode loop 64.0 degrees at tt (`signoff sim signoff/inucap.toml stability`, 22 December 2026), at an operating point that the bench reaches only through ngspice's transient fallback (cells/ccca_amp.md).

## Limitations

The preset ends 20 MCLK before the ramp, so it has 38 MCLK after the bank update to charge the plates through the threshold taps, about eight time constants at the largest bank code. The common mode of vint returns to vcm about 0.3 us after the preset, which does not touch the difference.
