* array: capacitance across C_F beyond its 32 units, against the unit that bit 7 shows

.param code_p7 = 0
.param code_n7 = 0

* supplies
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vvref vref_src 0 dc {vref} ac 0
rvref vref_src vref 0.5
vpvdd pvdd_src 0 {pvdd}
rpvdd pvdd_src pvdd 1

* the CCCA holds both summing nodes at a virtual ground and drives V_A, both at 0.9 V
vsump sum_p_hold 0 dc 0.9 ac 0
rsump sum_p_hold sum_p 1
vsumn sum_n_hold 0 dc 0.9 ac 0
rsumn sum_n_hold sum_n 1
vvap va_p_src 0 dc 0.9 ac 0
rvap va_p_src va_p 10
vvan va_n_src 0 dc 0.9 ac 0
rvan va_n_src va_n 10

* speaker at its common mode, chopper in one phase
vspk spk 0 1.8
rspkp spk outp 1
rspkn spk outn 1
rchop chop 0 100

* code: bit 7 of one side on VREF when its parameter is set, every other plate on avss
vdp7 dac_p7_src 0 {vdd * code_p7}
rdp7 dac_p7_src dac_p7 100
vdn7 dac_n7_src 0 {vdd * code_n7}
rdn7 dac_n7_src dac_n7 100
rdp6 dac_p6 0 100
rdp5 dac_p5 0 100
rdp4 dac_p4 0 100
rdp3 dac_p3 0 100
rdp2 dac_p2 0 100
rdp1 dac_p1 0 100
rdp0 dac_p0 0 100
rdn6 dac_n6 0 100
rdn5 dac_n5 0 100
rdn4 dac_n4 0 100
rdn3 dac_n3 0 100
rdn2 dac_n2 0 100
rdn1 dac_n1 0 100
rdn0 dac_n0 0 100

xdac sum_p sum_n va_p va_n outp outn
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ chop avdd vref pvdd 0 cdac_array

.control
set num_threads=1
let omega = 2 * pi * 1e6

* each V_A alone, into both summing nodes
alter vvan ac = 1
ac lin 1 1e6 1e6
let c_van_sump = imag(i(vsump)) / omega
let c_van_sumn = imag(i(vsumn)) / omega
set c_van_sump = "$&c_van_sump"
set c_van_sumn = "$&c_van_sumn"
alter vvan ac = 0
alter vvap ac = 1
ac lin 1 1e6 1e6
let c_vap_sump = imag(i(vsump)) / omega
let c_vap_sumn = imag(i(vsumn)) / omega
set c_vap_sump = "$&c_vap_sump"
set c_vap_sumn = "$&c_vap_sumn"

* bit 7 of each side alone on VREF, into both summing nodes
alterparam code_p7 = 1
reset
alter vvref ac = 1
ac lin 1 1e6 1e6
let c_b7p_sump = imag(i(vsump)) / omega
let c_b7p_sumn = imag(i(vsumn)) / omega
set c_b7p_sump = "$&c_b7p_sump"
set c_b7p_sumn = "$&c_b7p_sumn"
alterparam code_p7 = 0
alterparam code_n7 = 1
reset
alter vvref ac = 1
ac lin 1 1e6 1e6
let c_b7n_sump = imag(i(vsump)) / omega
let c_b7n_sumn = imag(i(vsumn)) / omega

* V_A and the DAC swing differentially, so a term from the other side counts against each
let unit_p = ($c_b7p_sump - c_b7n_sump) / 128
let unit_n = (c_b7n_sumn - $c_b7p_sumn) / 128
let feedback_p = $c_van_sump - $c_vap_sump
let feedback_n = $c_vap_sumn - $c_van_sumn
let unit_ff = 1e15 * unit_p
let cf_ff = 1e15 * feedback_p
print unit_ff cf_ff
let cf_extra_ff = 1e15 * (feedback_p - 32 * unit_p)
print cf_extra_ff
let unit_ff = 1e15 * unit_n
let cf_ff = 1e15 * feedback_n
print unit_ff cf_ff
let cf_extra_ff = 1e15 * (feedback_n - 32 * unit_n)
print cf_extra_ff
.endc

.end
