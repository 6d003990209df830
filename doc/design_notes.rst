Design notes
============

Each entry is a failure met while building inucap, with its cause and the fix that the design now
carries. Figures are from schematic simulation unless an entry says otherwise.

Class-D loop of the testbench
-----------------------------

The testbench closes the class-D loop around the IP with the dual-loop scheme of "A -121.5-dB THD
Class-D Audio Amplifier With 49-dB LC Filter Nonlinearity Suppression" (IEEE JSSC, vol. 57, no. 4,
2022), Sections II-A and II-B. The IP is H(s) = 4 (64/65) / (s tau) from the speaker to vint. The
testbench adds a second integrator with a feedforward (outer zeros at 80 kHz, Q 0.85), an inner loop
of 1.2 MHz bandwidth around the three-level PWM at 4.992 MHz whose RC low-pass has its corner at
42 kHz, the speaker fed into the inner loop's input (b0 = 1.45), and the DAC input fed forward into
the same node (a0 = 2.45 through a 110 kHz low-pass of Q 0.8). The table gives the loop gain broken
at the speaker, from the linear equations in inucap/loop.py (`python3 -m inucap.loop`, model, no
transistors), which also draws doc/loop_gain.png. The LC filter is varied by its capacitance.

.. list-table::
   :header-rows: 1

   * - f_LC
     - tau
     - crossover
     - phase margin
     - gain margin
     - gain at 20 kHz
     - step overshoot
   * - nominal (87.6 kHz)
     - 1.88 to 2.12 us
     - 283 kHz
     - 55.8 to 58.2 deg
     - 19.8 dB
     - 27.9 to 29.0 dB
     - 80 %
   * - -30 %
     - 1.88 to 2.12 us
     - 150 to 152 kHz
     - 33.1 to 37.0 deg
     - 25.9 dB, 10.2 dB down
     - 28.4 to 29.5 dB
     - 114 to 115 %
   * - +30 %
     - 1.88 to 2.12 us
     - 459 kHz
     - 59.2 to 60.6 deg
     - 15.4 dB
     - 27.7 to 28.8 dB
     - 63 to 64 %

At f_LC - 30 % and the short time constant the loop is conditionally stable, and a loss of 10.2 dB
of loop gain would make it unstable. The loop gain is 87 to 90 dB at 1 kHz in every case.

The first loop placed its outer zeros at 105 kHz (Q 1) with b0 = 1.3 and the low-pass corner at
45 kHz. At f_LC - 30 % it crossed over at 126 to 131 kHz with only 5.8 to 9.6 degrees of margin, where
a loss of 1.1 to 1.8 dB of loop gain made it unstable, and a small DAC step overshot by 93 % at the
nominal LC and by 137 % at f_LC - 30 %, where it took 163 to 244 frames to settle to 0.1 %. The zeros
now sit lower, with a lower Q, and the larger b0 and the lower low-pass corner add gain and phase lead
above the LC resonance, so the crossover at f_LC - 30 % moves up to 151 kHz.

The overshoot is still 64 to 115 %, against 20 % wanted. The outer loop has two integrators, so the
area of the speaker's error after a step is zero, and the slow rise through the LC filter must be paid
back as overshoot. A small overshoot needs a fast, exact feedforward or a faster loop, and both put
the DAC's shaped noise into the PWM input. The -1 dBFS tone near 20 kHz of the tone testbench already
needs 0.98 V of the triangle's 1 V. Random searches of the linear model over b0, the low-pass corner,
the zeros and the feedforward filter (a second-order low-pass, also with a lead-lag or a separate
low-pass on the b0 part), whose scripts are not kept, found no loop with at least 30 degrees of margin
and the tone's headroom that comes near 20 % of overshoot. The loop chosen keeps the tone's headroom
and settles a DC step to 0.1 % in 16.4 to 16.9 frames at the nominal LC (31.6 to 33.4 frames at
f_LC - 30 %).

With the nominal LC and an ideal IP the model gives -0.012 dB against 255/128 at 19.948 kHz, 0.90 V
of vint and 0.983 V at the PWM input for the -1 dBFS tone. The whole and tone testbenches use the
nominal LC. The tone testbench reads -0.024 dB with this loop (`signoff sim signoff/inucap.toml tone
--corner tt`, schematic), and the speaker peaks at 5.0 V differential when the loop closes, 23 us into
the run, before the record starts at 42.1 us.

Switches near mid-supply
------------------------

At ss_cold (1.71 V, -20 C) a transmission gate of nfet_01v8 4/0.15 and pfet_01v8 8/0.15 measures
30 kOhm at 0.9 V and 20 kOhm at 1.0 V, because neither device has enough gate drive there once the
body effect is counted. The output chopper would have been kilohms in series with R_in and would
have changed with the signal. Every switch whose channel sits near mid-supply (output chopper,
blanking, calibration input, bank, integrator reset, summing-node and V_A resets) is now an
nfet_g5v0d10v5 whose gate swings to PVDD through hv_level_shifter. Such a switch (W 4 um, L 0.5 um)
measures 604 Ohm at 0.9 V and 476 to 941 Ohm from 0.2 to 1.55 V at ss_cold (benches/switch.sp, run
by `make switches`, DC sweep of the two devices alone). The output chopper and
the blanking were moved from V_A to the integrator's virtual grounds, where the switch resistance
does not follow the signal, and they are one set of four switches.

Edge alignment of the DAC and the feedback chopper
--------------------------------------------------

In the first cut of cdac_array the feedback chopper's bottom plates crossed mid-swing well after
bit 0 of the DAC at tt, a skew of more than the 1 ns that the blanking budget allows. The feedback
transmission gates were doubled (W 40 um nmos, 80 um pmos) with stronger pvdd buffers, the
bottom-plate drivers of the DAC were scaled to a 0.5 ns time constant on bit 7, and each bit was given
two inverters of L = 0.5 um ahead of its pre-driver, so that bit 7 and the feedback plates, which
carry 256 of the 383 driven units per side, switch together. The edge times were read with a
development deck that is not kept in the project, so they are not given here; the gain, offset and
whole testbenches run these edges on the extracted array.


Two thresholds on the logic's clock
-----------------------------------

With an adc_bridge of in_low = 0.6 V and in_high = 1.2 V on MCLK, the frames of the logic in
d_cosim came out 26 % short. A level between the two thresholds passes as an unknown state, and the
RTL counts the unknown-to-one step as a second rising edge. The bridges now have a single threshold
at 0.9 V.

Threshold side of the calibration search
----------------------------------------

A search that keeps a trial bit while the trial time constant is shorter than the threshold ends
on the largest code below the threshold. The threshold must therefore sit half a step above the
target time constant, tau (1 + h) with h = 0.0225, for the result to round. The first calibration
arithmetic put it at tau (1 - h), which rounds one code low. The divider ratio is
(T / tau) / (1 + h) = 0.6269, with T = 64 MCLK periods.

Noise of the kit's 5 V devices
------------------------------

A fully-on nfet_g5v0d10v5 into 1 pF gave a negative noise power in .noise, as the kit is known to
do, and a fully-on pfet_g5v0d10v5 gave 16 % less than kT/C at tt. The noise bench therefore drops
the kit's noise of every 5 V device and injects 4kT gds from its operating point through a
current-controlled source across the device. That method gives kT/C within 10 % for both devices.

Bus ports of xschem
-------------------

xschem writes a bus pin such as bank[3:0] into the .subckt line as one word joined by commas. The
first integration run connected the integrator's ports out of order, and its amplifier sat railed
at 1.75 V with no loop gain in the stability bench. The cells use one pin per bit (dac_p7 to
dac_p0, bank3 to bank0).

CCCA amplifier
--------------

- The operating point settled with V_A near 0 V and the summing nodes near 0.1 V, a state that the
  pseudo-resistors make self-consistent. In a circuit the summing-node reset avoids it. The AC and
  noise benches steer the operating point off it with 1 GOhm from each summing node to vcm.
- The common-mode margin was 48 to 55 degrees, because the gate-drain capacitance of the output
  sinks coupled the output common mode into the shared bias node near 12 MHz. Each sink gate is now
  fed through 100 kOhm, which gave back about 15 degrees.
- The output common mode was up to 100 mV off. Mirror units had unequal finger widths and the tail
  did not sit at the voltage of its diode. Equal 5 um fingers, a load-bias replica at the tail
  voltage and a common-mode share of only 10 uA brought it within 7.6 mV.
- The 240 um2 input pair sat near triode and loaded the cascode node, which cost phase. The cascode
  tap was raised to vcm + 0.26 V.
- With a 30 uA reference divider, vcm was still settling into the 48 pF of summing-node load when
  reset ended, and the summing nodes were released 65 mV low at ss_cold. The divider now draws
  60 uA.
- A 1.7 V chopper flip left 8 to 15 % of its step at the end of the blank, because the class-A sink
  slewed. The sink gates are now also driven from the first stage through 0.5 pF (class AB), which
  allowed a smaller Miller capacitor.

DAC state stored at reset
-------------------------

The chopped gain read 17.61 dB at ss_hot (the limit is 17.73 dB) while tt read 17.86 dB. The gain
bench ran codes 135 and 120 from the start, and releasing the summing-node and V_A resets stored
the DAC state of that moment on C_F. V_A then swung between 0 and 1.64 V instead of +-0.82 V, which
saturates the output at 1.71 V. The pseudo-resistors would drain that charge only over
milliseconds. The logic now holds the DAC at mid-scale until the V_A short has opened, and the gain
bench does the same, which gave 17.89 dB at ss_hot.

Mid-scale still left one unit between the complementary halves (128 against 127 units on VREF),
and the reset stores that unit on C_F as 1.8 V / 32, or 56 mV, of unchopped DC on V_A. That is more
than the half of 0.1 Vpp that the swing budget gives the chopped offset. Both halves now show 128
units until the frame after V_A is released, in the logic and in the gain and startup benches.

Unchopped DC on V_A
-------------------

In the gain bench at tt without mismatch, V_A held +0.14 V of DC at code 120, which the integrator
saw as a 384 kHz square. With V_A saved in that bench, the DC was set in the frame between the
release of the summing nodes and that of the V_A short, and it stayed constant to the end of the
run, so neither the pseudo-resistors at large swing nor charge at the chopper edges added to it. In
that frame the amplifier ran open loop, and about 2 mV between the summing nodes drove its output
stage against the 600 Ohm short, which held V_A near 0.17 V. Opening the short stored that on C_F.
The short was replaced by two switches that close the loop across C_F (va_n to sum_p and va_p to
sum_n), so the amplifier stays in closed loop through the whole reset and C_F holds only its offset
when the switches open. The gain bench prints the DC as va_dc_135_mv and va_dc_120_mv, 0.03 to
0.14 mV at the four corners on the schematic.

Common mode of the CCCA under mismatch
--------------------------------------

The first 30-seed run of the startup bench at tt missed 5 us in 18 samples, each because V_A's
common mode stayed more than 20 mV from vcm to the end of the window (30 mV in sample 4). The
common-mode feedback acted only through the 10 uA share of the loads, driven by a degenerated pair
whose transconductance is too low to absorb the few microamperes by which mismatch sets the fixed
loads and the tail apart. A slow OTA now integrates the same error on 1.5 pF and adds up to 15 uA to
the current of the common-mode diode, which raises the common-mode loop gain at 1 kHz to 64 to 70 dB.
The fixed loads went from 4.5 to 4 units to leave it room. The 30 seeds then started in 0.64 to
0.98 us.

The first version of that OTA had a 160 um2 input pair, whose gate capacitance loaded the sensing
node (bypassed by only 0.1 pF per side) and took the common-mode margin to 51 degrees at tt and 45
at ff_cold in the stability bench. The pair is 20 um2 now, and the margin is 67.3 to 72.5 degrees.

Chopped gain through the integrator's input
-------------------------------------------

The gain bench used to multiply V_A by exact 64-MCLK windows of its own, so the circuit's blank never
entered the figure. It now averages the voltage across each R_in, which is zero while the chopper
switches are open, with a sign that flips in the middle of the blank. That voltage is not quite
zero in the blank. The capacitance at the switch end of R_in follows V_A's chopper step through R_in
with a time constant of a few nanoseconds, and about a quarter of the step is still across R_in in
the middle of the blank. The current that charges it reaches the virtual ground when the switch closes. At tt the
figure is 17.784 dB against the 17.891 dB of the old window, and most of the difference is the
output chopper switch in series with R_in, which the time-constant trim absorbs in closed loop.

Chopper edges in the start-up window
------------------------------------

The startup bench first read its whole window as start-up, because after the DAC went live every
chopper edge moved V_A's common mode by up to 70 mV for a few nanoseconds inside the blank. Each
common-mode error is judged through a low-pass of two MCLK periods, which a start-up failure of
microseconds still passes.

Integrator and comparator
-------------------------

- With int_reset high and the input open, the input common mode equals the output common mode, and
  the amplifier rested with both outputs near 0 V. A start-up branch pulls the first-stage outputs
  down while the sensed common mode lies well below vcm.
- Parking a switched-out bank plate on vcm put up to 27 pF on each virtual ground at code 0 and
  tripled the error of the calibration read. Switched-out plates are shorted to their own virtual
  ground instead.
- The reset took 1.25 us with 10 uA per input device and 8 pF Miller capacitors. It now runs at
  20 uA per side with 6 pF, and the input pair is 200/6 um to keep 0.19 V of tail headroom at
  ss_cold.
- Read 10 ns after the ramp stops, vint was 0.6 % (code 0) to 2.5 % (code 15) above its settled
  value, so the search would have trimmed the time constant long. The comparator is now clocked in
  count 5 of the frame after the ramp (about 110 ns after the input opens), and the integrator
  reset and bank update follow at counts 7 and 8. The ordering that the design review asked for is
  kept: nothing moves vint between the end of the ramp and the decision.
- The comparator's holding latch loaded the latch nodes unequally and repeated its last decision
  for several millivolts. Inverters now isolate it, and it is a NOR latch. Input devices of 224/1 um
  gave 5 to 10 mV of systematic error from kickback, so they are 40/1 um.

Calibration at the corners
--------------------------

In the whole bench the search ends on bank code 5 at tt (time constant 1.927 us, -3.7 %), code 0 at
ss_hot (-3.3 %), code 12 at ff_cold (-4.8 %) and code 0 at ss_cold (1.823 us, -8.9 %), against the
specification's 6 %. At tt code 6 (about 2.02 us) lies 1.3 % below the threshold of 2.045 us, so the
search should have kept it. At ss_cold the ramp with code 1 ends about 14 mV above the threshold and
the comparator still decided low. The comparator compares two differences of about 0.3 V in one
StrongARM, and its trip point moves by about 1.8 mV for each millivolt of common-mode difference
between vint and the threshold taps. Its random offset was also five times its budget, and at
ss_hot the bank could not reach below code 0, whose time constant was already 3.2 % short.

The integrator's plates are now preset to the threshold taps before each ramp, so that the ramp ends
at a zero crossing of vint_p - vint_n and the comparator's single input pair sees one small
difference from two equal sources (cal_comparator page). The threshold is 0.6 V instead of 0.3 V. The
trip point stays within 0.02 mV of zero at the four corners without mismatch, and within 0.38 % of the
threshold at mean plus 3 sigma over 30 seeds at each corner (benches/comparator.sp, schematic).

Preset released into the ramp
-----------------------------

The first version of the preset ended at the MCLK edge that started the ramp. When the plate nodes
joined the amplifier output, which sat at the virtual ground during the preset, the output had to
move by about 0.3 V per side, and the virtual grounds, floating on the plates, moved by up to 0.4 V
differentially for about 150 ns. The current through R_cal follows the virtual ground, so the ramp
delivered 1.7 % more charge than its taps and 64 MCLK account for. The search then kept code 7 at
tt, whose time constant through R_in measured 2.092 us, +4.6 % (benches/cal.sp, tt, schematic). The
preset now ends 20 MCLK before the ramp. When the ramp starts, vint_p - vint_n lies within 0.4 mV
of th_p - th_n at every corner, and the calibration and the path through R_in agree within 0.3 %.

Range of the bank
-----------------

With the kit's res_high_po and MIM corners, its body temperature coefficient and the width that the
transistor corner gives the resistor, R x C spans 0.734 (slow transistors, R and C low, -20 C) to
1.327 (fast transistors, R and C high, 85 C) of typical. C_int of 16 plates left code 0 at 85 C with
R and C high only 2.4 % from the target, less than a step, and a bank of 16 fixed plates and 15
switched ones cannot keep a step of room at both ends of that range. C_int is now 14 plates of
30.94 um, which puts the target 1.32 steps inside both ends (benches/integrator_tau.sp, crossed
corners, schematic), and the threshold sits 3.15 % above the target, half of the largest step.

Speaker common mode in the whole testbench at ss_cold
------------------------------------------------------

With the preset and the new bank, the whole bench at ss_cold calibrated to code 2 (-2.24 %), but the
run was void, because the speaker's common mode rang at about 95 kHz and reached 70.8 mV from 1.8 V.
The IP's own waveforms were nearly those of the previous cells: the common modes of vint and V_A
stayed within 1 mV of the same ranges, and vint_p - vint_n followed the same course. The ring
depends on the time step instead (whole bench with a waveform dump added, ss_cold, schematic). At
ss_cold with the previous cells the common mode moved 12.2 mV with the bench's 10 ns step and 36.8
mV with 5 ns. With the present cells it moved 70.8 mV with 10 ns and 35.4 mV with 5 ns, and with 5
ns the ring started before the loop closed, while the PWM idles at 50 %. The excitation therefore
comes from the way the time step resolves the PWM's edges in the testbench loop, and the high-Q
common mode of the filter keeps it. Since the testbench's PWM damps the filter's common mode (below),
the whole bench at ss_cold moves it by 8.6 mV with the 10 ns step.

Start-up with an input offset
-----------------------------

With 5 mV in series with one CCCA input (whole bench at tt, outside CI), V_A was held at 93 mV
differential by the reset short and its common mode sat 45 mV above vcm until the short opened two
frames after reset, because the amplifier ran open loop against the short. With the loop closed
across C_F during reset the common mode stays in place. The startup bench (make startup-offset)
gives 0.67 us at tt and 1.39 us at ss_cold for +5 mV and -5 mV, and V_A starts 5.0 mV from zero after
release, the offset itself, on the schematic.

Testbench
---------

- In the first whole-circuit run the code file was read three frames early, because the count of
  the logic also rests at 0 during the two cycles of the reset synchroniser. The code source now
  waits for the synchronised reset.
- Icarus, inside d_cosim, cannot go back in time. With MCLK generated in the Verilog wrapper and
  the default output delay of 1 ns, ngspice sometimes cut a time step that the logic had already
  passed, and the run reported a time reversal. The logic's outputs now leave d_cosim 12 ns after
  the clock edge, more than the 10 ns maximum time step, which moves every logic edge by the same
  12 ns. MCLK runs inside the wrapper so that ngspice does not stop at each of its edges, and the
  10 ns step (against 2 ns first) cut the points of the whole bench by 2.5 times.
- The class-D loop of the testbench ran away in the first closed-loop run, because vint_p - vint_n
  falls while the speaker lies below its target (the integrator inverts) and the loop assumed the
  other sign. The loop takes polarity = -1.
- A -1 dBFS tone near 20 kHz read +0.50 dB against 255/128 through the testbench loop alone, and
  needed 3.2 V of vint. The DAC input now also feeds the inner loop directly (the a_0 path of
  Section II-B of the LC-suppression paper) through a 100 kHz low-pass, which leaves -0.006 dB and
  0.67 V of vint with an ideal stand-in for the IP.
- A step of 25 % of full scale drove the CCCA out of its range for about a microsecond while the
  loop caught up, and a summing node left the tap by 0.49 V, which voids a run. The step of the
  whole testbench is 8 % of full scale (0.144 V at the DAC input).
- A PULSE source with zero pulse width inside a subcircuit lost its fall time in ngspice 45, and
  the triangle of the PWM drove the speaker's common mode to 0.15 V. The triangle is a repeating
  PWL.
- At ss_hot the operating point of the stability bench converges only through ngspice's transient
  fallback, after gmin and source stepping fail, and sign-off notes that a node may be unsettled.
  Node sets on the summing nodes, V_A and vint did not change that, and the margins at that corner
  moved by less than 0.3 degrees with them.
- The noise bench first added its 4kT gds injectors on nodes named after the core's ports instead
  of the testbench's nets, which left avss floating and the operating point failed.

Layout of the CDAC array
------------------------

- Magic counts metal 4 over a MIM as capacitance to the unit's own bottom plate, because the MIM
  layer does not stand between the two metals in its extraction stack. The summing-node straps
  therefore put about 0.98 fF beside every active unit (125.4 fF between sum_p and bp7_p for 128
  units and 32.4 fF between sum_p and va_n for 32, in the netlist that
  `signoff extract signoff/cdac_array.toml` writes), which alone would read as 32 fF across C_F.
  The same amount sits on every DAC, C_FB and C_F unit, so the capacitor ratios keep their values.
  The array testbench takes the unit from bit 7 and judges only what C_F carries beyond 32 of them.
- With the V_A track of each row in the gap between rows, the array testbench read 3.41 fF on the P
  summing node and 1.36 fF on the N one at tt, on the extracted array. Nothing shields a track there
  from the straps of its own row and the next. V_A now runs under the plates, and the row reads 0.92
  and 0.27 fF there.
- The bit 7 and feedback tracks first ran side by side under each row, with bit 6 on the other side
  of bit 7, 0.18 um apart. `signoff extract signoff/cdac_array.toml` then gave 373 fF between bp7_p
  and fb_p and 288 fF between bp6_p and bp7_p, and 1.18 pF of wiring on bp7_p against the 104 fF
  that the schematic had estimated. The heavy tracks now alternate with those of bits 0 to 2, which
  hardly appear in a row, and bp7_p carries 1.00 pF (215 fF of it to fb_p, mostly between the
  plates of neighbouring units). The feedback plates carry 1.08 pF and V_A 0.33 to 0.49 pF.
- The first draw failed Magic's full rules at every via. Magic sizes a via with its metal enclosure
  (via1 0.26 um, via2 0.28 um, via3 0.32 um) and wants the metal to reach further on two opposite
  sides. The vias are drawn at those sizes, and each stub, pad and track reaches past them.
- The drain bars of the nmos band came within 0.08 um of the avdd rail of the band above (met1.2).
  The bands stand 0.5 um further apart.
- In the test of the array testbench, an ngspice voltage-controlled switch that conducted in the
  operating point after `alterparam` and `reset` read as open in the AC analysis that followed, so
  bit 7 of the stand-in drives its plates through behavioural conductances instead.
- With the extracted array in place of the schematic, `signoff sim signoff/inucap.toml whole
  --corner tt` did not finish within its 40 minutes (2390 s of CPU), while the schematic took 458 s.
  Shortened copies of the deck, outside the project, ran the extracted array at nearly the speed of
  the schematic with ngspice's default solver or without the sub-femtofarad couplings of the
  extraction, and slowed down many times over with KLU from the supply ramp on. The whole, tone,
  offset and gain testbenches select KLU. This stays open. A testbench that runs the extracted array
  needs the default solver, or a check that KLU keeps its speed there.

Common mode of the testbench's filter
-------------------------------------

After the CCCA's reset was reworked, the speaker's common mode in the whole testbench moved by 45
to 48 mV after reset on the schematic (tt, ss_cold, ff_cold), against the 50 mV that voids a run,
and at tt with the extracted array it rang at 88 kHz with a growing amplitude of up to 29.6 mV. The
filter's common mode is damped only by the 0.1 Ohm switches (Q near 18), and every shift of a pulse
edge of the three-level PWM kicks it. The same loop with an ideal stand-in for the IP in ngspice rang
by 15 mV with a decay of many cycles. The testbench's PWM now moves the duty of both bridges together
against the filter's common-mode current, which acts as 1.8 Ohm in series with the common mode and
leaves the differential duty alone. With the ideal stand-in the common mode then stays within 6 mV.

Solver with the extracted array
-------------------------------

With the extracted array, the whole testbench at tt did not finish in 40 minutes under KLU, and a
copy of it cut at 12 us was still running after 4 minutes, where the default sparse solver took
81 s. The extraction adds several hundred coupling capacitors of under 1 fF. Every deck now uses
ngspice's default solver, and the whole testbench takes 13 minutes at tt.

Run time of the noise testbench
-------------------------------

The noise testbench took about 13 minutes a corner, because every .noise command solves the
operating point again, and this circuit's operating point fails gmin and source stepping and is
found only by ngspice's transient fallback, in about 20 s. With a separate command for the audio
band and for each of the 16 harmonic bands, that made 17 operating points a phase. The harmonic
bands now come from one linear sweep whose points lie exactly on the odd harmonics of 384 kHz, with
each device's density at the centre taken for its band of 40 kHz. At tt the estimate is 2.60 uVrms
with the extracted array, where the band sweeps gave 2.64 uVrms on the schematic, and the testbench
takes 3.5 minutes.

Start-up window of the whole testbench
--------------------------------------

The start-up figure was the last moment before reset release at which a common mode was off, so it
could never exceed the 5 us between the end of the supply ramp and reset release, and a dead
integrator bias still passed. The window now runs until the integrator's first ramp has ended (four
frames after reset), and a common mode still off there prints the whole window, 10.3 us. The first
run with it failed at tt (8.99 us), because the CCCA's output common mode left vcm by 92 mV when the
old V_A short opened, a fault that the reset rework then removed. After the calibration rework
it failed again at 8.15 us (tt) and 8.97 us (ss_cold), from two events that are not start-up: the
preset of the integrator's plates moves vint's common mode by up to 0.1 V before the first ramp, and
the first frame with a live mid-scale code flips every DAC bit, which moved V_A's common mode past
20 mV for 10 ns through the 20 ns low-pass. The integrator's common mode is now judged until the first
preset and again at the window's end, and every term goes through a low-pass of two MCLK periods, as
in the start-up testbench. With the integrator's bias pin wired to a misspelled net the figure is
10.34 us at tt (planted in tests/faults/integrator_bias_open.patch).

- In the comparator bench, let passed = decision > 0.9 wrote the decision into a file named 0.9,
  because > after let redirects the output in ngspice's control language, and a trip point outside
  the bracket would have been bisected as if it lay inside. The bench compares with gt, and a trip
  point outside the bracket is now reported at the bracket's end, past the limit.
- A node named ramp in the comparator bench shadowed the control variable of the same name after
  each transient. Loop state that must outlive a run is kept in set variables, not in vectors, because
  every run starts a plot of its own.

Operating point of the noise testbench
--------------------------------------

The first CI run with every bench on the extracted array gave 6.2e13 uVrms of noise at ss_cold, with
the integrator's start-up devices (MSUP and MSUN) on top of the list. The bench held the speaker at
3.3 V and fed vint back into it through a 1000 s low-pass, meant to hold the integrator at DC, but the
speaker reaches the summing nodes only through C_FB, so nothing held the integrator. At ss_cold
Newton's method and gmin and source stepping all failed in the .noise run, and its fallback, a
transient operating point, left the integrator with its start-up pull-downs on and almost no gain
from V_A to vint, so every source referred to the input came out enormous. A coil of 1 GH across
each integrating capacitor now stands in for the class-D loop at DC (with 30 to 40 pF it rings near
0.9 Hz, and changes the response at 20 Hz by 0.2 % or less); the operating point is solved first,
checked (vint within 0.1 V of vcm, V_A within 50 mV), and handed to the .noise run as a nodeset of
every node, whose own operating point is checked again. ss_cold then gave 2.36 uVrms
(`signoff sim signoff/inucap.toml noise --corner ss_cold`, extracted array).

Planted faults after the array was drawn
----------------------------------------

Once every bench of inucap.toml ran on the extracted array, the fault that builds C_F from 36 units
still patched only the schematic, so the gain bench never saw it. The patch now changes the drawn
array too (the two pairs of dummies that end each side's placement become C_F units), so the views
still match, and the gain bench reads 16.89 dB at tt with it.

The fault that opens the integrator's input for two MCLK periods lowers the chopped gain by
0.14 dB. It failed the gain row only while the bench read the gain 0.12 dB low, before the drop
across the chopper switch was taken into the figure; with the bench corrected it leaves the gain
inside the row's window of 17.73 to 18.13 dB (17.77 dB at tt against 17.91 dB without it, one
gain run of each), so no row of the specification can catch it. It stays
in the list of faults and is listed in signoff/pending as a miss.

Run time of the offset testbench
--------------------------------

The offset row runs 30 seeds of two transients each on the extracted array, about 5.5 minutes of one
core per seed, which made it the largest part of CI. The slope is now read over four chopper
periods instead of eight; at tt with mismatch sample 1 the residual moved from 18.670 uV to
18.663 uV (one run of the offset deck that read both records).

Code files of the logic's d_cosim
---------------------------------

The whole, calibration and tone testbenches gave the logic its code file as an argument of the
d_cosim .model line. ngspice lower-cases that line, so in a checkout whose path held capital letters
the logic found no code file and all three benches failed at every corner. The code tables are now
compiled into the d_cosim images (build/rtl/inucap_cosim_whole.vvp and inucap_cosim_tone.vvp, from
build/codes/*.svh, which benches/codes.py writes), and no file path passes through ngspice.

Planted start-up fault against the CI time limit
------------------------------------------------

In the CI run of commit 4121686 on a clean clone, the planted open integrator bias was still running
the whole testbench after signoff's 60 minutes for a fault, and the run failed on that time-out. With
the integrator dead the class-D loop runs away, and one corner took 41 minutes at tt against 13 to 21
minutes for a clean run. The whole testbench now pauses five frames after reset, past the start-up
window, and ends there with the start-up figure alone when a common mode is still off; a clean run
resumes and gives the same figures as before (tt and ss_cold, `signoff sim signoff/inucap.toml whole`).
The fault then runs in 18 minutes for tt and ss_hot side by side, and still reads 10.34 us.

The next CI run, with that change, failed on the same time-out. With the fault planted, a corner
took 17 minutes (ff_cold and ss_cold side by side, `signoff sim` of the patched copy, both 10.34 us).
Four corners beside five other faults do not fit in 60 minutes. The open bias is now judged on the
start-up row without the class-D loop (startup_reset), whose bench ends 9.1 us after reset: 14.15 us
at all four corners, 73 seconds for three corners side by side.

The pause itself never worked. ngspice 45 rejects `stop at` with a substituted vector ("Syntax error
parsing breakpoint specification" in every run's log), so each run went on to its end, and the
17 minutes were a whole faulted run rather than 12.5 us. The deck now pauses with `stop when`, whose
condition holds at every later step, and deletes it before it resumes. The log of the clean run at tt
shows the pause, and its figures are those of the run before, except the step error, which moved with
the class-D loop of R17 (`signoff sim signoff/inucap.toml whole --corner tt`).

Routing of the logic against the first row's rail
-------------------------------------------------

The first run of the stock OpenROAD flow on inucap_logic (flow/run.py, sky130hd) left one met2
spacing violation that the detailed router did not clear in 20 iterations: the mclk pin on the top
edge of the die sat beside a VSS via stack of the top row's rail, at the default core margin of
about 1 um. flow/config.mk now sets CORE_MARGIN to 4 um, and the run routes with no violation.

The platform's config.mk names KLayout's DRC deck, so a design's config.mk cannot replace it, and
the first run checked its layout with the stock deck on four threads. flow/run.py now writes a copy
of the deck with one thread into the run's own folder and names it on the make command line.

With both changes, `signoff sim signoff/inucap.toml flow` (one run, 344 s for the flow and the DRC)
gives 1.467 ns of setup slack, at the slow corner, and 0.074 ns of hold slack, at the fast corner,
with the 5 % derate, and no routing or DRC violation. The routed logic has 251 standard cells
(2988 um2 without taps and fill) on a die of 85.9 x 85.9 um. The worst setup path is the
comparator's decision into the search registers, which the constraints give half an MCLK period
although the logic reads it one and a half periods after the comparator is clocked. The worst hold
check is the removal of the synchronised reset at the flip-flops that it clears.

Decision timing in the logic's bench
------------------------------------

The first version of the self-checking bench around the model (verif/inucap_logic_bench.sv) took
vint one MCLK after the ramp ended and compared it with vint at the comparator's clock. A decision
half an MCLK after the ramp, which the ordering of the calibration allows, was then compared with a
stale value and counted as a failure. The bench now takes vint on the edge that ends the ramp, where
the model has taken its last ramp step, and requires only that the comparator is clocked at least
half an MCLK after the ramp, with the ramp, the integrator reset and the preset off and the bank
unchanged.

Real-number model: leakage of the speaker's out-of-band noise
-------------------------------------------------------------

The first SNR figures of the model came from a rectangular window over a coherent record of the
speaker, averaged over each frame. With the drawn units replaced by exact binary weights and no
device noise, the model read 96.3 dB where the modulator's codes alone read 109.8 dB, and the excess
was a white floor near -139.5 dBc per Hz. A linear PWM and an ideal integrator in place of the IP
left it unchanged, and a modulator with an out-of-band gain of 1.6 instead of 2 lowered it, because
the speaker carries the modulator's out-of-band noise up to the peak of the loop near 100 kHz and the
ends of a record that is not periodic in that noise leak it into every bin. The spectrum is now taken
through a four-term Blackman-Harris window, with four bins on each side of the tone and of each
harmonic given to that line: 111.6 dB for the same record, and 111.6 dB for the codes.

Real-number model: linearity of the drawn DAC
---------------------------------------------

The model bench reads every group of the drawn array from its extracted netlist
(`signoff sim signoff/inucap.toml model --corner tt`, benches/model_array.sp). In the first drawn
array each DAC bit carried 0.25 to 2.8 fF beyond its units at tt, the largest on bit 0 (4.3 to 5.3 %
of a 54.04 fF unit), while bit 7 carried less than 0.5 fF either way. These are systematic weight
errors of the 8-bit DAC, which the modulator's codes exercise at every level, and chopping does not
remove them. With them the model gave 83.55 dB of SNR, -0.0386 dB of gain against the transistors and
THD of -74.8 to -78.4 dBc over three seeds of the array. With exact binary weights and the same
parameters otherwise it gave 109.3 dB of SNR and -115.6 dBc of THD.

Replacing the drawn weight of one bit at a time in those records shows that an error costs SNR
mostly in the low bits, whose codes are close to white, and THD mostly in bits 3 to 6. Bit 0 alone
held the SNR near 84 dB. The script of that study is not kept in the project, so its figures are not
given here. The errors must stay near 0.1 fF on bits 0 to 2 and below about 0.3 fF on bits 3 to 6
for 100 dB.

The netlist of `signoff extract signoff/cdac_array.toml` shows where the extra capacitance sits.
The table gives each bit's coupling onto its own summing node beyond as many units of bit 7, for
the P and N summing nodes, in fF, after each change to layout/cdac_array.tcl. Attempts 1 to 3 were
judged from the netlist alone, and the model bench ran on the first array and on attempts 4 and 5.

=============================================== ========= ========= ========= ========= ========= ========= =========
layout                                          bit 0     bit 1     bit 2     bit 3     bit 4     bit 5     bit 6
=============================================== ========= ========= ========= ========= ========= ========= =========
first array                                     2.40 2.76 0.69 0.76 0.21 0.24 0.82 0.82 1.16 1.06 1.17 1.11 0.38 0.51
1: avss metal 3 under the summing-node spines   0.30 0.35 0.51 0.55 0.14 0.16 0.65 0.65 0.89 0.82 1.03 0.99 0.28 0.40
2: and avss metal 2 over the gaps of columns    0.27 0.31 0.46 0.51 0.11 0.12 0.35 0.37 0.50 0.48 0.49 0.49 0.28 0.24
3: and over the gaps of rows                    0.26 0.30 0.15 0.17 0.09 0.11 0.27 0.28 0.03 0.07 0.35 0.35 0.20 0.16
4: spines 14 um out, tracks reordered           0.03 0.03 0.07 0.07 0.05 0.06 0.23 0.24 0.18 0.18 0.01 0.03 0.26 0.23
5: gaps filled, notches only at long stubs      0.02 0.02 0.02 0.03 0.04 0.05 0.13 0.15 0.15 0.16 0.07 0.09 0.18 0.10
=============================================== ========= ========= ========= ========= ========= ========= =========

In the first array the bottom-plate spine of bit 0 ran 0.7 um beside the metal 4 spine of its
summing node for about 96 um, and those of bits 1 and 2 next to it. Attempt 1 put an avss plate of
metal 3 under each summing-node spine, 1.3 um wider than the spine on its outer side, and moved the
bottom-plate spines 1.5 um farther out. Bits 1 and 3 to 5 kept most of their error, which sat in the
tracks where no bottom plate covers them. Attempt 2 laid avss metal 2 over the tracks in every gap
between columns, and attempt 3 also in every gap between rows, with a notch at each unit's stub,
and extended the metal 3 plate to the array's edge. The third layout failed DRC there (capm.11 and
capm.2b_a against the MIMs of column 0), so the plate now stops 1.26 um short of the bottom plates.

Two more sources remained in attempt 3, both found by moving one feature at a time. The bottom-plate
spines still coupled 0.25 fF onto bit 0 across the avss plate, and less than 0.05 fF once they start
14 um from the array instead of 6.5 um. The tracks beside the avss track under the strap
(slots 2.85 and 4.9 um) coupled about 0.3 fF onto a bit with 16 or 32 units wherever they lay. In
attempt 4 those two slots carry C_FB and V_A, whose error sets the closed-loop gain and the array row
and leaves the DAC's steps alone, and the block is 18 um wider. Attempt 5 widens the metal 2 between
columns from 1.2 um to the whole gap, lets the metal 2 between rows reach to 0.14 um from the stubs
and notches it only at the units of bits 1 and 5, whose stubs reach into the gap, and swaps the
tracks of bits 2 and 4. It is the layout as drawn now. Bits 3, 4 and 6 keep 0.1 to 0.2 fF, whose
source was not traced.

The model bench gave the figures below (`signoff sim signoff/inucap.toml model --corner tt` and
`--corner ss_cold`). The THD of the last two layouts follows the mismatch of the units from seed to
seed.

============= ======== ============ =========== ============== ====================
layout        corner   SNR (dB)     gain (dB)   THD (dBc)      THD over seeds (dBc)
============= ======== ============ =========== ============== ====================
first array   tt       83.55        -0.0386     -74.79         -74.8 to -78.4
first array   ss_cold  84.78        -0.0526     -75.84
4             tt       104.46       -0.0362     -83.72         -83.7 to -88.2
4             ss_cold  105.00       -0.0506     -84.37         -84.4 to -88.3
5             tt       106.14       -0.0363     -85.33         -85.3 to -88.3
5             ss_cold  106.50       -0.0510     -85.79         -85.8 to -88.2
============= ======== ============ =========== ============== ====================

The gain column is the model's chopped gain less that of the transistors, and the THD column the
worst of three seeds of the array. With attempt 5 the chopped gain reads 17.909 dB at tt (`signoff
sim signoff/inucap.toml gain --corner tt`, against 17.912 dB with the first array in the Results of
the project's overview and 17.906 dB with attempt 4), and `signoff run signoff/cdac_array.toml` ends
in SIGNOFF PASS with 0.14 to 0.44 fF across C_F beyond its 32 units at the four corners (attempt 4:
0.21 to 0.65 fF).

Logic at transistor level in the whole testbench
------------------------------------------------

The power row leaves out the logic, which runs in d_cosim without a supply. `make logic` synthesizes
rtl/inucap_logic.sv with Yosys onto sky130_fd_sc_hd at tt (logic/synth.tcl, 200 cells of which 53
are flip-flops, 2276 um2), and inucap/logic_netlist.py turns Yosys's netlist into
build/logic/inucap_logic.spice, a subcircuit of the kit's cells with its own vdd and vss. In the first
synthesis dfflibmap left every flip-flop with an enable and an asynchronous reset unmapped, and Yosys's
check found outputs without a driver. dfflegalize now turns them into a multiplexer ahead of a plain
flip-flop of the kit before the mapping.

A copy of that subcircuit was placed in the whole testbench on a supply of its own, with its clock
stopped outside six of its frames inside the power window. The copy holds about 2550 transistors
against about 700 in the rest of the stage, and every one of them is evaluated at each time step of
the whole run, clocked or not. With the copy the run at tt did not end within the bench's 40 minutes
(`signoff sim signoff/inucap.toml whole --corner tt`), where it took 18.7 minutes without it, so the
copy is not in the testbench and the logic's power is not yet measured.

A testbench of the synthesized logic alone was tried next: the subcircuit on its own supply at tt,
MCLK at 49.92 MHz and every input through 50 Ohm with 0.3 ns edges, each output loaded by a buffer
input and 20 fF, and the power averaged over four frames after the calibration, sixteen frames after
reset. It did not end within the 20 minutes given to it, with a print step of 0.1 ns nor with one of
2 ns, and a copy cut to its first frame was still far too slow for CI. The cause of the small steps
was not traced, and that testbench is not in the project. The logic's power stays open in
signoff/pending.

Summing nodes after reset at 85 C
---------------------------------

A static run of the whole core after reset, with the logic's outputs held and the speaker at its
operating point for 600 s (benches/hold.sp, `signoff sim signoff/inucap.toml hold`), found the CCCA in
its state with the input pair off within seconds at 85 C. With pseudo-resistors of 0.42/1 um the
summing nodes ended 709 to 720 mV below the tap and V_A's common mode 847 to 942 mV below it, at
ss_hot and with the tt and ff corners at 85 C. No earlier bench could see it, because every other
transient ends within about 100 us of reset, and the stability and noise benches tie each summing
node to vcm through 1 GOhm.

After reset only the pseudo-resistors set the DC level of the summing nodes. The n+ junctions on each
summing node, the drain of MRSP (nfet_g5v0d10v5, 4/0.5 um) and the source of MRFP, leak 0.64 pA into
the substrate at 85 C, and a pair of 0.42/1 um saturates at 0.27 pA, so the nodes sink until the
input pair turns off. The pair is now 0.15 um long. Its channel then carries far more than the
junctions leak, and at room temperature it is still about 30 GOhm (`make pseudo-resistor`, plain
ngspice on the kit's models, no cell around the devices):

============ ============ ============ ============ ================== ===============
case         pair, 16 mV  pair, 0.3 V  pair, 0.6 V  1 um pair, 0.3 V   leakage at 0.9 V
============ ============ ============ ============ ================== ===============
ss, 85 C     3.99 pA      20.5 pA      25.9 pA      0.27 pA            0.64 pA
tt, 85 C     23.4 pA      127 pA       171 pA       0.28 pA            0.64 pA
ff, 85 C     112 pA       642 pA       910 pA       0.28 pA            0.64 pA
tt, 27 C     0.51 pA      2.55 pA      3.67 pA      0.0006 pA          0.0005 pA
============ ============ ============ ============ ================== ===============

At ss and 85 C the pair carries 32 times the leakage at 0.3 V and presents 4.0 GOhm at 16 mV, which
with C_F of 1.7 pF is a time constant of about 7 ms. Its current saturates, so even at ff and 85 C
a V_A step of 0.6 V drives at most 0.91 nA through it, 1.2 fC in a chopper half-period against the
2 pC that C_F holds at that swing. The MRSP and MRFP junctions were left as they are, because the
width of MRSP sets the reset-state gain and the start-up.

With the short pair the hold testbench keeps both summing nodes within 2.1 to 9.1 mV of the tap and
both output common modes within 1.7 to 4.1 mV over the four corners and with the tt and ff corners
at 85 C (`signoff sim signoff/inucap.toml hold --corner tt,ss_hot,ff_cold,ss_cold` and `--corner
tt,ff_cold --at temp=85`). Ten seeds of the kit's mismatch at ss_hot (`--samples 10`) kept the
summing nodes within 1.6 to 4.1 mV, the common modes within 9.3 mV and V_A's differential DC between
-2.0 and +3.4 mV at the end of the run. The slowest corner is ss_cold, where the pair is weakest and
the summing nodes still move 0.75 mV in the last minute, at about 13 uV/s.

The first cut of the testbench started the speaker's LC filter from zero. Its ring near 50 kHz
moved the summing nodes' common mode by more than 0.3 V, and within 10 us of the end of reset the
CCCA (then with the 1 um pairs) sat in its state with the input pair off. The filter now starts at
its operating point, as in the whole testbench, because the stage needs the speaker's common mode
settled before reset ends.

The planted fault with the 1 um pairs was first declared on the row at the four corners, where the
broken circuit took 215 to 402 s a run at the cold corners, 11 core-minutes in all. It is declared on
the 85 C row, whose two runs fail within a minute each.

The testbench uses gmin of 1e-18 S. With 1e-15 S the simulator's own conductance across the two
junctions draws about 2 fA from each summing node, and at the cold corners, where the kit's real
leakage is many orders smaller, the first cut's summing nodes drifted 2.7 to 5.6 mV in the last
minute of the run for that reason alone.

At the four sign-off corners the benches of the stage end within microseconds of reset, where the
pair is still far slower than C_F, and with the short pair they read as before. The chopped gain
reads 17.892 to 17.925 dB (17.89 to 17.92 dB before), the noise estimate moved by at most
0.004 uVrms and the start-up with 5 mV at one input by under 0.01 us (`signoff sim` of gain, noise
and stability at the four corners and `make startup-offset`, against the CI run of c83b8b1). The
CCCA's differential margins rose by 0.4 to 0.6 degrees and its common-mode margins fell by 0.4 to
1.3 degrees. The integrator's common-mode margin at ss_cold fell from 62.9 to 58.6 degrees for
another reason. The stability testbench's operating point now converges at no corner by source
stepping, which it did at tt and ss_cold with the 1 um pairs, but only by ngspice's transient
fallback, and the fallback ends before the summing nodes, which only 1 GOhm ties to the tap, have
settled. The curves of
doc/loop_gains.png changed below 10 kHz with it: the CCCA's differential loop gain at 10 Hz reads
about 5 to 35 dB against 15 to 45 dB before. The stability testbench does not yet check the
operating point at which it reads its margins.
