# ccca_amp

ccca_amp is the amplifier of the capacitively coupled chopper stage. A fully differential two-stage Miller OTA amplifies the difference of the summing nodes sum_p and sum_n onto va_p and va_n, and C_F in cdac_array closes the loop from each output to the opposite summing node. The cell also holds the common-mode reference vcm, the pseudo-resistors across C_F, the reset switches of the summing nodes and of the outputs, and the mirrors for the 10 uA that the testbench pushes into ib.

## Circuit

The input pair MIP and MIN (240/1 um, 52 uA each) is cascoded by MCP and MCN and loaded by PMOS current sources. Each load has a fixed part (MLP, MLN, L = 4 um for low gm and noise) and a common-mode share (MLCP, MLCN) whose gates are cmfb_in. The tail MT is 11 units of the ib mirror. The fixed loads take their bias from a replica branch (MBP, MRI, MPB) whose NMOS unit sits at the tail voltage, so the load and tail currents track over corners and the common-mode loop only trims a small remainder. The cascode gates hang on a tap of the reference divider, 0.26 V above vcm.

Each output is a PMOS common-source stage (MOP, MON) with an NMOS sink (MSP, MSN) of 123 uA. The sink gates are fed from ib through 100 kOhm each and driven from the first-stage outputs through 0.5 pF (CABP, CABN), so the sink conducts more than its bias current on a large falling step. The 100 kOhm resistors also keep the output common mode off the shared ib node. Through the gate-drain capacitance of the sinks it otherwise moves every mirror gate near 12 MHz, which lowered the common-mode margin by about 15 degrees in development runs. Compensation is a 0.3 pF MIM capacitor in series with a 4.3 kOhm res_high_po per side.

The output common mode is sensed by two 400 kOhm resistors bypassed by 0.1 pF. The degenerated pair MF1 and MF2 compares it with vcm, and the diode MFD1 gives cmfb_out, which sets the current of MLCP and MLCN through cmfb_in. inucap_core ties cmfb_out to cmfb_in, and every testbench of the cell must tie them as well.

The reference is a res_high_po divider of 30 kOhm from avdd to avss (60 uA at tt). Its centre tap is vcm = avdd/2, so vcm is 0.855 V at 1.71 V. It is decoupled by 1.9 pF to each rail. The current is set by start-up, because the summing nodes (about 24 pF each) charge from vcm through the reset switches and must be close to it when sum_reset falls.

The pseudo-resistors are pairs of pfet_01v8 (0.42/1 um) in series, each with gate and body on the middle node, from va_n to sum_p and from va_p to sum_n. They add 0.2 fF across C_F.

MRSP and MRSN (nfet_g5v0d10v5, 4/0.5 um) tie sum_p and sum_n to vcm while sum_reset is high. MRA, of the same size, shorts va_p to va_n while va_reset is high. Each group is gated from pvdd through its own hv_level_shifter, whose outb output is not used.

## Ports

| port | direction | description |
|---|---|---|
| sum_p, sum_n | inout | summing nodes, amplifier inputs |
| va_p, va_n | out | amplifier outputs, 0.2 to 1.55 V per side |
| vcm | out | common-mode reference, avdd/2 |
| cmfb_out | out | output of the common-mode amplifier |
| cmfb_in | in | gate of the common-mode share of the loads, tied to cmfb_out outside the cell |
| sum_reset | in | 1.8 V logic, high ties both summing nodes to vcm |
| va_reset | in | 1.8 V logic, high shorts va_p to va_n |
| ib | in | 10 uA bias current into a diode to avss |
| avdd, avss | supply | 1.71 to 1.89 V |
| pvdd | supply | 3.6 V, gate drive of the reset switches only |

## Reset and start-up

The amplifier has a second stable operating point, with the input pair off and va and the summing nodes near avss, because the pseudo-resistors close the loop at DC. sum_reset avoids it by holding the inputs at vcm while the supply comes up. va_reset must fall after sum_reset (the logic waits one frame). While the summing nodes are held the loop is open, and without the output short the OTA offset rails va and is stored on C_F. With the short, a 2 mV input offset leaves about 0.1 V differential on va after release. Without it, va stays railed at 1.64 V.

After reset only the pseudo-resistors hold the summing nodes, which keep the level of vcm at the moment sum_reset fell.

## Stability probes

Broken at cmfb_out and cmfb_in, the common-mode loop gain reads about 40 dB at 180 degrees below 100 kHz. The output common mode also returns to the input pair through C_F and the pseudo-resistors, and through the output resistance of the tail this inner loop has, by hand estimate, a gain near 20 on its own. The closed loop settles in every transient run, and the phase at the crossing is not affected. A margin routine must therefore read the phase at the crossing and not count phase from DC.

## Measured figures

All figures come from schematic simulation in ngspice of the netlist made by `make build/netlist/ccca_amp.spice`, with the corner headers of the sign-off corners. The load per side was 408 MIM units of 5 x 5 um from the summing node to ground, 32 units of C_F to the opposite output, 100 fF on va, and R_in of 50 kOhm res_high_po in series with 600 Ohm into vdd/2. The runs are development decks and are not part of the project. Phase margin and start-up targets are limits of the inucap specification, and the others come from the inucap architecture, section Targets and budgets.

| figure | target | value | corner | run |
|---|---|---|---|---|
| gm of each input device | 1 mS | 1.15 mS | tt | operating point |
| power, avdd with the 10 uA of ib | 0.9 mW or less | 0.808 mW | tt | operating point |
| current from pvdd | | 51 pA | tt | operating point |
| DC gain with R_in | 76 dB or more at ss_hot | 89.2, 87.4, 90.0, 90.4 dB | tt, ss_hot, ff_cold, ss_cold | ac, open loop |
| differential loop crossover | about 20 MHz or more at ss_hot | 34.0, 27.2, 41.2, 34.9 MHz | tt, ss_hot, ff_cold, ss_cold | ac, Tian probe at va |
| differential loop phase margin | 55 deg or more | 65.4, 68.1, 62.7, 68.2 deg | tt, ss_hot, ff_cold, ss_cold | ac, Tian probe at va |
| common-mode loop crossover | | 21.6, 17.4, 26.5, 21.2 MHz | tt, ss_hot, ff_cold, ss_cold | ac, Tian probe at cmfb_out and cmfb_in |
| common-mode loop phase margin | 55 deg or more | 73.6, 76.0, 70.7, 75.7 deg | tt, ss_hot, ff_cold, ss_cold | ac, Tian probe at cmfb_out and cmfb_in |
| output common mode minus vcm | | +1.5, +7.6, -4.3, +7.6 mV | tt, ss_hot, ff_cold, ss_cold | operating point |
| settling time constant, 0.45 V step | 8 ns or less at ss_hot | 5.9 ns | ss_hot | tran, 4 DAC units per side |
| error 20 ns after the edge, 0.45 V step | | -0.05, +0.04, -0.17, -0.25 % | ss_hot, tt, ff_cold, ss_cold | tran, 4 DAC units per side |
| error 20 ns after the edge, 0.9 V step | | +0.17 % | ss_hot | tran, 8 DAC units per side |
| error 20 ns after the edge, 1.69 V chopper flip | | +0.30, +0.72, +0.11, -0.11 % | ss_hot, tt, ff_cold, ss_cold | tran, 15 DAC units per side |
| gain change from the settling tail after the blank, 1.69 V flip | | +0.0009 dB | ss_hot | tran, 15 DAC units per side |
| output range with differential gain of 76 dB or more | 0.2 to 1.55 V per side | 0.151 to 1.575 V | ss_cold | dc sweep, open loop |
| input-referred white noise, differential | 10 nV/rtHz, from 2.5 uVrms at the DAC input | 7.5 nV/rtHz at 30 MHz, 10.1 nV/rtHz at 384 kHz | tt | .noise, open loop |
| chopped in-band noise estimate, referred to the DAC input | 2.5 uVrms thermal, 0.5 uVrms flicker | 2.40 uVrms | tt | .noise, open loop, bands of 20 kHz around the odd harmonics of 384 kHz weighted by (2/(n pi))^2, times 1.73 |
| start-up, from the end of a 1 us ramp | 5 us or less, whole circuit | 1.17, 1.59, 0.84, 1.54 us | tt, ss_hot, ff_cold, ss_cold | tran, sum_reset to 3 us, va_reset to 4.3 us |
| start-up with 2 mV input offset | 5 us or less, whole circuit | 3.55, 3.44 us | ss_cold, ff_cold | tran, same sequence |
| va after reset with 2 mV input offset | | 118, 103 mV | ss_cold, ff_cold | tran, same sequence |
| vcm dip when sum_reset falls | | 3.7 to 5.1 mV, recovered in 0.2 us | all four | tran, same sequence |
| pseudo-resistor at 0 V | | 2.0e12, 2.7e11, 2.0e12 Ohm | tt, ss_hot, ff_cold | dc sweep of one pair |

Start-up counts from the end of the supply ramp until the output common mode stays within 20 mV of vcm, both summing nodes within 0.1 V of vcm, and vcm within 20 mV of avdd/2. With 2 mV of input offset the output common mode sits up to 35 mV above vcm while va_reset is high, because the first stage is driven to its limits, so start-up then ends only after va_reset falls.

The settling time constant is the integral of the magnitude of the relative error after the DAC edge, which equals the time constant of a first-order response.

Not run: mismatch, and anything on an extracted layout.
