* gain: chopped CCCA gain for codes 135 and 120, from the current that reaches the integrator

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

* frame-rate controls as the logic sets them, chop low in even frames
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

* both DAC halves hold 128 units until the frame after V_A is released, then the chopped code
vlive live 0 pwl(0 0 {4 * tf} 0 {4 * tf + edge} 1)
vphase phase 0 pulse(0 1 {tf} {edge} {edge} {tf - edge} {2 * tf})
bdp7 dac_p7_src 0 v = {vdd} * (v(live) * abs({b7} - v(phase)) + 1 - v(live))
bdn7 dac_n7_src 0 v = {vdd} * (v(live) * (1 - abs({b7} - v(phase))) + 1 - v(live))
bdp6 dac_p6_src 0 v = {vdd} * v(live) * abs({b6} - v(phase))
bdn6 dac_n6_src 0 v = {vdd} * v(live) * (1 - abs({b6} - v(phase)))
bdp5 dac_p5_src 0 v = {vdd} * v(live) * abs({b5} - v(phase))
bdn5 dac_n5_src 0 v = {vdd} * v(live) * (1 - abs({b5} - v(phase)))
bdp4 dac_p4_src 0 v = {vdd} * v(live) * abs({b4} - v(phase))
bdn4 dac_n4_src 0 v = {vdd} * v(live) * (1 - abs({b4} - v(phase)))
bdp3 dac_p3_src 0 v = {vdd} * v(live) * abs({b3} - v(phase))
bdn3 dac_n3_src 0 v = {vdd} * v(live) * (1 - abs({b3} - v(phase)))
bdp2 dac_p2_src 0 v = {vdd} * v(live) * abs({b2} - v(phase))
bdn2 dac_n2_src 0 v = {vdd} * v(live) * (1 - abs({b2} - v(phase)))
bdp1 dac_p1_src 0 v = {vdd} * v(live) * abs({b1} - v(phase))
bdn1 dac_n1_src 0 v = {vdd} * v(live) * (1 - abs({b1} - v(phase)))
bdp0 dac_p0_src 0 v = {vdd} * v(live) * abs({b0} - v(phase))
bdn0 dac_n0_src 0 v = {vdd} * v(live) * (1 - abs({b0} - v(phase)))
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

* the voltage across each R_in is its current times R_in, and it vanishes while the chopper switches
* are open, so the sign of the phase only has to flip somewhere inside the blank
vsign sign 0 pulse(1 -1 {tf + tm / 2} {edge} {edge} {tf - edge} {2 * tf})
bcurrent current 0 v = v(sign) * (v(xcore.va_p) - v(xcore.xint.rin_p) - v(xcore.va_n) + v(xcore.xint.rin_n))
rcurrent current 0 1meg
bva va 0 v = v(xcore.va_p) - v(xcore.va_n)
rva_load va 0 1meg

* the chopper switch in series with each R_in divides V_A too, but the trim takes it into the time
* constant, so the gain is scaled by the path's resistance over R_in, read in a straight frame
bpath_p path_p 0 v = v(xcore.va_p) - v(xcore.xint.vg_p)
brin_p rin_p 0 v = v(xcore.va_p) - v(xcore.xint.rin_p)
bpath_n path_n 0 v = v(xcore.va_n) - v(xcore.xint.vg_n)
brin_n rin_n 0 v = v(xcore.va_n) - v(xcore.xint.rin_n)
rpath_p path_p 0 1meg
rrin_p rin_p 0 1meg
rpath_n path_n 0 1meg
rrin_n rin_n 0 1meg

.control
save current va path_p rin_p path_n rin_n
let t_stop = 24 * tf
let from = 8 * tf
let to = 24 * tf
tran 10n $&t_stop
meas tran current_135 avg v(current) from = $&from to = $&to
meas tran va_135 avg v(va) from = $&from to = $&to
let straight_from = from + 8 * tm
let straight_to = from + 56 * tm
meas tran path_p_135 avg v(path_p) from = $&straight_from to = $&straight_to
meas tran rin_p_135 avg v(rin_p) from = $&straight_from to = $&straight_to
meas tran path_n_135 avg v(path_n) from = $&straight_from to = $&straight_to
meas tran rin_n_135 avg v(rin_n) from = $&straight_from to = $&straight_to
alterparam flip = 1
reset
tran 10n $&t_stop
meas tran current_120 avg v(current) from = $&from to = $&to
meas tran va_120 avg v(va) from = $&from to = $&to

* a swing of the wrong sign is a swapped phase, which would invert the class-D loop
let dac_step = 1.8 * 30 / 255
let path_ratio = (tran1.path_p_135 / tran1.rin_p_135 + tran1.path_n_135 / tran1.rin_n_135) / 2
let swing = (tran1.current_135 - current_120) * path_ratio
let chopped_db = -99
if swing > 0
  let chopped_db = 20 * log10(swing / dac_step)
end
let offset_mv = 1000 * (tran1.current_135 + current_120) / 2 * path_ratio
let va_dc_135_mv = 1000 * tran1.va_135
let va_dc_120_mv = 1000 * va_120
print path_ratio
print chopped_db offset_mv va_dc_135_mv va_dc_120_mv
.endc

.end
