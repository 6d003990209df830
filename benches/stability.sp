* stability: the four feedback loops broken in turn at their ports, with the real loads around them

.param bank_code = 15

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

* static controls: chop low, integrator input straight, mid-scale code, largest bank (highest feedback factor)
vhigh high 0 {vdd}
rdp7 high dac_p7 100
rdp6 dac_p6 0 100
rdp5 dac_p5 0 100
rdp4 dac_p4 0 100
rdp3 dac_p3 0 100
rdp2 dac_p2 0 100
rdp1 dac_p1 0 100
rdp0 dac_p0 0 100
rdn7 dac_n7 0 100
rdn6 high dac_n6 100
rdn5 high dac_n5 100
rdn4 high dac_n4 100
rdn3 high dac_n3 100
rdn2 high dac_n2 100
rdn1 high dac_n1 100
rdn0 high dac_n0 100
rchop chop 0 100
rocha high och_a 100
rochb och_b 0 100
rsum sum_reset 0 100
rva va_reset 0 100
rcal cal_en 0 100
rramp ramp_en 0 100
rintr int_reset 0 100
rpre int_preset 0 100
vbank3 bank3 0 {vdd * floor(bank_code / 8)}
vbank2 bank2 0 {vdd * (floor(bank_code / 4) - 2 * floor(bank_code / 8))}
vbank1 bank1 0 {vdd * (floor(bank_code / 2) - 2 * floor(bank_code / 4))}
vbank0 bank0 0 {vdd * (bank_code - 2 * floor(bank_code / 2))}
rclk cmp_clk 0 100

* the cells, wired as in inucap_core but for a probe at each loop's port
xdac sum_p sum_n va_p va_n outp outn
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ chop avdd vref pvdd 0 cdac_array
xccca sum_p sum_n va_drv_p va_drv_n vcm ccca_cmfb_out ccca_cmfb_in sum_reset va_reset ib_ccca avdd pvdd 0 ccca_amp
xint va_p va_n ramp_p ramp_n th_p th_n amp_p amp_n vint_p vint_n int_cmfb_out int_cmfb_in vcm och_a och_b ramp_en int_reset int_preset
+ bank3 bank2 bank1 bank0 ib_int avdd pvdd 0 integrator
xcmp vint_p vint_n ramp_p ramp_n th_p th_n cal_en cmp_clk cmp_out avdd 0 cal_comparator
ccmp cmp_out 0 5f
cvintp vint_p 0 1p
cvintn vint_n 0 1p

* probes: a series source from the driving side and a current into the loaded side
vpcp va_drv_p va_p dc 0 ac 0
vpcn va_drv_n va_n dc 0 ac 0
ipcp 0 va_p dc 0 ac 0
ipcn 0 va_n dc 0 ac 0
vpcc ccca_cmfb_out ccca_cmfb_in dc 0 ac 0
ipcc 0 ccca_cmfb_in dc 0 ac 0
vpip amp_p vint_p dc 0 ac 0
vpin amp_n vint_n dc 0 ac 0
ipip 0 vint_p dc 0 ac 0
ipin 0 vint_n dc 0 ac 0
vpic int_cmfb_out int_cmfb_in dc 0 ac 0
ipic 0 int_cmfb_in dc 0 ac 0

* the amplifier also rests with V_A and the summing nodes near 0 V, so the operating point is steered off it
rsump sum_p vcm 1g
rsumn sum_n vcm 1g

* the speaker holds the integrator's operating point through a loop below 10 Hz
evint vint_d 0 vint_p vint_n 1
rlp vint_d vint_lp 1meg
clp vint_lp 0 1m
bspkp outp_src 0 v = 1.8 - 0.5 * v(vint_lp)
bspkn outn_src 0 v = 1.8 + 0.5 * v(vint_lp)
rspkp outp_src outp 1
rspkn outn_src outn 1

.control
* differential loops take antisymmetric injections, common-mode loops one probe
define loop_tv(d) -(1 + d) / d
define loop_ti(a) -a / (1 + a)

* CCCA differential
alter vpcp ac = 1
alter vpcn ac = -1
ac dec 20 10 10g
let d_ccca = (v(va_p) - v(va_n)) / 2
let beta_ccca = (v(sum_p) - v(sum_n)) / (v(va_p) - v(va_n))
alter vpcp ac = 0
alter vpcn ac = 0
alter ipcp ac = 1
alter ipcn ac = -1
ac dec 20 10 10g
let a_ccca = (i(vpcp) - i(vpcn)) / 2
alter ipcp ac = 0
alter ipcn ac = 0

* CCCA common mode
alter vpcc ac = 1
ac dec 20 10 10g
let d_ccca_cm = v(ccca_cmfb_in)
alter vpcc ac = 0
alter ipcc ac = 1
ac dec 20 10 10g
let a_ccca_cm = i(vpcc)
alter ipcc ac = 0

* integrator differential
alter vpip ac = 1
alter vpin ac = -1
ac dec 20 10 10g
let d_int = (v(vint_p) - v(vint_n)) / 2
alter vpip ac = 0
alter vpin ac = 0
alter ipip ac = 1
alter ipin ac = -1
ac dec 20 10 10g
let a_int = (i(vpip) - i(vpin)) / 2
alter ipip ac = 0
alter ipin ac = 0

* integrator common mode
alter vpic ac = 1
ac dec 20 10 10g
let d_int_cm = v(int_cmfb_in)
alter vpic ac = 0
alter ipic ac = 1
ac dec 20 10 10g
let a_int_cm = i(vpic)

* loop gains, T = (Tv Ti - 1) / (Tv + Ti + 2) after Middlebrook
let t_ccca = (loop_tv(ac1.d_ccca) * loop_ti(ac2.a_ccca) - 1) / (loop_tv(ac1.d_ccca) + loop_ti(ac2.a_ccca) + 2)
let t_ccca_cm = (loop_tv(ac3.d_ccca_cm) * loop_ti(ac4.a_ccca_cm) - 1) / (loop_tv(ac3.d_ccca_cm) + loop_ti(ac4.a_ccca_cm) + 2)
let t_int = (loop_tv(ac5.d_int) * loop_ti(ac6.a_int) - 1) / (loop_tv(ac5.d_int) + loop_ti(ac6.a_int) + 2)
let t_int_cm = (loop_tv(ac7.d_int_cm) * loop_ti(ac8.a_int_cm) - 1) / (loop_tv(ac7.d_int_cm) + loop_ti(ac8.a_int_cm) + 2)
let db_ccca = db(t_ccca)
let db_ccca_cm = db(t_ccca_cm)
let db_int = db(t_int)
let db_int_cm = db(t_int_cm)
let ph_ccca = 180 / pi * ph(t_ccca)
let ph_ccca_cm = 180 / pi * ph(t_ccca_cm)
let ph_int = 180 / pi * ph(t_int)
let ph_int_cm = 180 / pi * ph(t_int_cm)
* the amplifier's own gain is the loop gain over the feedback factor of C_F and the summing node
let db_amp = db(t_ccca / ac1.beta_ccca)

meas ac ugf_ccca when db_ccca = 0 fall = last
meas ac ugf_ccca_cm when db_ccca_cm = 0 fall = last
meas ac ugf_int when db_int = 0 fall = last
meas ac ugf_int_cm when db_int_cm = 0 fall = last
meas ac phase_ccca find ph_ccca at = ugf_ccca
meas ac phase_ccca_cm find ph_ccca_cm at = ugf_ccca_cm
meas ac phase_int find ph_int at = ugf_int
meas ac phase_int_cm find ph_int_cm at = ugf_int_cm
meas ac ccca_amp_ugf when db_amp = 0 fall = last
meas ac ccca_amp_db find db_amp at = 1e3
meas ac ccca_cm_loop_db find db_ccca_cm at = 1e3

* margin is the distance of the crossing's phase from -180 degrees, which holds where an inner loop turns the phase below the crossing
let ccca_pm_deg = 180 - abs(phase_ccca)
let ccca_cm_pm_deg = 180 - abs(phase_ccca_cm)
let integrator_pm_deg = 180 - abs(phase_int)
let integrator_cm_pm_deg = 180 - abs(phase_int_cm)
let ccca_loop_mhz = ugf_ccca / 1e6
let ccca_amp_ugf_mhz = ccca_amp_ugf / 1e6
print ccca_pm_deg ccca_cm_pm_deg integrator_pm_deg integrator_cm_pm_deg ccca_loop_mhz ccca_amp_ugf_mhz ccca_amp_db ccca_cm_loop_db
* loop gains for the datasheet
set wr_singlescale
set wr_vecnames
wrdata stability_loops.dat db_ccca ph_ccca db_int ph_int db_ccca_cm ph_ccca_cm db_int_cm ph_int_cm
.endc

.end
