* cal: supply ramp, reset, calibration of the integrator, then its time constant through R_in

.options klu

.include cal_core.spice

.param tm = {1 / 49.92e6}
.param tf = {65 * tm}
.param edge = 0.3n
.param ramp_end = 1u
.param t_rst = 3u
.param vstep = 0.25
* the step arrives inside frame 12 after reset, and the time constant is taken in the next frame with och_a high
.param t_step = {t_rst + 12.5 * tf}
.param t_stop = {t_rst + 16 * tf}
.csparam tm = {tm}
.csparam t_rst = {t_rst}
.csparam t_step = {t_step}
.csparam t_stop = {t_stop}
.csparam vdd_level = {vdd}

* supplies ramp together, bias follows avdd
vavdd avdd_src 0 pwl(0 0 {ramp_end} {vdd})
ravdd avdd_src avdd 0.5
vpvdd pvdd_src 0 pwl(0 0 {ramp_end} {pvdd})
rpvdd pvdd_src pvdd 1
iint avdd ib_int 10u
rint avdd ib_int 10meg

* common-mode reference in place of the one in ccca_amp, 60 uA from avdd
rvcm_top avdd vcm 15k
rvcm_bot vcm 0 15k
cvcm vcm 0 2p

* the CCCA output at its common mode, then a differential step, through its output resistance
bva_p va_p_src 0 v = v(vcm) + 0.5 * {vstep} * v(step)
bva_n va_n_src 0 v = v(vcm) - 0.5 * {vstep} * v(step)
vstep step 0 pwl(0 0 {t_step} 0 {t_step + 5n} 1)
rva_p va_p_src va_p 200
rva_n va_n_src va_n 200

* reset with a real edge; mclk runs inside the logic's d_cosim wrapper
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + edge} {vdd})
rrst rst_src rst_a 50
crst rst_a 0 5f

* logic in d_cosim, one threshold on each bridge
aadc [rst_a cmp_out] [rst_n cmp_d] to_digital
.model to_digital adc_bridge in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1e-12 fall_delay = 1e-12
alogic [rst_n cmp_d]
+ [d_dac_p7 d_dac_p6 d_dac_p5 d_dac_p4 d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0
+  d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0
+  d_chop d_och_a d_och_b d_sum_reset d_va_reset d_cal_en d_ramp_en d_int_reset d_int_preset d_bank3 d_bank2 d_bank1 d_bank0 d_cmp_clk d_cal_done] logic
adac [d_och_a d_och_b d_cal_en d_ramp_en d_int_reset d_int_preset d_bank3 d_bank2 d_bank1 d_bank0 d_cmp_clk d_cal_done]
+ [l_och_a l_och_b l_cal_en l_ramp_en l_int_reset l_int_preset l_bank3 l_bank2 l_bank1 l_bank0 l_cmp_clk cal_done] to_analog
.model to_analog dac_bridge out_low = 0 out_high = {vdd} t_rise = {edge} t_fall = {edge}
* the logic answers 12 ns after its clock edge, longer than the largest time step, because Icarus cannot go back
.model logic d_cosim delay = 12n simulation = "ivlng" sim_args = ["$ROOT/build/rtl/inucap_cosim_whole.vvp"]

* each logic output reaches its buffer through the wire of a placed flip-flop
.subckt wire in out
r1 in out 100
c1 out 0 5f
.ends
xw1 l_och_a och_a wire
xw2 l_och_b och_b wire
xw3 l_cal_en cal_en wire
xw4 l_ramp_en ramp_en wire
xw5 l_int_reset int_reset wire
xw6 l_int_preset int_preset wire
xw7 l_bank3 bank3 wire
xw8 l_bank2 bank2 wire
xw9 l_bank1 bank1 wire
xw10 l_bank0 bank0 wire
xw11 l_cmp_clk cmp_clk wire
rcal_done cal_done 0 1meg

xcal avdd 0 pvdd ib_int vcm va_p va_n vint_p vint_n cmp_out
+ och_a och_b cal_en ramp_en int_reset int_preset bank3 bank2 bank1 bank0 cmp_clk cal_core

* next stage: the testbench loop's input and the wire to it
cvintp vint_p 0 1p
cvintn vint_n 0 1p
ccmp cmp_out 0 5f

bva va 0 v = v(va_p) - v(va_n)
bvint vint 0 v = v(vint_p) - v(vint_n)

.control
save va vint cal_done l_och_a l_bank3 l_bank2 l_bank1 l_bank0 vint_p vint_n l_int_preset l_int_reset l_ramp_en l_cmp_clk cmp_out
+ xcal.th_p xcal.th_n xcal.ramp_p xcal.ramp_n
tran 2n $&t_stop uic

meas tran t_done when v(cal_done) = 0.9 rise = 1
let cal_time_us = (t_done - t_rst) * 1e6

meas tran bank3 find v(l_bank3) at = $&t_step
meas tran bank2 find v(l_bank2) at = $&t_step
meas tran bank1 find v(l_bank1) at = $&t_step
meas tran bank0 find v(l_bank0) at = $&t_step
let bank_code = (8 * bank3 + 4 * bank2 + 2 * bank1 + bank0) / vdd_level

* slope of vint against the input at the pins, inside the first frame with och_a high after the step
meas tran t_a when v(l_och_a) = 0.9 rise = 1 from = $&t_step
let tau_from = t_a + 3 * tm
let tau_to = t_a + 62 * tm
meas tran va_tau avg v(va) from = $&tau_from to = $&tau_to
meas tran vint_from find v(vint) at = $&tau_from
meas tran vint_to find v(vint) at = $&tau_to
let tau_us = va_tau * (tau_to - tau_from) / (vint_from - vint_to) * 1e6
let tau_error_pct = (tau_us / 2 - 1) * 100

print cal_time_us bank_code tau_us tau_error_pct
wrdata cal_waves.dat v(vint) v(cal_done) v(l_int_preset) v(l_int_reset) v(l_ramp_en) v(l_cmp_clk) v(cmp_out) v(vint_p) v(vint_n) v(xcal.th_p) v(xcal.th_n) v(xcal.ramp_p) v(xcal.ramp_n) v(va)
.endc

.end
