Design notes
============

Each entry is a failure met while building inucap, with its cause and the fix that the design now
carries. Figures are from schematic simulation unless an entry says otherwise.

Switches near mid-supply
------------------------

At ss_cold (1.71 V, -20 C) a transmission gate of nfet_01v8 4/0.15 and pfet_01v8 8/0.15 measured
32 kOhm at 0.9 V and 18 kOhm at 1.0 V, because neither device has enough gate drive there once the
body effect is counted. The output chopper would have been kilohms in series with R_in and would
have changed with the signal. Every switch whose channel sits near mid-supply (output chopper,
blanking, calibration input, bank, integrator reset, summing-node and V_A resets) is now an
nfet_g5v0d10v5 whose gate swings to PVDD through hv_level_shifter. Such a switch (W 4 um, L 0.5 um)
measured 610 Ohm at 0.9 V and 480 to 950 Ohm from 0.2 to 1.55 V at ss_cold. The output chopper and
the blanking were moved from V_A to the integrator's virtual grounds, where the switch resistance
does not follow the signal, and they are one set of four switches.

Edge alignment of the DAC and the feedback chopper
--------------------------------------------------

In the first cut of cdac_array the feedback chopper's bottom plates crossed mid-swing 2.3 ns after
the chop edge at tt, while bit 0 of the DAC crossed after 0.4 ns, a skew of 1.9 ns against the
1 ns that the blanking budget allows. The feedback transmission gates were doubled (W 40 um nmos,
80 um pmos) with stronger pvdd buffers, the bottom-plate drivers of the DAC were scaled to a 0.5 ns
time constant on bit 7, and each bit was given two inverters of L = 0.5 um ahead of its pre-driver.
The feedback plates now cross at 1.69, 1.77, 1.37 and 2.15 ns (tt, ss_cold, ff_cold, ss_hot), bit 7
at 1.68, 2.21, 1.33 and 2.09 ns, and bit 0 at 0.63, 0.82, 0.51 and 0.81 ns. Bit 7 and the feedback
plates carry 256 of the 383 driven units per side, so they are aligned within 0.44 ns. Bit 0
(one unit) still leads by up to 1.34 ns at ss_hot, which moves the summing node by under 5 mV.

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

xschem writes a bus pin such as dac_p[7:0] into the .subckt line as one word joined by commas,
which ngspice splits but other readers of the netlist take as one port. The cells use one pin per
bit (dac_p7 to dac_p0, bank3 to bank0).
