* hold: summing nodes and output common modes over minutes of normal operation with static logic

.include ../spice/inucap_core.spice

.param ramp_end = 1u
.param t_sum = 6u
.param t_va = 8u
.param t_stop = 600
.param window_from = 1m
.param edge = 1n
.csparam t_stop = {t_stop}
.csparam window_from = {window_from}

* the simulator's own conductance must stay far below the junction leakage that the bench is about
.options gmin = 1e-18

* supplies behind their board impedance, bias currents from the testbench
vavdd avdd_src 0 pwl(0 0 {ramp_end} {vdd})
ravdd avdd_src avdd 0.5
cavdd avdd 0 100n
vvref vref_src 0 pwl(0 0 {ramp_end} {vref})
rvref vref_src vref 0.2
cvref vref 0 100n
vpvdd pvdd_src 0 pwl(0 0 {ramp_end} {pvdd})
rpvdd pvdd_src pvdd 1
cpvdd pvdd 0 100n
iccca avdd ib_ccca 10u
rccca avdd ib_ccca 10meg
iint avdd ib_int 10u
rint avdd ib_int 10meg

* speaker at 1.8 V common mode through its LC filter, which starts settled because the stage needs the
* speaker's common mode steady before reset ends
vspk_p bridge_p 0 1.8
vspk_n bridge_n 0 1.8
lfp bridge_p lc_p 10u
rlp lc_p outp 0.1
lfn bridge_n lc_n 10u
rln lc_n outn 0.1
cfp outp esr_p 1u ic = 1.8
resr_p esr_p 0 1
cfn outn esr_n 1u ic = 1.8
resr_n esr_n 0 1
rload outp outn 8

* reset sequence, then the logic's outputs static: code 128 in the low chopper phase, och_a closed,
* integrator in reset at bank 8
bhigh high 0 v = v(avdd_src)
vsum sum_level 0 pwl(0 1 {t_sum} 1 {t_sum + edge} 0)
vva va_level 0 pwl(0 1 {t_va} 1 {t_va + edge} 0)
bsum sum_reset_src 0 v = v(high) * v(sum_level)
bva va_reset_src 0 v = v(high) * v(va_level)
rsum sum_reset_src sum_reset 500
rva va_reset_src va_reset 500
rdp7 high dac_p7 500
rdp6 0 dac_p6 500
rdp5 0 dac_p5 500
rdp4 0 dac_p4 500
rdp3 0 dac_p3 500
rdp2 0 dac_p2 500
rdp1 0 dac_p1 500
rdp0 0 dac_p0 500
rdn7 0 dac_n7 500
rdn6 high dac_n6 500
rdn5 high dac_n5 500
rdn4 high dac_n4 500
rdn3 high dac_n3 500
rdn2 high dac_n2 500
rdn1 high dac_n1 500
rdn0 high dac_n0 500
rchop 0 chop 500
rocha high och_a 500
rochb 0 och_b 500
rint_reset high int_reset 500
rint_preset 0 int_preset 500
rcal 0 cal_en 500
rramp 0 ramp_en 500
rbank3 high bank3 500
rbank2 0 bank2 500
rbank1 0 bank1 500
rbank0 0 bank0 500
rclk 0 cmp_clk 500

xcore avdd 0 vref pvdd ib_ccca ib_int outp outn vint_p vint_n cmp_out
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ chop och_a och_b sum_reset va_reset cal_en ramp_en int_reset int_preset bank3 bank2 bank1 bank0 cmp_clk inucap_core

* next-stage loads
cvintp vint_p 0 1p
cvintn vint_n 0 1p
ccmp cmp_out 0 5f

* observation, against the common-mode tap
bsum_p sum_p_dev 0 v = v(xcore.sum_p) - v(xcore.vcm)
bsum_n sum_n_dev 0 v = v(xcore.sum_n) - v(xcore.vcm)
bcm_va cm_va 0 v = (v(xcore.va_p) + v(xcore.va_n)) / 2 - v(xcore.vcm)
bcm_vint cm_vint 0 v = (v(vint_p) + v(vint_n)) / 2 - v(xcore.vcm)
bdiff_va va 0 v = v(xcore.va_p) - v(xcore.va_n)

.control
set num_threads = 1
save sum_p_dev sum_n_dev cm_va cm_vint va
tran 0.3 $&t_stop 0 1 uic

* worst excursion from 1 ms after reset to the end of the run
meas tran sum_p_max max v(sum_p_dev) from = $&window_from to = $&t_stop
meas tran sum_p_min min v(sum_p_dev) from = $&window_from to = $&t_stop
meas tran sum_n_max max v(sum_n_dev) from = $&window_from to = $&t_stop
meas tran sum_n_min min v(sum_n_dev) from = $&window_from to = $&t_stop
meas tran cm_va_max max v(cm_va) from = $&window_from to = $&t_stop
meas tran cm_va_min min v(cm_va) from = $&window_from to = $&t_stop
meas tran cm_vint_max max v(cm_vint) from = $&window_from to = $&t_stop
meas tran cm_vint_min min v(cm_vint) from = $&window_from to = $&t_stop
let sum_dev_mv = 1000 * max(max(abs(sum_p_max), abs(sum_p_min)), max(abs(sum_n_max), abs(sum_n_min)))
let cm_dev_mv = 1000 * max(max(abs(cm_va_max), abs(cm_va_min)), max(abs(cm_vint_max), abs(cm_vint_min)))

* movement of either summing node over the last minute
let settle_from = t_stop - 60
meas tran sum_p_late_max max v(sum_p_dev) from = $&settle_from to = $&t_stop
meas tran sum_p_late_min min v(sum_p_dev) from = $&settle_from to = $&t_stop
meas tran sum_n_late_max max v(sum_n_dev) from = $&settle_from to = $&t_stop
meas tran sum_n_late_min min v(sum_n_dev) from = $&settle_from to = $&t_stop
let sum_drift_mv = 1000 * max(sum_p_late_max - sum_p_late_min, sum_n_late_max - sum_n_late_min)

* for the record: where the nodes end
meas tran sum_p_end find v(sum_p_dev) at = $&t_stop
meas tran cm_va_end find v(cm_va) at = $&t_stop
meas tran va_end find v(va) at = $&t_stop
let sum_end_mv = 1000 * sum_p_end
let cm_va_end_mv = 1000 * cm_va_end
let va_end_mv = 1000 * va_end
print sum_dev_mv cm_dev_mv sum_drift_mv sum_end_mv cm_va_end_mv va_end_mv
.endc

.end
