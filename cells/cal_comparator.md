# cal_comparator

cal_comparator decides, once per calibration step, whether the integrator's ramp has reached the threshold. It contains the res_high_po divider that supplies the ramp and the threshold, a StrongARM latch with one input pair, and a latch that holds the decision between clocks.

## Decision on one difference

Before each ramp the integrator's plates are charged to the threshold taps th_p and th_n (integrator page, preset). The ramp then runs from vint_p - vint_n = th_p - th_n towards zero, and the decision is the sign of vint_p - vint_n. Both inputs of the latch therefore come from the integrator's outputs, at one common mode and behind one impedance. The common-mode difference between vint and the taps, and the kickback through unequal source impedances, which moved the trip point of the former latch with two input pairs by up to 20 mV, now act on both inputs alike. What remains is the random offset of one input pair, and it is referred to a threshold of about 0.6 V instead of 0.3 V.

A pre-amplifier with offset storage was the alternative. It was not chosen because it needs a sampling phase of its own, switches and capacitors on vint, and a reference for its reset, while the preset uses the integrator's existing reset switch and adds three switches per side. The preset also cancels the offset of the integrator's amplifier, because its virtual grounds sit at the same offset during the preset and during the ramp.

## Divider

Two strings of res_high_po hang between div_top and div_bot. A PMOS switch from avdd (MEN, 68/0.15 um) and an NMOS switch to avss (MENB, 16/0.15 um) of about 30 Ohm each connect them while cal_en is high. With cal_en low the divider draws no current. Both strings share the two switches, whose resistance scales both alike.

The ramp string (7.0, 20.2 and 7.0 kOhm, 2 um wide like R_cal) gives ramp_p and ramp_n 0.965 V apart at 1.8 V while R_cal of the integrator loads them. The threshold string (2.5, 2.56 and 2.5 kOhm, 4 um wide) gives th_p and th_n 0.60 V apart. Its source resistance at each tap is 1.7 kOhm, so that it charges up to 58 pF of plates within the preset. It draws 230 uA while cal_en is high. The preset ends with no current in the threshold string, so the ratio that matters is the unloaded threshold over the loaded ramp:

(th_p - th_n) / (ramp_p - ramp_n) = (T / tau) / (1 + h) = 0.6215

with T = 64 / 49.92 MHz, tau = 2.00 us and h = 0.0315. The search keeps a trial bit while the time constant is shorter than the threshold's, so the threshold sits h above the target for the search to round. h is half of the largest bank step (code 1 with R and C high), which makes the worst rounding error 3.2 % over the kit's spread. The loading of the ramp taps by R_cal (the tap resistance term) is inside this ratio, and it tracks because R_cal and the ramp string are res_high_po of one width. The threshold is taken at the end of the preset and the ramp runs later, when MEN and MENB carry 5.6 uA more, which lowers the ramp by about 0.02 %.

## Latch

The StrongARM has one clock switch (MTAIL) under the input devices MINN (in_n) and MINP (in_p), 100/1 um each, whose mismatch sets the offset. The cross-coupled devices are 4/0.5 um. The left side wins when in_n > in_p, that is when vint_p - vint_n has crossed zero and the time constant is shorter than the threshold's. Precharge PMOS devices hold the latch nodes at avdd while clk is low. Two inverters isolate the latch outputs from a NOR latch, which holds the decision while clk is low and drives out through an inverter.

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
| th_p, th_n | out | threshold taps into the preset switches of the integrator |
| cal_en | in | enables the divider, 1.8 V logic |
| clk | in | high evaluates, low precharges, 1.8 V logic |
| out | out | decision, 1.8 V logic |
| avdd, avss | supply | 1.8 V and ground |

## Results

The figures come from schematic simulation of benches/comparator.sp, which instantiates the integrator and the comparator with the buffers of their logic inputs (benches/cal_core.spice). The integrator is preset from the divider's own taps, released, ramped from the ramp taps and held with its input open, and the comparator is clocked 110 ns after the ramp. A bisection on the ramp length over ten runs finds the trip point as the value of vint_p - vint_n just before the clock edge at which the decision changes, to within 0.03 mV. `make characterise` runs it at the four corners and `make comparator-mismatch` runs 30 fixed seeds at each.

| figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| th_p - th_n | 599.3 mV | 569.0 mV | 630.2 mV | 569.8 mV |
| trip point, no mismatch | +0.00 mV | -0.01 mV | +0.01 mV | -0.01 mV |
| trip point, 30 seeds, mean | +0.09 mV | +0.09 mV | +0.09 mV | +0.16 mV |
| trip point, 30 seeds, sigma | 0.64 mV | 0.63 mV | 0.65 mV | 0.67 mV |
| trip point as a share of the threshold, mean + 3 sigma | 0.33 % | 0.35 % | 0.32 % | 0.38 % |
| threshold over loaded ramp, no mismatch | 0.62095 | 0.62076 | 0.62110 | 0.62123 |
| the same, 30 seeds, sigma | 0.00103 | 0.00101 | 0.00105 | 0.00103 |

At tt the ramp taps are 965.2 mV apart under load. The ratio lies within 0.11 % of 0.6215 at the four corners, and the mismatch of the two strings spreads it by 0.17 % (1 sigma). The run takes 25 to 40 s of CPU per seed and corner.

## Limitations

The trip point is taken against vint just before the clock edge. What the integrator does between the end of the ramp and that edge is part of the calibration bench (integrator page), not of this figure. The threshold string draws 230 uA during calibration.
