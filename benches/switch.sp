* switch: on-resistance of the switches that sit near mid-supply, from 0.2 to 1.55 V, at ss_cold
* the 1.8 V transmission gate that the first cut had, and the 5 V nfet with its gate at PVDD that
* replaced it; each is probed with 1 mV across it at the swept channel voltage

.include ../build/bench/ss_header.spice
.temp -20
.param vdd = 1.71
.param pvdd = 3.6
.option scale=1e-6

vch a 0 0.9
vdelta b a 1m
vtg_n gn 0 {vdd}
vtg_p gp 0 0
vhv ghv 0 {pvdd}
vavdd avdd 0 {vdd}

* transmission gate of the first cut: nfet_01v8 4/0.15 and pfet_01v8 8/0.15
vmtg b btg 0
xtgn btg gn a 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgp btg gp a avdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 5 V switch of the design: nfet_g5v0d10v5 4/0.5, gate at PVDD, body at avss
vmhv b bhv 0
xhv bhv ghv a 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
dc vch 0.2 1.55 0.01
let r_tg = 1m / i(vmtg)
let r_hv = 1m / i(vmhv)
meas dc r_tg_0v9 find r_tg at = 0.9
meas dc r_tg_1v0 find r_tg at = 1.0
meas dc r_hv_0v9 find r_hv at = 0.9
meas dc r_hv_min min r_hv
meas dc r_hv_max max r_hv
.endc
.end
