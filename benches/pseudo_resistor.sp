* pseudo_resistor: current of the CCCA's pseudo-resistor pair against the junction leakage of a summing node
* the corner and temperature come from the header that make writes; every node sits near the 0.9 V tap

.include ../build/bench/pseudo_header.spice
.option scale=1e-6
.options gmin=1e-18

vtap tap 0 0.9
vacross far tap 0

* pair of the design: pfet_01v8 0.42/0.15, gate and body on the middle node
vmeter far far_pair 0
xpair1 mid mid far_pair mid sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpair2 mid mid tap mid sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the same pair 1 um long, as in the first cut
vmeter_long far far_long 0
xlong1 mid_long mid_long far_long mid_long sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlong2 mid_long mid_long tap mid_long sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n+ junctions on one summing node: drain of the reset switch MRSP and source of the loop switch MRFP,
* both off with their bodies on avss
vsum sum 0 0.9
xreset sum 0 tap 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloop tap 0 sum 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads = 1
dc vacross 0 0.6 0.002
let pair_pa = 1e12 * i(vmeter)
let long_pa = 1e12 * i(vmeter_long)
let leak_pa = -1e12 * i(vsum)
meas dc pair_16mv_pa find pair_pa at = 0.016
meas dc pair_300mv_pa find pair_pa at = 0.3
meas dc pair_600mv_pa find pair_pa at = 0.6
meas dc long_300mv_pa find long_pa at = 0.3
meas dc leakage_pa find leak_pa at = 0
let pair_ohm_16mv = 0.016 / (pair_16mv_pa * 1e-12)
let margin = pair_300mv_pa / leakage_pa
print pair_ohm_16mv margin
.endc
.end
