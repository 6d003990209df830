# cal_comparator

cal_comparator decides, once per calibration step, whether the integrator ramped past a threshold. It contains the res_high_po divider that supplies the ramp to the integrator and the threshold, a StrongARM latch with two input pairs, and a latch that holds the decision between clocks.

## Divider

Two strings of res_high_po, 2 um wide, hang between div_top and div_bot. A PMOS switch from avdd (MEN) and an NMOS switch to avss (MENB) of equal on-resistance connect them while cal_en is high. With cal_en low the divider draws no current, and with cal_en high its taps sit at avdd/2 within 1 mV. Both strings share the two switches, whose resistance scales both strings alike and drops out of the ratio.

The ramp string (13 k, 11 k, 13 k) gives ramp_p and ramp_n about 0.5 V apart around avdd/2 while R_cal of the integrator loads them. The threshold string (93.11, 38.26 and 93.11 um long) gives th_p and th_n. It carries no load, and the threshold is the same while the ramp runs and when the comparator is clocked. The ratio that matters is therefore the unloaded threshold over the loaded ramp:

(th_p - th_n) / (ramp_p - ramp_n) = (T / tau) / (1 + h) = 0.6269

with T = 64 / 49.92 MHz, tau = 2.00 us and h = 0.0225. The threshold belongs to tau (1 + h) = 2.045 us, half a step above the target, because the search keeps a trial bit while the time constant is shorter than the threshold's and so ends on the code nearest the target. The loading of the ramp taps by R_cal (about 7 % at every corner) is inside this ratio, and it tracks because R_cal, the tap resistance and the threshold string are all res_high_po of one width. The threshold taps are decoupled by 5 pF each, about the capacitance behind vint at the moment of decision.

## Latch

The StrongARM has one clock switch (MTAIL) under four input devices of 40/1 um. The left branch holds in_n and th_n and the right branch in_p and th_p. The left side wins when

in_n - in_p > th_p - th_n

The integrator ramps vint_p - vint_n negative for a positive ramp_p - ramp_n, so the left side wins when the ramp has passed the threshold, that is when the time constant is shorter than the threshold value. Precharge PMOS devices hold the latch nodes at avdd while clk is low. Two inverters isolate the latch outputs from a NOR latch, which holds the decision while clk is low and drives out through an inverter. Without the inverters the input capacitance of the holding latch depends on its state and the comparator repeats its previous decision for overdrives of several mV.

| clk | state |
|---|---|
| low | precharge, out holds the last decision |
| high | evaluate, out follows the decision within 1 ns |

out high means that the trial bank bit stays set.

## Ports

| port | direction | description |
|---|---|---|
| in_p, in_n | in | vint_p, vint_n of the integrator |
| ramp_p, ramp_n | out | ramp taps into R_cal of the integrator |
| cal_en | in | enables the divider, 1.8 V logic |
| clk | in | high evaluates, low precharges, 1.8 V logic |
| out | out | decision, 1.8 V logic |
| avdd, avss | supply | 1.8 V and ground |

## Results

All figures come from schematic simulation of cells/cal_comparator.sch in ngspice with the corner headers of the sign-off set-up and the estimated wire loads of the schematic. The run names refer to the development testbenches listed at the end.

| figure | tt | ss_hot | ff_cold | ss_cold | run |
|---|---|---|---|---|---|
| threshold over loaded ramp | 0.62655 | 0.62620 | 0.62690 | 0.62675 | ratio |
| error against 0.6269 | -0.06 % | -0.12 % | -0.00 % | -0.03 % | ratio |
| ramp_p - ramp_n, loaded | 0.491 V | 0.466 V | 0.516 V | 0.467 V | ratio |
| th_p - th_n | 0.308 V | 0.292 V | 0.324 V | 0.293 V | ratio |
| tap common mode against vdd/2 | +0.5 mV | +0.8 mV | -0.8 mV | -0.4 mV | ratio |
| latch decided after the clk edge, 1 to 4 mV overdrive | 0.43 to 0.53 ns | 0.55 to 0.67 ns | 0.29 to 0.34 ns | 0.49 to 0.70 ns | cmpsweep |
| out settled after the clk edge, 8 mV overdrive | | | 0.40 ns | 0.69 ns | cmpdec |
| decisions at +1 and -1 mV around the threshold | wrong at -1 mV | wrong at +1 mV | wrong at -1 mV | wrong at +1 mV | cmpsweep |

| figure at tt | value | run |
|---|---|---|
| supply current, cal_en high / low | 96 uA / 6.4 nA | idle |
| input offset against the threshold, 30 seeds, mean | -1.55 mV | cmpmc |
| the same, sigma | 2.82 mV | cmpmc |
| the same, 3 sigma | 8.47 mV (2.6 % of the threshold) | cmpmc |
| decisions with the integrator, codes 0 and 5 / 6 and 15 | out high / out low | e2e |

The ratio run loads the ramp taps with the integrator's R_cal paths into its virtual grounds, held by the closed reset switches. In cmpsweep and cmpmc each input is driven through 500 Ohm with 5 pF on the node, at the common mode of the threshold taps, and one decision is taken every 400 ns with the sign of the overdrive alternating. In e2e the integrator ramps from the comparator's own taps for 64 MCLK periods and the comparator is clocked 10 ns after the input opens. That run used the first threshold string (ratio 0.6558, threshold time constant 1.955 us), which lies between code 5 (1.93 us) and code 6 (2.02 us), and the decisions follow. It was not run again with the present string.

## Limitations

The offset misses the limit of 0.5 % of the threshold (1.6 mV at 3 sigma) by a factor of about five, and the comparator cannot resolve 1 mV around the threshold at any corner. The input devices compare two differences of about 0.32 V, so the two devices of each branch sit far apart in gate voltage. Two effects follow.

- A difference between the common mode of vint and that of the threshold taps moves the trip point by about the same amount, because the branch currents depend on the common mode and the input devices leave weak inversion only late in the evaluation.
- The gates are kicked by the falling tail node. The kick differs between the branches because the high and the low device of each branch see different source impedances, so the trip point depends on the impedance behind vint.

Larger input devices lower the random part but raise the kickback. Devices of 224/1 um gave a systematic trip error of 5 to 10 mV, and 40/1 um gives the figures above. The cmpsens run gives the trip point, as the overdrive at which out changes, for a common-mode difference (vint minus taps) and for other source impedances behind vint.

| case | tt | ff_cold | ss_cold |
|---|---|---|---|
| 500 Ohm, equal common mode | -1.5 mV | -4.0 mV | +1.5 mV |
| 500 Ohm, vint 3 mV above the taps | -6.5 mV | -10.0 mV | -4.0 mV |
| 500 Ohm, vint 3 mV below the taps | +4.0 mV | +0.3 mV | +6.5 mV |
| 8 kOhm, equal common mode | -0.2 mV | -4.0 mV | +2.5 mV |
| 0 Ohm, equal common mode | below -12 mV | below -12 mV | below -12 mV |

The output common mode of the integrator sits within 2 mV of vdd/2 and the taps within 1 mV, but the reference vcm of the integrator comes from ccca_amp, whose own accuracy adds to the difference.

## Development testbenches

| run | what it does |
|---|---|
| ratio | integrator and comparator together, reset closed, ramp_en high and low, operating point |
| cmpsweep | decisions at listed overdrives around the threshold, inputs through 500 Ohm and 5 pF |
| cmpdec | as cmpsweep with four decisions, time from the clk edge until out is within 10 % of its rail |
| cmpmc | as cmpsweep with 15 alternating overdrives up to 12 mV, 30 fixed seeds |
| cmpsens | trip point with a common-mode difference of +-3 mV and with the input source at 0 Ohm and at 8 kOhm |
| idle | supply current from a transient with cal_en low and high |
| e2e | integrator and comparator together, reset, ramp from the taps, clock 10 ns after the input opens |
