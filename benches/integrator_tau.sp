* integrator_tau: time constant through R_in at bank codes 0, 1, 14 and 15

.options klu

.param bank_code = 0
.param vstep = 0.25
.param t_release = 1.5u
.param t_step = 1.7u
.param t_stop = 3.1u
.csparam t_step = {t_step}
.csparam t_stop = {t_stop}

* supplies and bias
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vpvdd pvdd_src 0 {pvdd}
rpvdd pvdd_src pvdd 1
iint avdd ib_int 10u
rint avdd ib_int 10meg
rvcm_top avdd vcm 15k
rvcm_bot vcm 0 15k
cvcm vcm 0 2p

* static controls: input straight, calibration idle, reset released before the step
vhigh high 0 {vdd}
rocha high och_a 100
rochb och_b 0 100
rramp ramp_en 0 100
rpre int_preset 0 100
rcal cal_en 0 100
rclk cmp_clk 0 100
vint_reset int_reset_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 0.3n} 0)
rint_reset int_reset_src int_reset 100
vbank3 bank3 0 {vdd * floor(bank_code / 8)}
vbank2 bank2 0 {vdd * (floor(bank_code / 4) - 2 * floor(bank_code / 8))}
vbank1 bank1 0 {vdd * (floor(bank_code / 2) - 2 * floor(bank_code / 4))}
vbank0 bank0 0 {vdd * (bank_code - 2 * floor(bank_code / 2))}

* the CCCA output at its common mode, then a differential step, through its output resistance
bva_p va_p_src 0 v = v(vcm) + 0.5 * {vstep} * v(step)
bva_n va_n_src 0 v = v(vcm) - 0.5 * {vstep} * v(step)
vstep step 0 pwl(0 0 {t_step} 0 {t_step + 5n} 1)
rva_p va_p_src va_p 200
rva_n va_n_src va_n 200

xint va_p va_n ramp_p ramp_n th_p th_n vint_p vint_n vint_p vint_n int_cmfb int_cmfb vcm och_a och_b ramp_en int_reset int_preset
+ bank3 bank2 bank1 bank0 ib_int avdd pvdd 0 integrator
xcmp vint_p vint_n ramp_p ramp_n th_p th_n cal_en cmp_clk cmp_out avdd 0 cal_comparator
ccmp cmp_out 0 5f
cvintp vint_p 0 1p
cvintn vint_n 0 1p

bva va 0 v = v(va_p) - v(va_n)
bvint vint 0 v = v(vint_p) - v(vint_n)

.control
save va vint
* slope of vint against the input at the pins, from 100 ns after the step for 1.2 us
let from = t_step + 100n
let to = from + 1.2u

foreach code 0 1 14 15
  alterparam bank_code = $code
  reset
  tran 1n $&t_stop uic
  meas tran va_avg avg v(va) from = $&from to = $&to
  meas tran vint_from find v(vint) at = $&from
  meas tran vint_to find v(vint) at = $&to
  let tau = va_avg * (to - from) / (vint_from - vint_to) * 1e6
  echo "tau_code{$code}_us = $&tau"
end
.endc

.end
