Design review
=============

The plan was reviewed before design work began, and a second reading of the plan against the
specification followed (S1, S2). A review of the first circuit that closed its loop, of its
netlists, testbenches and waveforms, gave R11 to R17, and a static run of minutes after reset gave
H1. Each entry below is a failing case that held for the plan or that circuit, with the fix that the
design carries and the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit spreads R x C from 0.72 (ff_cold) to 1.35 (ss_hot) of typical. Fifteen steps of 1.4 pF
       could not reach 2.00 us at ff_cold (-9.9 %), and a plain search truncates, so its error is a
       whole step.
     - blocking
     - C_int of 14 plates plus a 4-bit bank of 1, 2, 4 and 8 plates, each plate a MIM square of
       30.94 um (1.93 pF at tt), R_in 2 um wide, and a threshold 3.15 % beyond the target, half of
       the largest step, so that the search rounds.
     - whole.tau_error_pct and cal_tau_corners at every corner, bank_floor and bank_ceiling; the
       calibration bench once at each crossed corner at 1.71 V, outside CI: -1.76 % at code 1 with
       fast transistors and R and C high at 85 C, +1.38 % at code 14 with slow transistors and R and
       C low at -20 C
   * - R2
     - With the comparator clocked at count 1, the next step's reset and bank bit had already moved
       vint, so every decision read low and the search ended at code 0.
     - blocking
     - The comparator is clocked on the falling MCLK edge inside count 5 of the frame after the
       ramp, once vint has settled with the input open. The integrator reset and preset start at
       count 6 and the bank update at count 7, after the comparator clock has fallen.
     - whole.cal_time_us and whole.tau_error_pct; the ordering checks of the logic testbench
   * - R3
     - V_A and the summing node resting together at 0 V is a stable state, and after reset only
       the pseudo-resistors hold the summing node while a ringing LC moves it by 0.5 V.
     - blocking
     - While rst_n is low the summing nodes are tied to the 0.9 V tap. The bench starts the LC at
       its operating point, and a run is void when the speaker common mode moves by more than
       50 mV or a summing node leaves the tap by more than 0.1 V.
     - whole.startup_us and the void checks of the whole bench
   * - R4
     - A fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, so .noise through the 5 V
       feedback chopper reads low or NaN.
     - blocking
     - The noise bench drops the kit's noise of every 5 V device and injects 4kT gds from its
       operating point instead, prints every device's contribution and fails on a negative one.
       The speaker inputs sit near 3.3 V, so the NMOS halves of the feedback chopper are off.
     - the noise bench; the switch and capacitor tests against kT/C
   * - R5
     - At a single mid code the DAC units' mismatch reads as offset (218 uV at 3 sigma), and the
       integrator's unchopped offset was left out of the row.
     - blocking
     - The offset is the input that nulls the integrator's mean slope between the complementary
       codes 127 and 128. The integrator's input devices are about 1200 um2.
     - offset.residual_uv, 30 seeds at tt
   * - R6
     - A full-scale 20 kHz tone, the shaped quantization noise and the CCCA offset add up to more
       than the 2.4 Vpp first planned for V_A.
     - serious
     - V_A swings 0.2 to 1.55 V per side at ss_cold, the bench modulator's out-of-band gain is 2.0,
       and the datasheet states the clipping frequency.
     - the tone bench, which prints the peak of V_A
   * - R7
     - 70 dB of gain and a 12 ns settling time constant spent most of the gain row's margin.
     - serious
     - Settling time constant of 8 ns or less and DC gain of 76 dB or more at ss_hot, and at most
       10 fF across C_F in the layout.
     - gain.chopped_db; the amplifier's DC gain and unity-gain frequency from the stability bench;
       array.cf_extra_ff on the extracted array (signoff/cdac_array.toml)
   * - R8
     - Real 49.92 MHz edges in every bench put sign-off at 3.4 CPU-hours.
     - serious
     - The gain, offset, noise and stability benches drive frame-rate controls from sources with
       real edges, without MCLK or d_cosim.
     - the CI time recorded in the README
   * - R9
     - The class-D loop of the bench as first planned had about -75 degrees of margin.
     - blocking
     - The dual-loop scheme of the LC-suppression paper, with the outer crossover near 200 kHz.
     - the loop analysis in the design notes; whole.step_gain_error_db and tone.gain_error_db
   * - R10
     - The calibration tap's source resistance sits in series with R_in only during calibration,
       so a 7 kOhm tap leaves the time constant 12.6 % short.
     - serious
     - The divider ratio is set with the divider loaded by the calibration resistors, and the
       divider is enabled only during calibration.
     - whole.tau_error_pct at every corner
   * - HV
     - The speaker swings from about 0.2 to 3.4 V, which no 1.8 V switch can pass or block.
     - blocking
     - The feedback chopper is two pairs of transmission gates of nfet_g5v0d10v5 and
       pfet_g5v0d10v5, driven from PVDD through a level shifter.
     - the whole and tone benches at full speaker swing
   * - S1
     - Held in reset, the CCCA runs open loop, so 2 mV of its own offset rails V_A, C_F stores that
       voltage and it stays railed for milliseconds after calibration.
     - serious
     - During reset two switches close the loop across C_F (va_n to sum_p, va_p to sum_n) instead of
       shorting V_A, so the amplifier never runs open loop. They open one frame after the
       summing-node switches, and both DAC halves show 128 units until then.
     - startup.startup_us at every corner and under mismatch; make startup-offset with 5 mV of either
       sign at tt and ss_cold; the release order in the logic testbench
   * - S2
     - At ss_cold a 1.8 V transmission gate near mid-supply barely conducts (30 kOhm at 0.9 V in
       benches/switch.sp), so the output chopper's resistance would follow the signal.
     - serious
     - Every switch whose channel sits near mid-supply is an nfet_g5v0d10v5 driven from PVDD
       (604 Ohm at 0.9 V and 476 to 941 Ohm from 0.2 to 1.55 V at ss_cold,
       make switches). The output chopper and the blanking sit at the integrator's
       virtual grounds, where the switch resistance does not follow the signal.
     - the gain and whole benches at every corner
   * - R11
     - The start-up figure was the last moment before reset release at which a common mode was off,
       so it could never exceed the 5 us between the supply ramp and the release, and a dead
       integrator bias still passed. Its window also closed before the summing nodes, V_A and the
       integrator were released.
     - serious
     - The window runs until four frames and four MCLK after reset, past every release and the
       integrator's first ramp, each term through a low-pass of two MCLK periods, and a common mode
       still off at the window's end prints the whole window, past the limit.
     - whole.startup_us at every corner, 10.34 us with the open integrator bias of
       tests/faults/integrator_bias_open.patch planted (signoff sim, outside CI); in CI that fault
       fails startup_reset, the start-up bench without the class-D loop, at every corner
   * - R12
     - The gain row multiplied V_A by exact 64-MCLK windows of the bench, so a blank of two MCLK
       periods in the circuit (-0.14 dB) still printed 17.89 dB.
     - serious
     - The gain bench averages the voltage across each R_in, the current that the integrator
       receives through its own chopper and blank, with a sign that flips inside the blank.
     - gain.chopped_db at every corner. The planted blank of two MCLK periods moves it by -0.14 dB,
       which stays inside the row's window, so that fault is a listed miss in signoff/pending
   * - R13
     - V_A held about -0.21 V of DC in the whole bench and +0.14 V in the gain bench, against 0.1 Vpp
       in the swing budget, and the integrator saw it as a 384 kHz square.
     - serious
     - The source was the V_A short, released while the amplifier ran open loop against it. The loop
       is now closed across C_F during reset, and the DAC halves are equal until release.
     - gain.va_dc_135_mv and gain.va_dc_120_mv within 50 mV at every corner
   * - R14
     - The comparator compared two differences of about 0.3 V, so its trip point followed the
       common-mode difference between vint and the threshold taps and the impedance behind each
       input. The search ended one or two codes low at every corner (-8.9 % at ss_cold), its offset
       was 2.6 % of the threshold at 3 sigma, and code 0 at ss_hot was already 3.2 % short.
     - blocking
     - The integrator's plates are preset to the threshold before each ramp, so that the comparator
       decides the sign of vint_p - vint_n with one input pair, and the preset ends 20 MCLK before
       the ramp. C_int is 14 plates of 30.94 um, which keeps 1.32 steps of room at both ends of the
       kit's R x C, and the threshold sits 3.15 % above the target.
     - cal_tau (30 seeds at tt), cal_tau_corners, cmp_trip, cmp_trip_mismatch, bank_floor,
       bank_ceiling and whole.tau_error_pct; make comparator-mismatch, make cal-seeds and make
       cal-sweep outside CI, recorded on the cell pages
   * - R15
     - With 5 mV in series with one CCCA input the output common mode sat 45 mV off vcm until the V_A
       short opened, so start-up would miss 5 us under mismatch.
     - serious
     - The loop across C_F keeps the amplifier closed during reset, and a slow common-mode OTA holds
       the output common mode within a few millivolts of vcm under mismatch.
     - startup.startup_us, 30 seeds at tt; make startup-offset
   * - R16
     - The power row added 20 uA x avdd for the bias pins on top of the supply current that already
       carried them, and the logic, which runs in d_cosim, draws no supply.
     - minor
     - Each supply and bias pin is counted once. The logic's power waits for its synthesized
       netlist, and the row's reason says so.
     - whole.power_mw at tt; logic-power in signoff/pending
   * - R17
     - The testbench's class-D loop had 5.8 to 9.6 degrees of margin at f_LC - 30 %, where a loss
       of 1.1 to 1.8 dB of loop gain made it unstable, and a small DAC step overshot by 93 % at the
       nominal LC and 137 % at f_LC - 30 %, so closed-loop rows could read loop ringing.
     - serious
     - The outer zeros moved from 105 kHz (Q 1) to 80 kHz (Q 0.85), b0 from 1.3 to 1.45, the
       low-pass corner from 45 to 42 kHz and the a0 filter to 110 kHz (Q 0.8): 33.1 degrees or more
       at f_LC +-30 % and tau +-6 %, 28 dB of loop gain at 20 kHz. The overshoot is still 64 to
       115 %, because a loop with less leaves the PWM no headroom for the -1 dBFS tone near 20 kHz.
     - tests/test_loop.py (margins across the LC spread, the deck against the model; the overshoot
       case is a listed miss); tone.gain_error_db at tt, -0.024 dB with the new loop. The whole
       testbench has not yet been run to its end with it
   * - H1
     - At 85 C the summing nodes' junctions leak 0.64 pA, more than 0.42/1 um pseudo-resistors carry,
       so within seconds the CCCA's input pair turns off.
     - blocking
     - Pseudo-resistors 0.15 um long, 20 pA at ss and 85 C.
     - hold rows; pseudo_resistor_long
