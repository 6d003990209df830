* model_ccca: DC gain, settling and output limit of the CCCA in its loop, for the real-number model

.options klu

.include ../spice/inucap_core.spice

.param tm = {1 / 49.92e6}
.param tf = {65 * tm}
.param edge = 0.3n
.param live = {4 * tf}
.param t2 = {live + 32 * tm}
.param t3 = {t2 + 32 * tm}
.param t4 = {t3 + 32 * tm}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}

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

* chopper in one phase, loop released as the logic does it, the integrator's inputs held at virtual ground
vhigh high_src 0 {vdd}
rchop chop 0 100
rocha high_src och_a 100
rochb och_b 0 100
vsum sum_reset_src 0 pwl(0 {vdd} {2 * tf} {vdd} {2 * tf + edge} 0)
vva va_reset_src 0 pwl(0 {vdd} {3 * tf} {vdd} {3 * tf + edge} 0)
rsum sum_reset_src sum_reset 100
rva va_reset_src va_reset 100

* both halves at 128 units until the frame after V_A is released, then codes 135, 120 and 255 for 32 mclk each
vdp7 dac_p7_src 0 pwl(0 {vdd} {live} {vdd} {live + edge} {vdd} {t2} {vdd} {t2 + edge} 0 {t3} 0 {t3 + edge} {vdd})
vdn7 dac_n7_src 0 pwl(0 {vdd} {live} {vdd} {live + edge} 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} 0)
vdp6 dac_p6_src 0 pwl(0 0 {live} 0 {live + edge} 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} {vdd})
vdn6 dac_n6_src 0 pwl(0 0 {live} 0 {live + edge} {vdd} {t2} {vdd} {t2 + edge} 0 {t3} 0 {t3 + edge} 0)
vdp5 dac_p5_src 0 pwl(0 0 {live} 0 {live + edge} 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} {vdd})
vdn5 dac_n5_src 0 pwl(0 0 {live} 0 {live + edge} {vdd} {t2} {vdd} {t2 + edge} 0 {t3} 0 {t3 + edge} 0)
vdp4 dac_p4_src 0 pwl(0 0 {live} 0 {live + edge} 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} {vdd})
vdn4 dac_n4_src 0 pwl(0 0 {live} 0 {live + edge} {vdd} {t2} {vdd} {t2 + edge} 0 {t3} 0 {t3 + edge} 0)
vdp3 dac_p3_src 0 pwl(0 0 {live} 0 {live + edge} 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} {vdd})
vdn3 dac_n3_src 0 pwl(0 0 {live} 0 {live + edge} {vdd} {t2} {vdd} {t2 + edge} 0 {t3} 0 {t3 + edge} 0)
vdp2 dac_p2_src 0 pwl(0 0 {live} 0 {live + edge} {vdd} {t2} {vdd} {t2 + edge} 0 {t3} 0 {t3 + edge} {vdd})
vdn2 dac_n2_src 0 pwl(0 0 {live} 0 {live + edge} 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} 0)
vdp1 dac_p1_src 0 pwl(0 0 {live} 0 {live + edge} {vdd} {t2} {vdd} {t2 + edge} 0 {t3} 0 {t3 + edge} {vdd})
vdn1 dac_n1_src 0 pwl(0 0 {live} 0 {live + edge} 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} 0)
vdp0 dac_p0_src 0 pwl(0 0 {live} 0 {live + edge} {vdd} {t2} {vdd} {t2 + edge} 0 {t3} 0 {t3 + edge} {vdd})
vdn0 dac_n0_src 0 pwl(0 0 {live} 0 {live + edge} 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} 0)
rdp7 dac_p7_src dac_p7 100
rdn7 dac_n7_src dac_n7 100
rdp6 dac_p6_src dac_p6 100
rdn6 dac_n6_src dac_n6 100
rdp5 dac_p5_src dac_p5 100
rdn5 dac_n5_src dac_n5 100
rdp4 dac_p4_src dac_p4 100
rdn4 dac_n4_src dac_n4 100
rdp3 dac_p3_src dac_p3 100
rdn3 dac_n3_src dac_n3 100
rdp2 dac_p2_src dac_p2 100
rdn2 dac_n2_src dac_n2 100
rdp1 dac_p1_src dac_p1 100
rdn1 dac_n1_src dac_n1 100
rdp0 dac_p0_src dac_p0 100
rdn0 dac_n0_src dac_n0 100

* the integrator in reset keeps its virtual grounds for R_in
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

bva va 0 v = v(xcore.va_p) - v(xcore.va_n)
rva_load va 0 1meg
bsum sum 0 v = v(xcore.sum_p) - v(xcore.sum_n)
rsum_load sum 0 1meg

.control
set num_threads=1
save va sum
tran 0.2n $&t4 0 1n
let end1 = t2 - 1n
let start1 = t2 - 101n
let end2 = t3 - 1n
let start2 = t3 - 101n
let end3 = t4 - 1n
let start3 = t4 - 101n
meas tran va_135 avg v(va) from = $&start1 to = $&end1
meas tran sum_135 avg v(sum) from = $&start1 to = $&end1
meas tran va_120 avg v(va) from = $&start2 to = $&end2
meas tran sum_120 avg v(sum) from = $&start2 to = $&end2
meas tran va_255 avg v(va) from = $&start3 to = $&end3
let settled = va_135 + (1 - exp(-1)) * (va_120 - va_135)
meas tran t_settle when v(va) = $&settled fall = 1 from = $&t2
let ccca_gain = (va_135 - va_120) / (sum_135 - sum_120)
let ccca_tau_ns = (t_settle - t2) * 1e9
let va_limit = va_255
echo "ccca_gain: $&ccca_gain"
echo "ccca_tau_ns: $&ccca_tau_ns"
echo "va_limit: $&va_limit"
echo "va_135: $&va_135"
echo "va_120: $&va_120"
.endc

.end
