* offset: the input that nulls the integrator's mean slope between codes 127 and 128

.include ../spice/inucap_core.spice

.param tm = {1 / 49.92e6}
.param tf = {65 * tm}
.param edge = 0.3n
.param flip = 0

* codes 127 and 128 are complements, so every unit's mismatch enters both with opposite signs
.param b7 = {abs(0 - flip)}
.param b6 = {abs(1 - flip)}
.param b5 = {abs(1 - flip)}
.param b4 = {abs(1 - flip)}
.param b3 = {abs(1 - flip)}
.param b2 = {abs(1 - flip)}
.param b1 = {abs(1 - flip)}
.param b0 = {abs(1 - flip)}
.csparam tf = {tf}
.csparam tm = {tm}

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

vdp7 dac_p7_src 0 pulse({vdd * b7} {vdd * (1 - b7)} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdp6 dac_p6_src 0 pulse({vdd * b6} {vdd * (1 - b6)} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdp5 dac_p5_src 0 pulse({vdd * b5} {vdd * (1 - b5)} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdp4 dac_p4_src 0 pulse({vdd * b4} {vdd * (1 - b4)} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdp3 dac_p3_src 0 pulse({vdd * b3} {vdd * (1 - b3)} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdp2 dac_p2_src 0 pulse({vdd * b2} {vdd * (1 - b2)} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdp1 dac_p1_src 0 pulse({vdd * b1} {vdd * (1 - b1)} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdp0 dac_p0_src 0 pulse({vdd * b0} {vdd * (1 - b0)} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdn7 dac_n7_src 0 pulse({vdd * (1 - b7)} {vdd * b7} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdn6 dac_n6_src 0 pulse({vdd * (1 - b6)} {vdd * b6} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdn5 dac_n5_src 0 pulse({vdd * (1 - b5)} {vdd * b5} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdn4 dac_n4_src 0 pulse({vdd * (1 - b4)} {vdd * b4} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdn3 dac_n3_src 0 pulse({vdd * (1 - b3)} {vdd * b3} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdn2 dac_n2_src 0 pulse({vdd * (1 - b2)} {vdd * b2} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdn1 dac_n1_src 0 pulse({vdd * (1 - b1)} {vdd * b1} {tf} {edge} {edge} {tf - edge} {2 * tf})
vdn0 dac_n0_src 0 pulse({vdd * (1 - b0)} {vdd * b0} {tf} {edge} {edge} {tf - edge} {2 * tf})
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

* static controls, the integrator released one frame before the record
vhigh high_src 0 {vdd}
vint_reset int_reset_src 0 pwl(0 {vdd} {7 * tf} {vdd} {7 * tf + edge} 0)
rint_reset int_reset_src int_reset 100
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

bvint vint 0 v = v(vint_p) - v(vint_n)

.control
save vint
* the mean slope over four chopper periods, whole ones so that the ripple cancels; a record of
* eight periods moved the residual by 0.01 uV (tt, mismatch sample 1)
let t_stop = 16.1 * tf
let from = 8 * tf + tm / 2
let to = 16 * tf + tm / 2
tran 10n $&t_stop
meas tran start_127 find v(vint) at = $&from
meas tran stop_127 find v(vint) at = $&to
alterparam flip = 1
reset
tran 10n $&t_stop
meas tran start_128 find v(vint) at = $&from
meas tran stop_128 find v(vint) at = $&to
let slope_127 = (tran1.stop_127 - tran1.start_127) / (to - from)
let slope_128 = (stop_128 - start_128) / (to - from)
let lsb = 2 * 1.8 / 255
let residual_uv = 1e6 * (lsb / 2 - slope_128 * lsb / (slope_128 - slope_127))
print slope_127 slope_128 residual_uv
.endc

.end
