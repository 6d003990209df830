* comparator: trip point of the calibration decision, with the integrator in hold behind vint and the divider's own taps

.options klu

.include cal_core.spice

.param edge = 0.3n
.param bank_code = 0
.param t_ramp = 0.5u
.param t_release = 0.1u
.param t_ramp_start = {t_release + 420n}
.param t_clk = {t_ramp_start + t_ramp + 110n}
.param t_stop = {t_clk + 40n}
.csparam t_release = {t_release}
.csparam t_ramp_start = {t_ramp_start}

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

* the CCCA output rests at its common mode, the integrator input stays open
rva_p vcm va_p 200
rva_n vcm va_n 200

* calibration step as the logic runs it: preset, release, ramp, hold, one comparator clock
vhigh high 0 {vdd}
rcal high cal_en 100
rocha och_a 0 100
rochb och_b 0 100
vbank3 bank3 0 {vdd * floor(bank_code / 8)}
vbank2 bank2 0 {vdd * (floor(bank_code / 4) - 2 * floor(bank_code / 8))}
vbank1 bank1 0 {vdd * (floor(bank_code / 2) - 2 * floor(bank_code / 4))}
vbank0 bank0 0 {vdd * (bank_code - 2 * floor(bank_code / 2))}
vreset reset_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + edge} 0)
vpreset preset_src 0 pwl(0 {vdd} {t_release + 20n} {vdd} {t_release + 20n + edge} 0)
vramp ramp_src 0 pwl(0 0 {t_ramp_start} 0 {t_ramp_start + edge} {vdd} {t_ramp_start + t_ramp} {vdd} {t_ramp_start + t_ramp + edge} 0)
vclk clk_src 0 pwl(0 0 {t_clk} 0 {t_clk + edge} {vdd} {t_clk + 20n} {vdd} {t_clk + 20n + edge} 0)
rreset reset_src int_reset 100
rpreset preset_src int_preset 100
rramp ramp_src ramp_en 100
rclk clk_src cmp_clk 100

xcal avdd 0 pvdd ib_int vcm va_p va_n vint_p vint_n cmp_out
+ och_a och_b cal_en ramp_en int_reset int_preset bank3 bank2 bank1 bank0 cmp_clk cal_core
cvintp vint_p 0 1p
cvintn vint_n 0 1p
ccmp cmp_out 0 5f

bvint vint 0 v = v(vint_p) - v(vint_n)
bth th 0 v = v(xcal.th_p) - v(xcal.th_n)
bramp ramp_taps 0 v = v(xcal.ramp_p) - v(xcal.ramp_n)

.control
save vint th ramp_taps cmp_out

* a first, short ramp gives the slope and the settled value, and so the ramp length that ends at zero
* loop state is kept in variables, because every run starts a plot of its own
let ramp = 0.5u
alterparam t_ramp = $&ramp
reset
let stop = t_ramp_start + ramp + 130n
tran 5n $&stop
let t_a = t_ramp_start + 0.1u
let t_b = t_ramp_start + 0.45u
let settled = t_ramp_start + ramp + 109n
meas tran vint_a find v(vint) at = $&t_a
meas tran vint_b find v(vint) at = $&t_b
meas tran vint_settled find v(vint) at = $&settled
meas tran th_v find v(th) at = $&t_release
meas tran ramp_v find v(ramp_taps) at = $&t_b
let ramp_mv = ramp_v * 1e3
let threshold_ratio = th_v / ramp_v
print ramp_mv threshold_ratio
let slope = (vint_a - vint_b) / (t_b - t_a)
let zero = ramp + vint_settled / slope
set th_v = "$&th_v"

* the bracket spans +-12 ns of ramp, more than +-0.8 % of the threshold at every corner
* out high means that the ramp has passed the threshold
let end_low = zero - 12n
let end_high = zero + 12n
set end_low = "$&end_low"
set end_high = "$&end_high"
set ends = ( $end_low $end_high )
set k = 1
foreach length $ends
  alterparam t_ramp = $length
  reset
  let stop = t_ramp_start + $length + 170n
  tran 5n $&stop
  let before = t_ramp_start + $length + 109n
  let after = t_ramp_start + $length + 129n
  meas tran vint_clk find v(vint) at = $&before
  meas tran decision find v(cmp_out) at = $&after
  if $k = 1
    set vint_low = "$&vint_clk"
    let passed_low = decision gt 0.9
    set passed_low = "$&passed_low"
  else
    set vint_high = "$&vint_clk"
    let passed_high = decision gt 0.9
    set passed_high = "$&passed_high"
  end
  set k = 2
end

* a trip point outside the bracket is reported at the bracket's end, past the limit
if $passed_low = 1
  echo "note: the decision passed at the short end of the bracket, so the trip point lies above it"
  set vint_high = $vint_low
else
  if $passed_high = 0
    echo "note: the decision did not pass at the long end of the bracket, so the trip point lies below it"
    set vint_low = $vint_high
  else
    set low = $end_low
    set high = $end_high
    set k = 0
    while $k < 9
      let ramp = ($low + $high) / 2
      alterparam t_ramp = $&ramp
      reset
      let stop = t_ramp_start + ramp + 170n
      tran 5n $&stop
      let before = t_ramp_start + ramp + 109n
      let after = t_ramp_start + ramp + 129n
      meas tran vint_clk find v(vint) at = $&before
      meas tran decision find v(cmp_out) at = $&after
      if decision > 0.9
        set high = "$&ramp"
        set vint_high = "$&vint_clk"
      else
        set low = "$&ramp"
        set vint_low = "$&vint_clk"
      end
      let next = $k + 1
      set k = "$&next"
    end
  end
end

let trip_mv = ($vint_low + $vint_high) / 2 * 1e3
let resolution_mv = ($vint_low - $vint_high) * 1e3
let th_mv = $th_v * 1e3
let trip_error_pct = trip_mv / th_mv * 100
print th_mv trip_mv resolution_mv trip_error_pct
.endc

.end
