* model_array: capacitance of every group of the array on its summing node, for the real-number model

* supplies
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vvref vref_src 0 dc {vref} ac 0
rvref vref_src vref 0.5
vpvdd pvdd_src 0 {pvdd}
rpvdd pvdd_src pvdd 1

* summing nodes at a virtual ground, V_A at the common mode
vsump sum_p_hold 0 dc 0.9 ac 0
rsump sum_p_hold sum_p 1
vsumn sum_n_hold 0 dc 0.9 ac 0
rsumn sum_n_hold sum_n 1
vvap va_p_src 0 dc 0.9 ac 0
rvap va_p_src va_p 10
vvan va_n_src 0 dc 0.9 ac 0
rvan va_n_src va_n 10

* speaker at its common mode, chopper in one phase
vspk spk 0 dc 1.8 ac 0
rspkp spk outp 1
rspkn spk outn 1
rchop chop 0 100

* one bit of both sides on VREF at a time
vdp7 dac_p7_src 0 0
vdp6 dac_p6_src 0 0
vdp5 dac_p5_src 0 0
vdp4 dac_p4_src 0 0
vdp3 dac_p3_src 0 0
vdp2 dac_p2_src 0 0
vdp1 dac_p1_src 0 0
vdp0 dac_p0_src 0 0
rdp7 dac_p7_src dac_p7 100
rdp6 dac_p6_src dac_p6 100
rdp5 dac_p5_src dac_p5 100
rdp4 dac_p4_src dac_p4 100
rdp3 dac_p3_src dac_p3 100
rdp2 dac_p2_src dac_p2 100
rdp1 dac_p1_src dac_p1 100
rdp0 dac_p0_src dac_p0 100
vdn7 dac_n7_src 0 0
vdn6 dac_n6_src 0 0
vdn5 dac_n5_src 0 0
vdn4 dac_n4_src 0 0
vdn3 dac_n3_src 0 0
vdn2 dac_n2_src 0 0
vdn1 dac_n1_src 0 0
vdn0 dac_n0_src 0 0
rdn7 dac_n7_src dac_n7 100
rdn6 dac_n6_src dac_n6 100
rdn5 dac_n5_src dac_n5 100
rdn4 dac_n4_src dac_n4 100
rdn3 dac_n3_src dac_n3 100
rdn2 dac_n2_src dac_n2 100
rdn1 dac_n1_src dac_n1 100
rdn0 dac_n0_src dac_n0 100

xdac sum_p sum_n va_p va_n outp outn
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ chop avdd vref pvdd 0 cdac_array

.csparam vdd_level = {vdd}

.control
set num_threads=1
let omega = 2 * pi * 1e6

* each bit of both sides, driven through its own bottom-plate driver from VREF, less what VREF
* couples with every bit low
alter vvref ac = 1
ac lin 1 1e6 1e6
let c_p = 1e15 * imag(i(vsump)) / omega
let c_n = 1e15 * imag(i(vsumn)) / omega
echo "vref_p_ff: $&c_p"
echo "vref_n_ff: $&c_n"
foreach bit 7 6 5 4 3 2 1 0
  alter vdp{$bit} dc = $&vdd_level
  alter vdn{$bit} dc = $&vdd_level
  ac lin 1 1e6 1e6
  let c_p = 1e15 * imag(i(vsump)) / omega
  let c_n = 1e15 * imag(i(vsumn)) / omega
  echo "dac_p{$bit}_ff: $&c_p"
  echo "dac_n{$bit}_ff: $&c_n"
  alter vdp{$bit} dc = 0
  alter vdn{$bit} dc = 0
end
alter vvref ac = 0

* feedback units through the chopper, and C_F from the V_A of the other side
alter vspk ac = 1
ac lin 1 1e6 1e6
let c_p = 1e15 * imag(i(vsump)) / omega
let c_n = 1e15 * imag(i(vsumn)) / omega
echo "fb_p_ff: $&c_p"
echo "fb_n_ff: $&c_n"
alter vspk ac = 0
alter vvan ac = 1
alter vvap ac = 1
ac lin 1 1e6 1e6
let c_p = 1e15 * imag(i(vsump)) / omega
let c_n = 1e15 * imag(i(vsumn)) / omega
echo "f_p_ff: $&c_p"
echo "f_n_ff: $&c_n"
alter vvan ac = 0
alter vvap ac = 0

* everything on each summing node, seen from the node itself
alter vsump ac = 1
alter vsumn ac = 1
ac lin 1 1e6 1e6
let c_p = -1e15 * imag(i(vsump)) / omega
let c_n = -1e15 * imag(i(vsumn)) / omega
echo "total_p_ff: $&c_p"
echo "total_n_ff: $&c_n"
.endc

.end
