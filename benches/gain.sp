* gain: chopped CCCA gain for codes 135 and 120, eight chopper periods each

.options klu

.include ../spice/inucap_core.spice

.param tm = {1 / 49.92e6}
.param tf = {65 * tm}
.param edge = 0.3n
.param flip = 0
.csparam tf = {tf}
.csparam tm = {tm}

* codes 135 and 120 are complements, so one flip of every bit moves from one to the other
.param b7 = {abs(1 - flip)}
.param b6 = {abs(0 - flip)}
.param b5 = {abs(0 - flip)}
.param b4 = {abs(0 - flip)}
.param b3 = {abs(0 - flip)}
.param b2 = {abs(1 - flip)}
.param b1 = {abs(1 - flip)}
.param b0 = {abs(1 - flip)}

* supplies and bias
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vvref vref_src 0 {vref}
rvref vref_src vref 0.5
vpvdd pvdd_src 0 {pvdd}
rpvdd pvdd_src pvdd 1
iccca avdd ib_ccca 10u
rccca avdd ib_ccca 10meg
iint avdd ib_int 10u
rint avdd ib_int 10meg

* speaker held at its common mode
vspk spk 0 1.8
rspkp spk outp 1
rspkn spk outn 1

* frame-rate controls, chop low in even frames
vchop chop_src 0 pulse(0 {vdd} {tf} {edge} {edge} {tf - edge} {2 * tf})
vocha och_a_src 0 pulse(0 {vdd} {tm} {edge} {edge} {64 * tm - edge} {2 * tf})
vochb och_b_src 0 pulse(0 {vdd} {tf + tm} {edge} {edge} {64 * tm - edge} {2 * tf})
vsum sum_reset_src 0 pwl(0 {vdd} {2 * tf} {vdd} {2 * tf + edge} 0)
vva va_reset_src 0 pwl(0 {vdd} {3 * tf} {vdd} {3 * tf + edge} 0)
rchop chop_src chop 100
rocha och_a_src och_a 100
rochb och_b_src och_b 100
rsum sum_reset_src sum_reset 100
rva va_reset_src va_reset 100

* the DAC shows mid-scale until V_A is released, as the logic does, and the code from frame 3 on
vlive live 0 pwl(0 0 {3.5 * tf} 0 {3.5 * tf + edge} 1)
vphase phase 0 pulse(0 1 {tf} {edge} {edge} {tf - edge} {2 * tf})
bdp7 dac_p7_src 0 v = {vdd} * (v(phase) + (v(live) * {b7} + (1 - v(live)) * 1) - 2 * v(phase) * (v(live) * {b7} + (1 - v(live)) * 1))
bdn7 dac_n7_src 0 v = {vdd} * (1 - (v(phase) + (v(live) * {b7} + (1 - v(live)) * 1) - 2 * v(phase) * (v(live) * {b7} + (1 - v(live)) * 1)))
bdp6 dac_p6_src 0 v = {vdd} * (v(phase) + (v(live) * {b6} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b6} + (1 - v(live)) * 0))
bdn6 dac_n6_src 0 v = {vdd} * (1 - (v(phase) + (v(live) * {b6} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b6} + (1 - v(live)) * 0)))
bdp5 dac_p5_src 0 v = {vdd} * (v(phase) + (v(live) * {b5} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b5} + (1 - v(live)) * 0))
bdn5 dac_n5_src 0 v = {vdd} * (1 - (v(phase) + (v(live) * {b5} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b5} + (1 - v(live)) * 0)))
bdp4 dac_p4_src 0 v = {vdd} * (v(phase) + (v(live) * {b4} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b4} + (1 - v(live)) * 0))
bdn4 dac_n4_src 0 v = {vdd} * (1 - (v(phase) + (v(live) * {b4} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b4} + (1 - v(live)) * 0)))
bdp3 dac_p3_src 0 v = {vdd} * (v(phase) + (v(live) * {b3} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b3} + (1 - v(live)) * 0))
bdn3 dac_n3_src 0 v = {vdd} * (1 - (v(phase) + (v(live) * {b3} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b3} + (1 - v(live)) * 0)))
bdp2 dac_p2_src 0 v = {vdd} * (v(phase) + (v(live) * {b2} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b2} + (1 - v(live)) * 0))
bdn2 dac_n2_src 0 v = {vdd} * (1 - (v(phase) + (v(live) * {b2} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b2} + (1 - v(live)) * 0)))
bdp1 dac_p1_src 0 v = {vdd} * (v(phase) + (v(live) * {b1} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b1} + (1 - v(live)) * 0))
bdn1 dac_n1_src 0 v = {vdd} * (1 - (v(phase) + (v(live) * {b1} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b1} + (1 - v(live)) * 0)))
bdp0 dac_p0_src 0 v = {vdd} * (v(phase) + (v(live) * {b0} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b0} + (1 - v(live)) * 0))
bdn0 dac_n0_src 0 v = {vdd} * (1 - (v(phase) + (v(live) * {b0} + (1 - v(live)) * 0) - 2 * v(phase) * (v(live) * {b0} + (1 - v(live)) * 0)))
rdp7 dac_p7_src dac_p7 100
rdp6 dac_p6_src dac_p6 100
rdp5 dac_p5_src dac_p5 100
rdp4 dac_p4_src dac_p4 100
rdp3 dac_p3_src dac_p3 100
rdp2 dac_p2_src dac_p2 100
rdp1 dac_p1_src dac_p1 100
rdp0 dac_p0_src dac_p0 100
rdn7 dac_n7_src dac_n7 100
rdn6 dac_n6_src dac_n6 100
rdn5 dac_n5_src dac_n5 100
rdn4 dac_n4_src dac_n4 100
rdn3 dac_n3_src dac_n3 100
rdn2 dac_n2_src dac_n2 100
rdn1 dac_n1_src dac_n1 100
rdn0 dac_n0_src dac_n0 100

* static controls: the integrator held in reset keeps its inputs a virtual ground for R_in
vhigh high_src 0 {vdd}
rint_reset high_src int_reset 100
rint_preset int_preset 0 100
rbank2 high_src bank2 100
rbank1 high_src bank1 100
rcal cal_en 0 100
rramp ramp_en 0 100
rbank3 bank3 0 100
rbank0 bank0 0 100
rclk cmp_clk 0 100

xcore avdd 0 vref pvdd ib_ccca ib_int outp outn vint_p vint_n cmp_out
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ chop och_a och_b sum_reset va_reset cal_en ramp_en int_reset int_preset bank3 bank2 bank1 bank0 cmp_clk inucap_core

* next-stage loads
cvintp vint_p 0 1p
cvintn vint_n 0 1p
ccmp cmp_out 0 5f

* demodulation weight as the integrator sees it: +1 straight, -1 crossed, 0 blanked
vwa wa 0 pulse(0 1 {tm} {edge} {edge} {64 * tm - edge} {2 * tf})
vwb wb 0 pulse(0 1 {tf + tm} {edge} {edge} {64 * tm - edge} {2 * tf})
bdemod demod 0 v = (v(xcore.va_p) - v(xcore.va_n)) * (v(wa) - v(wb))
rdemod demod 0 1meg

.control
save demod
let t_stop = 24 * tf
let from = 8 * tf
let to = 24 * tf
tran 10n $&t_stop
meas tran va_135 avg v(demod) from = $&from to = $&to
alterparam flip = 1
reset
tran 10n $&t_stop
meas tran va_120 avg v(demod) from = $&from to = $&to
let dac_step = 1.8 * 30 / 255
let chopped_db = 20 * log10(abs(tran1.va_135 - va_120) / dac_step)
let offset_mv = 1000 * (tran1.va_135 + va_120) / 2
print chopped_db offset_mv
.endc

.end
