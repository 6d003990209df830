# cdac_array

cdac_array holds every capacitor on the summing nodes and the circuits that drive their bottom plates.
Each side has 255 DAC units in binary groups of 1 to 128, 128 feedback units and 32 units of C_F, all
cap_mim_m3_1 of 5 x 5 um (about 54 fF) with the top plate on the summing node and each its own
instance. 194 dummy units with both plates on avss fill the 32 x 32 grid that the layout will use.

The bottom plates of the DAC are driven from VREF. Each bit has two inverters of L = 0.5 um, which
delay it to meet the feedback chopper's edge, a pre-driver on avdd and a driver on vref scaled with
the bit's load, so that bit 7 (128 units, 6.9 pF) has a time constant of about 0.5 ns. dac_p[k] high
puts VREF on the plates of bit k on the P side, and dac_n likewise on the N side.

The feedback units see the speaker through four transmission gates of nfet_g5v0d10v5 (W 40 um) and
pfet_g5v0d10v5 (W 80 um), because the speaker swings from 0 to 3.6 V. Their gates come from
hv_level_shifter through two stages of pvdd buffers. With chop low the P-side units see outn and the
N-side units outp, and with chop high P sees outp and N sees outn. C_F of the P summing node hangs
from va_n and that of the N summing node from va_p.

## Ports

| port | direction | description |
|---|---|---|
| sum_p, sum_n | inout | summing nodes, top plates |
| va_p, va_n | inout | CCCA outputs, bottom plates of C_F |
| outp, outn | inout | speaker, 0 to 3.6 V |
| dac_p7 to dac_p0, dac_n7 to dac_n0 | in | DAC bits, 1.8 V logic |
| chop | in | chopper phase, 1.8 V logic |
| avdd, avss | supply | 1.71 to 1.89 V |
| vref | supply | 1.8 V DAC reference |
| pvdd | supply | 3.6 V, feedback chopper only |

## Edges

Time from a chop or DAC input edge (0.1 ns ramp) until the plate crosses mid-swing, with ideal
virtual grounds on the summing nodes and the speaker at 3.3 V and 0.3 V. Schematic simulation at each
corner, development deck.

| plate | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| feedback units, rising | 1.69 ns | 2.15 ns | 1.37 ns | 1.77 ns |
| bit 7, rising | 1.68 ns | 2.09 ns | 1.33 ns | 2.21 ns |
| bit 0, rising | 0.63 ns | 0.81 ns | 0.51 ns | 0.82 ns |

Bit 0 to bit 6 lead bit 7 by up to 1.3 ns. At a mid-scale code, where every bit flips, the summing
nodes move by up to 0.45 V for a few nanoseconds after a chopper edge in the whole-circuit bench, and
the CCCA recovers inside the 20 ns blank.
