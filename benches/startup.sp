* startup: supply ramp, reset and the release of the summing nodes and of the loop across C_F

.include ../spice/inucap_core.spice

.param tm = {1 / 49.92e6}
.param tf = {65 * tm}
.param edge = 0.3n
.param ramp_end = 1u
.param t_rst = 6u
.param input_offset = 0

* the logic leaves reset two mclk periods after rst_n and releases at frame boundaries from there
.param t_frames = {t_rst + 2 * tm}
.param t_sum = {t_frames + tf}
.param t_va = {t_frames + 2 * tf}
.param t_live = {t_frames + 3 * tf}
.param t_end = {t_frames + 7 * tf}
.csparam tf = {tf}
.csparam ramp_end = {ramp_end}
.csparam t_va = {t_va}
.csparam t_live = {t_live}
.csparam t_end = {t_end}
.csparam input_offset = {input_offset}

* supplies ramp together, bias follows avdd
vavdd avdd_src 0 pwl(0 0 {ramp_end} {vdd})
ravdd avdd_src avdd 0.5
vvref vref_src 0 pwl(0 0 {ramp_end} {vref})
rvref vref_src vref 0.5
vpvdd pvdd_src 0 pwl(0 0 {ramp_end} {pvdd})
rpvdd pvdd_src pvdd 1
iccca avdd ib_ccca 10u
rccca avdd ib_ccca 10meg
iint avdd ib_int 10u
rint avdd ib_int 10meg

* speaker at its operating point, as the class-D loop holds it before reset ends
vspk spk 0 1.8
rspkp spk outp 1
rspkn spk outn 1

* frame-rate stand-ins for the logic's outputs; a high output follows avdd during the ramp
bhigh high 0 v = v(avdd_src)
vsum sum_level 0 pwl(0 1 {t_sum} 1 {t_sum + edge} 0)
vva va_level 0 pwl(0 1 {t_va} 1 {t_va + edge} 0)
vlive live 0 pwl(0 0 {t_live} 0 {t_live + edge} 1)
vphase phase 0 pulse(0 1 {t_frames + tf} {edge} {edge} {tf - edge} {2 * tf})
bsum sum_reset_src 0 v = v(high) * v(sum_level)
bva va_reset_src 0 v = v(high) * v(va_level)
bchop chop_src 0 v = v(high) * v(phase)
rsum sum_reset_src sum_reset 100
rva va_reset_src va_reset 100
rchop chop_src chop 100

* both DAC halves hold 128 units until the frame after V_A is released, then code 128 chopped
bdp7 dac_p7_src 0 v = v(high) * (v(live) * (1 - v(phase)) + 1 - v(live))
bdn7 dac_n7_src 0 v = v(high) * (v(live) * v(phase) + 1 - v(live))
blow low_src 0 v = v(high) * v(live) * v(phase)
bhigh_live high_src 0 v = v(high) * v(live) * (1 - v(phase))
rdp7 dac_p7_src dac_p7 100
rdn7 dac_n7_src dac_n7 100
rdp6 low_src dac_p6 100
rdp5 low_src dac_p5 100
rdp4 low_src dac_p4 100
rdp3 low_src dac_p3 100
rdp2 low_src dac_p2 100
rdp1 low_src dac_p1 100
rdp0 low_src dac_p0 100
rdn6 high_src dac_n6 100
rdn5 high_src dac_n5 100
rdn4 high_src dac_n4 100
rdn3 high_src dac_n3 100
rdn2 high_src dac_n2 100
rdn1 high_src dac_n1 100
rdn0 high_src dac_n0 100

* calibration not started: integrator in reset, its input open, divider on
rint_reset high int_reset 100
rint_preset int_preset 0 100
rcal high cal_en 100
rocha och_a 0 100
rochb och_b 0 100
rramp ramp_en 0 100
rbank3 bank3 0 100
rbank2 bank2 0 100
rbank1 bank1 0 100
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

* observation: each common-mode error through a low-pass of two mclk periods, because every chopper
* edge kicks the summing nodes and V_A for a few nanoseconds inside the blank
bcm_va cm_va_raw 0 v = (v(xcore.va_p) + v(xcore.va_n)) / 2 - v(xcore.vcm)
bcm_vint cm_vint_raw 0 v = (v(vint_p) + v(vint_n)) / 2 - v(xcore.vcm)
bdev_sum_p dev_sum_p_raw 0 v = v(xcore.sum_p) - v(xcore.vcm)
bdev_sum_n dev_sum_n_raw 0 v = v(xcore.sum_n) - v(xcore.vcm)
rcm_va cm_va_raw cm_va 40k
ccm_va cm_va 0 1p
rcm_vint cm_vint_raw cm_vint 40k
ccm_vint cm_vint 0 1p
rdev_sum_p dev_sum_p_raw dev_sum_p 40k
cdev_sum_p dev_sum_p 0 1p
rdev_sum_n dev_sum_n_raw dev_sum_n 40k
cdev_sum_n dev_sum_n 0 1p

* positive while any common mode is off
bstart start_err 0 v = max(max(abs(v(cm_va)) - 0.02, abs(v(cm_vint)) - 0.02),
+ max(abs(v(dev_sum_p)), abs(v(dev_sum_n))) - 0.1)
bdifference va 0 v = v(xcore.va_p) - v(xcore.va_n)
rva_load va 0 1meg

.control
save start_err va
* an input offset is a threshold shift of one input device, which acts as a source in series with its gate
if input_offset ne 0
  let base = @m.xcore.xccca.xmip.msky130_fd_pr__nfet_01v8[delvto]
  alter @m.xcore.xccca.xmip.msky130_fd_pr__nfet_01v8[delvto] = base + input_offset
end
tran 10n $&t_end uic

* the last moment a common mode was off, up to a fixed point five frames after V_A is released;
* a common mode still off there reads as the whole window, past the limit
let late = (v(start_err) gt 0) * (time ge ramp_end)
let startup_us = (vecmax(late * time) - ramp_end) * 1e6
if startup_us < 0
  let startup_us = 0
end

let va_from = t_live
let va_to = t_live + 4 * tf
meas tran va_mean avg v(va) from = $&va_from to = $&va_to
meas tran va_max max v(va) from = $&t_va to = $&t_live
meas tran va_min min v(va) from = $&t_va to = $&t_live
let va_dc_mv = 1000 * va_mean
let va_release_mv = 1000 * va_max
if abs(va_min) > va_max
  let va_release_mv = -1000 * va_min
end
print startup_us va_dc_mv va_release_mv
.endc

.end
