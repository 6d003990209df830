# cdac_array

cdac_array holds every capacitor on the summing nodes and the circuits that drive their bottom plates.
Each side has 255 DAC units in binary groups of 1 to 128, 128 feedback units and 32 units of C_F, all
cap_mim_m3_1 of 5 x 5 um (about 54 fF) with the top plate on the summing node and each its own
instance. 194 dummy units with both plates on avss fill the 32 x 32 grid of the layout.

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

The bottom-plate drivers of bit 7 are scaled to a 0.5 ns time constant, each bit has two inverters of
L = 0.5 um ahead of its pre-driver, and the feedback chopper has doubled transmission gates with
strong pvdd buffers, so that bit 7 and the feedback plates, which carry 256 of the 383 driven units
per side, switch together; the smaller bits lead them. The edge times were read with a development
deck that is not kept in the project, so they are not given here. The gain, offset, whole and tone
testbenches run the edges of the extracted array through the circuit's own blank.

## Layout

layout/cdac_array.tcl draws the block in Magic, and `make layout` writes build/layout/cdac_array.gds
from it. The units sit on a grid of 32 x 32 sites at a pitch of 7.0 um across and 7.2 um up. Rows 0,
1, 30 and 31 and columns 0 and 31 hold dummies only. Of the 28 rows between, half belong to each
summing node in the pattern P N N P P N N P P N N P P N, counted outward from the centre and mirrored
below it, so that both sides share the array's centre. A side has 420 sites for its 415 units and 5
dummies.

Each side is placed in pairs of sites that mirror each other through the centre of the array, so
every group with an even count has its centroid on the centre. The pairs are taken in order of their
distance from the centre. Bit 0 and a dummy take the nearest pair, bit 1 and bit 2 the next three,
and the two farthest pairs are dummies. The pairs between are dealt to bits 3 to 7, C_FB and C_F by
smooth weighted round robin, so that each of these groups spans every radius of the array.
doc/cdac_array.png shows the result (`make plot`) over the metal layers. Bits 0 to 2 are white to
grey, bits 3 to 7 yellow to dark red, C_FB blue and C_F green, with P units drawn full size and N
units smaller.

| group | units per side | centroid from the array's centre (x, y) |
|---|---|---|
| bit 0 | 1 | P (3.5, 3.6) um, N (3.5, 10.8) um |
| bits 1 to 7 | 2 to 128 | (0, 0) |
| C_FB | 128 | (0, 0) |
| C_F | 32 | (0, 0) |

The bottom plate of a unit is metal 3 and reaches below the MIM in a tab, where a via drops to a
metal 2 stub and from there to the metal 1 track of its net under the row. A track runs only from
the side's spine to the farthest unit on it. The top plates of a row are contacted along their middle
by one metal 4 strap, which ends on the metal 4 spine of its summing node. A dummy ties its top plate
to its bottom plate off the strap.

The tracks of the DAC bits must couple onto the summing node only through their units, because
anything beyond that is a weight error of the DAC that chopping does not remove. The tracks are
therefore covered by grounded metal wherever no bottom plate covers them. An avss sheet of metal 2
fills every gap between columns and between rows and is tied to the avss track of every row. It is
notched where a stub reaches into the gap, at the units of bit 1 and bit 5, whose tracks lie nearest
the rows' edges. A metal 3 plate on avss lies under each summing-node spine and reaches from 1.3 um
beyond the spine's outer edge to 0.4 um short of the array, so it covers the tracks where they leave
the bottom-plate spines. Those spines start 14 um from the array, clear of the summing-node spine's
fringe. The avss track lies under the strap, and the tracks beside it, which couple most to the
strap, carry C_FB and V_A. Extra capacitance on C_FB scales the closed-loop gain alone, and on V_A
it is judged by the array row. From the lower edge of a row the tracks are bit 1, bit 2, bit 4, bit
3, bit 6, V_A, avss, C_FB, bit 0, bit 7 and bit 5, and the V_A spines stand about 28 um out from the
summing-node spines.

Magic counts metal 4 over a MIM as capacitance to its bottom plate, about 0.96 fF on every active
unit, so it scales C_DAC, C_FB and C_F alike and leaves their ratios alone. The array testbench
therefore takes the unit from bit 7 and judges what C_F carries beyond 32 of them. The table gives
the capacitance that each bit's plates of both sides couple onto one summing node beyond as many
units of bit 7, as the model testbench sees it with both sides driven together. It is read from the
netlist of `signoff extract signoff/cdac_array.toml`.

| bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| P summing node, fF | +0.02 | +0.02 | +0.04 | +0.14 | +0.16 | +0.06 | +0.19 |
| N summing node, fF | +0.02 | +0.03 | +0.05 | +0.15 | +0.17 | +0.08 | +0.10 |

With these weights the real-number model gives 106.1 dB of SNR at tt and 106.5 dB at ss_cold, and
-85.3 and -85.8 dBc of THD at the worst of three seeds of the array (`signoff sim
signoff/inucap.toml model`). The layouts
tried before this one are in the design notes under "Real-number model: linearity of the drawn
DAC". The grounded metal adds about 80 fF to each summing node.

The spines of the P nets stand on the left of the array and those of the N nets on the right. The
bottom-plate drivers sit below the array, P under the left half and N under the right, with bit 7
nearest its spine. The feedback chopper sits above the array: the level shifter, the pvdd buffers
and the four transmission gates in one row of nmos and one of pmos, with their nets on metal 3 buses
above them. The 1.8 V input inverter of the level shifter sits at the left end of that row in wells
of its own, and avdd reaches it by a spine on the right that passes outside everything else. Every
port is labelled on metal in the top cell. The block measures 296 x 311 um.

## Sign-off

`signoff run signoff/cdac_array.toml` (signoff 1.6c) checks the drawn block, and the figures below
come from one such run. The array row comes from benches/array.sp on the extracted netlist
(capacitance only, no mismatch) at each corner, one figure for each summing node (P first).

| check | result |
|---|---|
| DRC, KLayout deck of the PDK and Magic's full rules | no violation |
| LVS against build/netlist/cdac_array.spice | 1178 devices and 27 ports match |
| extracted wiring | 10946 fF |
| planted fault (tests/faults/cf_wrong_side.patch) | caught by LVS and by the array row |

| capacitance across C_F beyond 32 units (limit +-10 fF) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| P summing node | 0.20 fF | 0.44 fF | 0.17 fF | 0.20 fF |
| N summing node | 0.16 fF | 0.40 fF | 0.14 fF | 0.17 fF |

The extracted wiring on the plates is heavier than the schematic estimated, mostly in the tracks
that cross the array to reach a group's farthest unit and in the grounded metal over them. The
table compares the two (P and N sides alike within 30 fF except V_A, `signoff extract
signoff/cdac_array.toml`).

| net | estimated in the schematic | extracted |
|---|---|---|
| bit 0, 1, 2 plates | 3, 4, 5 fF | 71 to 72, 107 to 110, 123 to 131 fF |
| bit 3, 4, 5 plates | 8, 15, 28 fF | 319 to 327, 414 to 441, 784 to 797 fF |
| bit 6, 7 plates | 53, 104 fF | 909 to 932, 1394 to 1415 fF |
| feedback plates | 300 fF | 1394 to 1410 fF |
| summing node | 200 fF | 608 to 619 fF |
| V_A | 100 fF | 596 to 836 fF |
| gon, goff | 50 fF | 53 to 56 fF |

## Crossed corners

`make crossed` runs the array bench at corners that cross the transistors against the passives, the
supply and the temperature (signoff/crossed/corners.toml), outside CI. The table comes from one run
of its array part alone, `signoff sim signoff/crossed/cdac_array_crossed.toml array`, at the same
four corners.

| capacitance across C_F beyond 32 units (limit +-10 fF) | P summing node | N summing node |
|---|---|---|
| ss, res and cap low, 1.71 V, -20 C | 0.18 fF | 0.14 fF |
| ff, res and cap high, 1.71 V, 85 C | 6.14 fF | 6.10 fF |
| sf, res and cap high, 1.71 V, -20 C | 0.20 fF | 0.17 fF |
| fs, res and cap low, 1.89 V, 85 C | 0.39 fF | 0.35 fF |

## In the whole stage

signoff/inucap.toml simulates the extracted array in place of the schematic (its `[[cell]]` entry for
cdac_array), so every bench of the stage, the whole and tone testbenches included, runs on it at
every corner, and the figures under Results in the project's overview are taken with it.
