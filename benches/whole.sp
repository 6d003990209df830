* whole: supply ramp, reset, calibration, time constant, closed-loop step and power

.include ../spice/inucap_core.spice
.include classd_loop.spice
.include ../build/codes/whole.spice

.param tm = {1 / 49.92e6}
.param tf = {65 * tm}
.param edge = 0.3n
.param ramp_end = 1u
.param t_rst = 6u

* frame k of the logic starts at chop crossing k; its code is line k of the code file
* each step average starts 16 frames after the loop closes or the code steps, when it has settled to 0.1 %
.param frame_tau = 12
.param frame_loop = 14
.param frame_low = 32
.param frame_high = 56
.param frames_avg = 8
.param t_stop = {t_rst + (frame_high + frames_avg + 0.5) * tf}
.csparam tm = {tm}
.csparam tf = {tf}
.csparam ramp_end = {ramp_end}
.csparam t_rst = {t_rst}
.csparam t_stop = {t_stop}
.csparam frame_tau = {frame_tau}
.csparam frame_low = {frame_low}
.csparam frame_high = {frame_high}
.csparam frames_avg = {frames_avg}
.csparam whole_code_step = {whole_code_step}
.csparam vdd_level = {vdd}

.include closed_loop.spice
* the logic answers 12 ns after its clock edge, longer than the largest time step of 10 ns, because Icarus
* cannot go back to a time that ngspice later rejects
.model logic d_cosim delay = 12n simulation = "ivlng" sim_args = ["$ROOT/build/rtl/inucap_cosim_whole.vvp"]

* class-D loop of the testbench, idle until the time constant has been measured
* the loop closes over 2 us, because a sudden enable shifts the two half-bridges unequally, and the
* filter's common mode, damped only by the switches, rings from such a kick for hundreds of microseconds
ven loop_en_src 0 pwl(0 0 {t_rst + (frame_loop + 0.05) * tf} 0 {t_rst + (frame_loop + 0.05) * tf + 2u} 1)
* vint_p - vint_n falls while the speaker lies below its target, because the integrator inverts
xloop vint_p vint_n outp outn loop_en_src dac classd_loop polarity=-1

* observation
bcm_spk cm_spk 0 v = (v(outp) + v(outn)) / 2
bspk spk 0 v = v(outp) - v(outn)
bdemod demod 0 v = (v(xcore.va_p) - v(xcore.va_n)) * (v(xcore.boch_a) - v(xcore.boch_b)) / {vdd}
bvint vint 0 v = v(vint_p) - v(vint_n)
bva va 0 v = v(xcore.va_p) - v(xcore.va_n)
* start-up errors: positive while a common mode is off, the integrator's apart from the rest
* judged through a low-pass of two mclk periods, as in the start-up testbench, because chopper edges move
* the summing nodes and V_A for a few nanoseconds inside the blank, which is not what start-up is about
bstart_amp start_amp_raw 0 v = max(max(abs((v(xcore.va_p) + v(xcore.va_n)) / 2 - v(xcore.vcm)) - 0.02, abs(v(xcore.vcm) - v(avdd) / 2) - 0.02),
+ max(abs(v(xcore.sum_p) - v(xcore.vcm)) - 0.1, abs(v(xcore.sum_n) - v(xcore.vcm)) - 0.1))
rstart_amp start_amp_raw start_amp 40k
cstart_amp start_amp 0 1p
bstart_int start_int_raw 0 v = abs((v(vint_p) + v(vint_n)) / 2 - v(xcore.vcm)) - 0.02
rstart_int start_int_raw start_int 40k
cstart_int start_int 0 1p
* summing nodes judged over about one mclk, because every chopper edge moves them for a few nanoseconds
* inside the blank, which the void check is not about
bsum_dev sum_dev_raw 0 v = max(abs(v(xcore.sum_p) - v(xcore.vcm)), abs(v(xcore.sum_n) - v(xcore.vcm)))
rsum_dev sum_dev_raw sum_dev 20k
csum_dev sum_dev 0 1p
* every supply pin once; the bias currents of ib_ccca and ib_int are drawn from vavdd
bpower power 0 v = v(avdd) * (-i(vavdd)) + v(vref) * (-i(vvref)) + v(pvdd) * (-i(vpvdd))

.control
save cm_spk spk demod vint va start_amp start_int sum_dev power xcore.bint_preset cal_done xcore.bchop l_bank3 l_bank2 l_bank1 l_bank0
* the run pauses five frames after reset, past the end of the start-up window (about 11.3 us)
* stop at with a substituted vector fails to parse in ngspice 45 and the run would never pause, so the pause
* is a condition, which holds at every later step and is deleted before the run resumes
let t_pause = t_rst + 5 * tf
stop when time > $&t_pause
tran 10n $&t_stop uic

* start-up: the last moment after the supply ramp at which a common mode was off, judged until the
* integrator's first ramp has ended (frame 4 of the logic, before its decision at count 5); a common mode
* still off there prints the whole window, past the limit. The integrator's common mode is judged until
* calibration first presets its plates and again at that point, because the preset moves it by up to
* 0.1 V and each release of the preset steps vint by the threshold.
meas tran t_judge when v(xcore.bchop) = 0.9 cross = 4
let judge_to = t_judge + 4 * tm
meas tran t_preset when v(xcore.bint_preset) = 0.9 rise = 1 td = $&ramp_end
let late = ((v(start_amp) gt 0) + (v(start_int) gt 0) * (time le t_preset)) * (time ge ramp_end) * (time le judge_to)
let startup_us = (vecmax((late gt 0) * time) - ramp_end) * 1e6
if startup_us < 0
  let startup_us = 0
end
meas tran amp_err_end find v(start_amp) at = $&judge_to
meas tran int_err_end find v(start_int) at = $&judge_to
* a stage that has not started gives no closed-loop figure, and with a dead amplifier the loop runs
* away and the rest of the run takes several times as long, so the deck prints the start-up figure
* alone and ends; every other row of the bench is then not measured, which fails it
if amp_err_end > 0 or int_err_end > 0
  let startup_us = (judge_to - ramp_end) * 1e6
  echo start-up window closed with a common mode off, the closed-loop part is not run
  print startup_us
  quit
end
delete all
resume

meas tran t_done when v(cal_done) = 0.9 rise = 1
let cal_time_us = (t_done - t_rst) * 1e6

* time constant: integrator slope against the demodulated V_A inside one frame
meas tran t_tau when v(xcore.bchop) = 0.9 cross = $&frame_tau
let tau_from = t_tau + 3 * tm
let tau_to = t_tau + 63 * tm
meas tran va_tau avg v(demod) from = $&tau_from to = $&tau_to
meas tran vint_start find v(vint) at = $&tau_from
meas tran vint_stop find v(vint) at = $&tau_to
let tau_us = abs(va_tau) * (tau_to - tau_from) / abs(vint_stop - vint_start) * 1e6
let tau_error_pct = (tau_us / 2 - 1) * 100

* closed-loop step over whole frames, so the PWM ripple averages out
meas tran t_low when v(xcore.bchop) = 0.9 cross = $&frame_low
meas tran t_high when v(xcore.bchop) = 0.9 cross = $&frame_high
let low_to = t_low + frames_avg * tf
let high_to = t_high + frames_avg * tf
meas tran spk_low avg v(spk) from = $&t_low to = $&low_to
meas tran spk_high avg v(spk) from = $&t_high to = $&high_to
let step_gain_error_db = 20 * log10((spk_high - spk_low) / (whole_code_step * 2 * 1.8 / 128))

meas tran power_avg avg v(power) from = $&t_low to = $&low_to
let power_mw = power_avg * 1e3

* unchopped part of V_A in closed loop, over whole chopper periods
meas tran va_dc avg v(va) from = $&t_low to = $&low_to
let va_dc_mv = va_dc * 1e3

* void runs: a speaker common mode that moved by more than 50 mV after reset, or a summing node more
* than 0.1 V off the tap, voids the closed-loop figures; both are rows of their own, so that a void run
* fails them with its figure instead of stopping the deck
meas tran cm_max max v(cm_spk) from = $&t_rst to = $&high_to
meas tran cm_min min v(cm_spk) from = $&t_rst to = $&high_to
meas tran sum_dev_max max v(sum_dev) from = $&t_rst to = $&high_to
let cm_move_mv = 1000 * max(abs(cm_max - 1.8), abs(cm_min - 1.8))
let sum_dev_mv = 1000 * sum_dev_max
print cm_move_mv sum_dev_mv tau_us spk_low spk_high

meas tran bank3 find v(l_bank3) at = $&t_low
meas tran bank2 find v(l_bank2) at = $&t_low
meas tran bank1 find v(l_bank1) at = $&t_low
meas tran bank0 find v(l_bank0) at = $&t_low
let bank_code = (8 * bank3 + 4 * bank2 + 2 * bank1 + bank0) / vdd_level
print bank_code
print va_dc_mv
print startup_us cal_time_us tau_error_pct step_gain_error_db power_mw
wrdata whole_waves.dat v(vint) v(va) v(spk) v(cm_spk) v(start_amp) v(start_int) v(sum_dev)
.endc

.end
