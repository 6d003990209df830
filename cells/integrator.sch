v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=lMB0d lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMB0g lab=ib}
C {devices/lab_pin.sym} 20 30 2 0 {name=lMB0s lab=avss}
C {devices/lab_pin.sym} 20 0 2 0 {name=lMB0b lab=avss}
T {ib diode, 10 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB1 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 2 0 {name=lMB1d lab=pbias}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMB1g lab=ib}
C {devices/lab_pin.sym} 220 30 2 0 {name=lMB1s lab=avss}
C {devices/lab_pin.sym} 220 0 2 0 {name=lMB1b lab=avss}
T {20 uA into the pmos diode} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MB2 L=12 W=50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 2 0 {name=lMB2d lab=pbias}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMB2g lab=pbias}
C {devices/lab_pin.sym} 420 -30 2 0 {name=lMB2s lab=avdd}
C {devices/lab_pin.sym} 420 0 2 0 {name=lMB2b lab=avdd}
T {matches the loads} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT1 L=4 W=49 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 2 0 {name=lMT1d lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMT1g lab=ib}
C {devices/lab_pin.sym} 20 230 2 0 {name=lMT1s lab=avss}
C {devices/lab_pin.sym} 20 200 2 0 {name=lMT1b lab=avss}
T {fixed 30 uA of the tail} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MT2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 2 0 {name=lMT2d lab=tail}
C {devices/lab_pin.sym} 180 200 0 0 {name=lMT2g lab=cmfb_in}
C {devices/lab_pin.sym} 220 230 2 0 {name=lMT2s lab=avss}
C {devices/lab_pin.sym} 220 200 2 0 {name=lMT2b lab=avss}
T {10 uA nominal, moved by the cmfb} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M1A L=6 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 0 {name=lM1Ad lab=x_p}
C {devices/lab_pin.sym} 380 200 0 0 {name=lM1Ag lab=vg_n}
C {devices/lab_pin.sym} 420 230 2 0 {name=lM1As lab=tail}
C {devices/lab_pin.sym} 420 200 2 0 {name=lM1Ab lab=avss}
T {1200 um2 for offset and flicker} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M1B L=6 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 2 0 {name=lM1Bd lab=x_n}
C {devices/lab_pin.sym} 580 200 0 0 {name=lM1Bg lab=vg_p}
C {devices/lab_pin.sym} 620 230 2 0 {name=lM1Bs lab=tail}
C {devices/lab_pin.sym} 620 200 2 0 {name=lM1Bb lab=avss}
T {matches M1A} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M3A L=12 W=50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 2 0 {name=lM3Ad lab=x_p}
C {devices/lab_pin.sym} 780 200 0 0 {name=lM3Ag lab=pbias}
C {devices/lab_pin.sym} 820 170 2 0 {name=lM3As lab=avdd}
C {devices/lab_pin.sym} 820 200 2 0 {name=lM3Ab lab=avdd}
T {600 um2, gm well under the pair} 740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M3B L=12 W=50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 2 0 {name=lM3Bd lab=x_n}
C {devices/lab_pin.sym} 980 200 0 0 {name=lM3Bg lab=pbias}
C {devices/lab_pin.sym} 1020 170 2 0 {name=lM3Bs lab=avdd}
C {devices/lab_pin.sym} 1020 200 2 0 {name=lM3Bb lab=avdd}
T {matches M3A} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5A L=0.5 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 2 0 {name=lM5Ad lab=amp_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=lM5Ag lab=x_p}
C {devices/lab_pin.sym} 20 370 2 0 {name=lM5As lab=avdd}
C {devices/lab_pin.sym} 20 400 2 0 {name=lM5Ab lab=avdd}
T {wide for swing up to 1.5 V} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M5B L=0.5 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 2 0 {name=lM5Bd lab=amp_n}
C {devices/lab_pin.sym} 180 400 0 0 {name=lM5Bg lab=x_n}
C {devices/lab_pin.sym} 220 370 2 0 {name=lM5Bs lab=avdd}
C {devices/lab_pin.sym} 220 400 2 0 {name=lM5Bb lab=avdd}
T {matches M5A} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M7A L=2 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 2 0 {name=lM7Ad lab=amp_p}
C {devices/lab_pin.sym} 380 400 0 0 {name=lM7Ag lab=ib}
C {devices/lab_pin.sym} 420 430 2 0 {name=lM7As lab=avss}
C {devices/lab_pin.sym} 420 400 2 0 {name=lM7Ab lab=avss}
T {100 uA output sink} 340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7B L=2 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 2 0 {name=lM7Bd lab=amp_n}
C {devices/lab_pin.sym} 580 400 0 0 {name=lM7Bg lab=ib}
C {devices/lab_pin.sym} 620 430 2 0 {name=lM7Bs lab=avss}
C {devices/lab_pin.sym} 620 400 2 0 {name=lM7Bb lab=avss}
T {matches M7A} 540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RZA W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 2 0 {name=lRZAp lab=x_p}
C {devices/lab_pin.sym} 800 430 2 0 {name=lRZAm lab=z_p}
C {devices/lab_pin.sym} 780 400 0 0 {name=lRZAb lab=avss}
T {nulling resistor, about 2 kOhm} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=RZB W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 370 2 0 {name=lRZBp lab=x_n}
C {devices/lab_pin.sym} 1000 430 2 0 {name=lRZBm lab=z_n}
C {devices/lab_pin.sym} 980 400 0 0 {name=lRZBb lab=avss}
T {matches RZA} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CCA W=54.6 L=54.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 2 0 {name=lCCAc0 lab=z_p}
C {devices/lab_pin.sym} 1200 430 2 0 {name=lCCAc1 lab=amp_p}
T {6 pF miller capacitor} 1140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CCB W=54.6 L=54.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 2 0 {name=lCCBc0 lab=z_n}
C {devices/lab_pin.sym} 1400 430 2 0 {name=lCCBc1 lab=amp_n}
T {matches CCA} 1340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RSA W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 2 0 {name=lRSAp lab=amp_p}
C {devices/lab_pin.sym} 0 630 2 0 {name=lRSAm lab=cm_sense}
C {devices/lab_pin.sym} -20 600 0 0 {name=lRSAb lab=avss}
T {output cm sense, 490 kOhm} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RSB W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 2 0 {name=lRSBp lab=amp_n}
C {devices/lab_pin.sym} 200 630 2 0 {name=lRSBm lab=cm_sense}
C {devices/lab_pin.sym} 180 600 0 0 {name=lRSBb lab=avss}
T {matches RSA} 140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CSA W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 2 0 {name=lCSAc0 lab=cm_sense}
C {devices/lab_pin.sym} 400 630 2 0 {name=lCSAc1 lab=amp_p}
T {keeps the sense node fast} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CSB W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 2 0 {name=lCSBc0 lab=cm_sense}
C {devices/lab_pin.sym} 600 630 2 0 {name=lCSBc1 lab=amp_n}
T {matches CSA} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MC0 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 2 0 {name=lMC0d lab=cm_tail}
C {devices/lab_pin.sym} 780 600 0 0 {name=lMC0g lab=ib}
C {devices/lab_pin.sym} 820 630 2 0 {name=lMC0s lab=avss}
C {devices/lab_pin.sym} 820 600 2 0 {name=lMC0b lab=avss}
T {cmfb tail, 10 uA} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MC1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 2 0 {name=lMC1d lab=cm_sink}
C {devices/lab_pin.sym} 980 600 0 0 {name=lMC1g lab=cm_sense}
C {devices/lab_pin.sym} 1020 630 2 0 {name=lMC1s lab=cm_tail}
C {devices/lab_pin.sym} 1020 600 2 0 {name=lMC1b lab=avss}
T {senses the output cm} 940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MC2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 2 0 {name=lMC2d lab=cm_ref}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lMC2g lab=vcm}
C {devices/lab_pin.sym} 1220 630 2 0 {name=lMC2s lab=cm_tail}
C {devices/lab_pin.sym} 1220 600 2 0 {name=lMC2b lab=avss}
T {reference side} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MC3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 2 0 {name=lMC3d lab=cm_sink}
C {devices/lab_pin.sym} 1380 600 0 0 {name=lMC3g lab=cm_sink}
C {devices/lab_pin.sym} 1420 570 2 0 {name=lMC3s lab=avdd}
C {devices/lab_pin.sym} 1420 600 2 0 {name=lMC3b lab=avdd}
T {balances MC4} 1340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MC4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 2 0 {name=lMC4d lab=cm_ref}
C {devices/lab_pin.sym} -20 800 0 0 {name=lMC4g lab=cm_ref}
C {devices/lab_pin.sym} 20 770 2 0 {name=lMC4s lab=avdd}
C {devices/lab_pin.sym} 20 800 2 0 {name=lMC4b lab=avdd}
T {diode load} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MC5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 2 0 {name=lMC5d lab=cmfb_out}
C {devices/lab_pin.sym} 180 800 0 0 {name=lMC5g lab=cm_ref}
C {devices/lab_pin.sym} 220 770 2 0 {name=lMC5s lab=avdd}
C {devices/lab_pin.sym} 220 800 2 0 {name=lMC5b lab=avdd}
T {1:1 mirror of MC4} 140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MC6 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 2 0 {name=lMC6d lab=cmfb_out}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMC6g lab=cmfb_out}
C {devices/lab_pin.sym} 20 1030 2 0 {name=lMC6s lab=avss}
C {devices/lab_pin.sym} 20 1000 2 0 {name=lMC6b lab=avss}
T {MT2 carries twice its current} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MSU1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 2 0 {name=lMSU1d lab=start}
C {devices/lab_pin.sym} 180 1000 0 0 {name=lMSU1g lab=cm_ref}
C {devices/lab_pin.sym} 220 970 2 0 {name=lMSU1s lab=avdd}
C {devices/lab_pin.sym} 220 1000 2 0 {name=lMSU1b lab=avdd}
T {copies the reference side current} 140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MSU2 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 2 0 {name=lMSU2d lab=start}
C {devices/lab_pin.sym} 380 1000 0 0 {name=lMSU2g lab=ib}
C {devices/lab_pin.sym} 420 1030 2 0 {name=lMSU2s lab=avss}
C {devices/lab_pin.sym} 420 1000 2 0 {name=lMSU2b lab=avss}
T {trips at 3/4 of the cmfb tail} 340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MSUP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 2 0 {name=lMSUPd lab=x_p}
C {devices/lab_pin.sym} 580 1000 0 0 {name=lMSUPg lab=start}
C {devices/lab_pin.sym} 620 1030 2 0 {name=lMSUPs lab=avss}
C {devices/lab_pin.sym} 620 1000 2 0 {name=lMSUPb lab=avss}
T {pulls x_p down when stuck} 540 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MSUN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 2 0 {name=lMSUNd lab=x_n}
C {devices/lab_pin.sym} 780 1000 0 0 {name=lMSUNg lab=start}
C {devices/lab_pin.sym} 820 1030 2 0 {name=lMSUNs lab=avss}
C {devices/lab_pin.sym} 820 1000 2 0 {name=lMSUNb lab=avss}
T {matches MSUP} 740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RINP W=2 L=306.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 2 0 {name=lRINPp lab=va_p}
C {devices/lab_pin.sym} 0 1230 2 0 {name=lRINPm lab=rin_p}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lRINPb lab=avss}
T {R_in, 50 kOhm} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RINN W=2 L=306.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 2 0 {name=lRINNp lab=va_n}
C {devices/lab_pin.sym} 200 1230 2 0 {name=lRINNm lab=rin_n}
C {devices/lab_pin.sym} 180 1200 0 0 {name=lRINNb lab=avss}
T {matches RINP} 140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RCALP W=2 L=306.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 2 0 {name=lRCALPp lab=ramp_p}
C {devices/lab_pin.sym} 400 1230 2 0 {name=lRCALPm lab=rcal_p}
C {devices/lab_pin.sym} 380 1200 0 0 {name=lRCALPb lab=avss}
T {same geometry as R_in} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RCALN W=2 L=306.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 2 0 {name=lRCALNp lab=ramp_n}
C {devices/lab_pin.sym} 600 1230 2 0 {name=lRCALNm lab=rcal_n}
C {devices/lab_pin.sym} 580 1200 0 0 {name=lRCALNb lab=avss}
T {same geometry as R_in} 540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=MSAP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 2 0 {name=lMSAPd lab=rin_p}
C {devices/lab_pin.sym} 780 1200 0 0 {name=lMSAPg lab=och_a_hv}
C {devices/lab_pin.sym} 820 1230 2 0 {name=lMSAPs lab=vg_p}
C {devices/lab_pin.sym} 820 1200 2 0 {name=lMSAPb lab=avss}
T {och_a, straight} 740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1200 0 0 {name=MSAN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 2 0 {name=lMSANd lab=rin_n}
C {devices/lab_pin.sym} 980 1200 0 0 {name=lMSANg lab=och_a_hv}
C {devices/lab_pin.sym} 1020 1230 2 0 {name=lMSANs lab=vg_n}
C {devices/lab_pin.sym} 1020 1200 2 0 {name=lMSANb lab=avss}
T {och_a, straight} 940 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MSBP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=lMSBPd lab=rin_p}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=lMSBPg lab=och_b_hv}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=lMSBPs lab=vg_n}
C {devices/lab_pin.sym} 1220 1200 2 0 {name=lMSBPb lab=avss}
T {och_b, crossed} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1200 0 0 {name=MSBN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 2 0 {name=lMSBNd lab=rin_n}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=lMSBNg lab=och_b_hv}
C {devices/lab_pin.sym} 1420 1230 2 0 {name=lMSBNs lab=vg_p}
C {devices/lab_pin.sym} 1420 1200 2 0 {name=lMSBNb lab=avss}
T {och_b, crossed} 1340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=MCALP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 2 0 {name=lMCALPd lab=rcal_p}
C {devices/lab_pin.sym} -20 1400 0 0 {name=lMCALPg lab=ramp_en_hv}
C {devices/lab_pin.sym} 20 1430 2 0 {name=lMCALPs lab=vg_p}
C {devices/lab_pin.sym} 20 1400 2 0 {name=lMCALPb lab=avss}
T {equal to the chopper switch} -60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1400 0 0 {name=MCALN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 2 0 {name=lMCALNd lab=rcal_n}
C {devices/lab_pin.sym} 180 1400 0 0 {name=lMCALNg lab=ramp_en_hv}
C {devices/lab_pin.sym} 220 1430 2 0 {name=lMCALNs lab=vg_n}
C {devices/lab_pin.sym} 220 1400 2 0 {name=lMCALNb lab=avss}
T {equal to the chopper switch} 140 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1400 0 0 {name=MRSTP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 2 0 {name=lMRSTPd lab=vint_p}
C {devices/lab_pin.sym} 380 1400 0 0 {name=lMRSTPg lab=int_reset_hv}
C {devices/lab_pin.sym} 420 1430 2 0 {name=lMRSTPs lab=vg_p}
C {devices/lab_pin.sym} 420 1400 2 0 {name=lMRSTPb lab=avss}
T {reset, 35 ns on 56 pF} 340 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1400 0 0 {name=MRSTN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 2 0 {name=lMRSTNd lab=vint_n}
C {devices/lab_pin.sym} 580 1400 0 0 {name=lMRSTNg lab=int_reset_hv}
C {devices/lab_pin.sym} 620 1430 2 0 {name=lMRSTNs lab=vg_n}
C {devices/lab_pin.sym} 620 1400 2 0 {name=lMRSTNb lab=avss}
T {reset, 35 ns on 56 pF} 540 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CINTP W=30.94 L=30.94 MF=14 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 2 0 {name=lCINTPc0 lab=vg_p}
C {devices/lab_pin.sym} 0 1630 2 0 {name=lCINTPc1 lab=cap_p}
T {14 plates, 27.1 pF, target 1.3 steps inside the bank} -60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1600 0 0 {name=CINTN W=30.94 L=30.94 MF=14 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1570 2 0 {name=lCINTNc0 lab=vg_n}
C {devices/lab_pin.sym} 200 1630 2 0 {name=lCINTNc1 lab=cap_n}
T {14 plates, 27.1 pF, target 1.3 steps inside the bank} 140 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CB0P W=30.94 L=30.94 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 2 0 {name=lCB0Pc0 lab=vg_p}
C {devices/lab_pin.sym} 0 1830 2 0 {name=lCB0Pc1 lab=plate_p0}
T {1 plate, 1.93 pF} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1800 0 0 {name=MBON0P L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 2 0 {name=lMBON0Pd lab=plate_p0}
C {devices/lab_pin.sym} 180 1800 0 0 {name=lMBON0Pg lab=bank_on0}
C {devices/lab_pin.sym} 220 1830 2 0 {name=lMBON0Ps lab=cap_p}
C {devices/lab_pin.sym} 220 1800 2 0 {name=lMBON0Pb lab=avss}
T {width scales with the plate} 140 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=MBOFF0P L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 2 0 {name=lMBOFF0Pd lab=plate_p0}
C {devices/lab_pin.sym} 380 1800 0 0 {name=lMBOFF0Pg lab=bank_off0}
C {devices/lab_pin.sym} 420 1830 2 0 {name=lMBOFF0Ps lab=vg_p}
C {devices/lab_pin.sym} 420 1800 2 0 {name=lMBOFF0Pb lab=avss}
T {shorts the plate when out} 340 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1800 0 0 {name=CB0N W=30.94 L=30.94 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1770 2 0 {name=lCB0Nc0 lab=vg_n}
C {devices/lab_pin.sym} 600 1830 2 0 {name=lCB0Nc1 lab=plate_n0}
T {1 plate, 1.93 pF} 540 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1800 0 0 {name=MBON0N L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 2 0 {name=lMBON0Nd lab=plate_n0}
C {devices/lab_pin.sym} 780 1800 0 0 {name=lMBON0Ng lab=bank_on0}
C {devices/lab_pin.sym} 820 1830 2 0 {name=lMBON0Ns lab=cap_n}
C {devices/lab_pin.sym} 820 1800 2 0 {name=lMBON0Nb lab=avss}
T {width scales with the plate} 740 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1800 0 0 {name=MBOFF0N L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 2 0 {name=lMBOFF0Nd lab=plate_n0}
C {devices/lab_pin.sym} 980 1800 0 0 {name=lMBOFF0Ng lab=bank_off0}
C {devices/lab_pin.sym} 1020 1830 2 0 {name=lMBOFF0Ns lab=vg_n}
C {devices/lab_pin.sym} 1020 1800 2 0 {name=lMBOFF0Nb lab=avss}
T {shorts the plate when out} 940 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=CB1P W=30.94 L=30.94 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 2 0 {name=lCB1Pc0 lab=vg_p}
C {devices/lab_pin.sym} 0 2030 2 0 {name=lCB1Pc1 lab=plate_p1}
T {2 plates, 3.87 pF} -60 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2000 0 0 {name=MBON1P L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 2 0 {name=lMBON1Pd lab=plate_p1}
C {devices/lab_pin.sym} 180 2000 0 0 {name=lMBON1Pg lab=bank_on1}
C {devices/lab_pin.sym} 220 2030 2 0 {name=lMBON1Ps lab=cap_p}
C {devices/lab_pin.sym} 220 2000 2 0 {name=lMBON1Pb lab=avss}
T {width scales with the plate} 140 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2000 0 0 {name=MBOFF1P L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 2 0 {name=lMBOFF1Pd lab=plate_p1}
C {devices/lab_pin.sym} 380 2000 0 0 {name=lMBOFF1Pg lab=bank_off1}
C {devices/lab_pin.sym} 420 2030 2 0 {name=lMBOFF1Ps lab=vg_p}
C {devices/lab_pin.sym} 420 2000 2 0 {name=lMBOFF1Pb lab=avss}
T {shorts the plate when out} 340 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2000 0 0 {name=CB1N W=30.94 L=30.94 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1970 2 0 {name=lCB1Nc0 lab=vg_n}
C {devices/lab_pin.sym} 600 2030 2 0 {name=lCB1Nc1 lab=plate_n1}
T {2 plates, 3.87 pF} 540 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2000 0 0 {name=MBON1N L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 2 0 {name=lMBON1Nd lab=plate_n1}
C {devices/lab_pin.sym} 780 2000 0 0 {name=lMBON1Ng lab=bank_on1}
C {devices/lab_pin.sym} 820 2030 2 0 {name=lMBON1Ns lab=cap_n}
C {devices/lab_pin.sym} 820 2000 2 0 {name=lMBON1Nb lab=avss}
T {width scales with the plate} 740 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2000 0 0 {name=MBOFF1N L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 2 0 {name=lMBOFF1Nd lab=plate_n1}
C {devices/lab_pin.sym} 980 2000 0 0 {name=lMBOFF1Ng lab=bank_off1}
C {devices/lab_pin.sym} 1020 2030 2 0 {name=lMBOFF1Ns lab=vg_n}
C {devices/lab_pin.sym} 1020 2000 2 0 {name=lMBOFF1Nb lab=avss}
T {shorts the plate when out} 940 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CB2P W=30.94 L=30.94 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 2 0 {name=lCB2Pc0 lab=vg_p}
C {devices/lab_pin.sym} 0 2230 2 0 {name=lCB2Pc1 lab=plate_p2}
T {4 plates, 7.73 pF} -60 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2200 0 0 {name=MBON2P L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 2 0 {name=lMBON2Pd lab=plate_p2}
C {devices/lab_pin.sym} 180 2200 0 0 {name=lMBON2Pg lab=bank_on2}
C {devices/lab_pin.sym} 220 2230 2 0 {name=lMBON2Ps lab=cap_p}
C {devices/lab_pin.sym} 220 2200 2 0 {name=lMBON2Pb lab=avss}
T {width scales with the plate} 140 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2200 0 0 {name=MBOFF2P L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 2 0 {name=lMBOFF2Pd lab=plate_p2}
C {devices/lab_pin.sym} 380 2200 0 0 {name=lMBOFF2Pg lab=bank_off2}
C {devices/lab_pin.sym} 420 2230 2 0 {name=lMBOFF2Ps lab=vg_p}
C {devices/lab_pin.sym} 420 2200 2 0 {name=lMBOFF2Pb lab=avss}
T {shorts the plate when out} 340 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2200 0 0 {name=CB2N W=30.94 L=30.94 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2170 2 0 {name=lCB2Nc0 lab=vg_n}
C {devices/lab_pin.sym} 600 2230 2 0 {name=lCB2Nc1 lab=plate_n2}
T {4 plates, 7.73 pF} 540 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2200 0 0 {name=MBON2N L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 2170 2 0 {name=lMBON2Nd lab=plate_n2}
C {devices/lab_pin.sym} 780 2200 0 0 {name=lMBON2Ng lab=bank_on2}
C {devices/lab_pin.sym} 820 2230 2 0 {name=lMBON2Ns lab=cap_n}
C {devices/lab_pin.sym} 820 2200 2 0 {name=lMBON2Nb lab=avss}
T {width scales with the plate} 740 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2200 0 0 {name=MBOFF2N L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2170 2 0 {name=lMBOFF2Nd lab=plate_n2}
C {devices/lab_pin.sym} 980 2200 0 0 {name=lMBOFF2Ng lab=bank_off2}
C {devices/lab_pin.sym} 1020 2230 2 0 {name=lMBOFF2Ns lab=vg_n}
C {devices/lab_pin.sym} 1020 2200 2 0 {name=lMBOFF2Nb lab=avss}
T {shorts the plate when out} 940 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CB3P W=30.94 L=30.94 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 2 0 {name=lCB3Pc0 lab=vg_p}
C {devices/lab_pin.sym} 0 2430 2 0 {name=lCB3Pc1 lab=plate_p3}
T {8 plates, 15.5 pF} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2400 0 0 {name=MBON3P L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 2 0 {name=lMBON3Pd lab=plate_p3}
C {devices/lab_pin.sym} 180 2400 0 0 {name=lMBON3Pg lab=bank_on3}
C {devices/lab_pin.sym} 220 2430 2 0 {name=lMBON3Ps lab=cap_p}
C {devices/lab_pin.sym} 220 2400 2 0 {name=lMBON3Pb lab=avss}
T {width scales with the plate} 140 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2400 0 0 {name=MBOFF3P L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 2 0 {name=lMBOFF3Pd lab=plate_p3}
C {devices/lab_pin.sym} 380 2400 0 0 {name=lMBOFF3Pg lab=bank_off3}
C {devices/lab_pin.sym} 420 2430 2 0 {name=lMBOFF3Ps lab=vg_p}
C {devices/lab_pin.sym} 420 2400 2 0 {name=lMBOFF3Pb lab=avss}
T {shorts the plate when out} 340 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2400 0 0 {name=CB3N W=30.94 L=30.94 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2370 2 0 {name=lCB3Nc0 lab=vg_n}
C {devices/lab_pin.sym} 600 2430 2 0 {name=lCB3Nc1 lab=plate_n3}
T {8 plates, 15.5 pF} 540 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2400 0 0 {name=MBON3N L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 2 0 {name=lMBON3Nd lab=plate_n3}
C {devices/lab_pin.sym} 780 2400 0 0 {name=lMBON3Ng lab=bank_on3}
C {devices/lab_pin.sym} 820 2430 2 0 {name=lMBON3Ns lab=cap_n}
C {devices/lab_pin.sym} 820 2400 2 0 {name=lMBON3Nb lab=avss}
T {width scales with the plate} 740 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2400 0 0 {name=MBOFF3N L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 2 0 {name=lMBOFF3Nd lab=plate_n3}
C {devices/lab_pin.sym} 980 2400 0 0 {name=lMBOFF3Ng lab=bank_off3}
C {devices/lab_pin.sym} 1020 2430 2 0 {name=lMBOFF3Ns lab=vg_n}
C {devices/lab_pin.sym} 1020 2400 2 0 {name=lMBOFF3Nb lab=avss}
T {shorts the plate when out} 940 2450 0 0 0.2 0.2 {}
C {hv_level_shifter.sym} 0 2600 0 0 {name=XLSA}
C {devices/lab_pin.sym} -70 2600 0 0 {name=lXLSAin lab=och_a}
C {devices/lab_pin.sym} 70 2580 2 0 {name=lXLSAout lab=och_a_hv}
C {devices/lab_pin.sym} 70 2620 2 0 {name=lXLSAoutb lab=och_a_hvb}
C {devices/lab_pin.sym} -20 2540 0 0 {name=lXLSAavdd lab=avdd}
C {devices/lab_pin.sym} 20 2540 2 0 {name=lXLSApvdd lab=pvdd}
C {devices/lab_pin.sym} 0 2660 2 0 {name=lXLSAavss lab=avss}
T {gate drive from pvdd} -60 2650 0 0 0.2 0.2 {}
C {hv_level_shifter.sym} 200 2600 0 0 {name=XLSB}
C {devices/lab_pin.sym} 130 2600 0 0 {name=lXLSBin lab=och_b}
C {devices/lab_pin.sym} 270 2580 2 0 {name=lXLSBout lab=och_b_hv}
C {devices/lab_pin.sym} 270 2620 2 0 {name=lXLSBoutb lab=och_b_hvb}
C {devices/lab_pin.sym} 180 2540 0 0 {name=lXLSBavdd lab=avdd}
C {devices/lab_pin.sym} 220 2540 2 0 {name=lXLSBpvdd lab=pvdd}
C {devices/lab_pin.sym} 200 2660 2 0 {name=lXLSBavss lab=avss}
T {gate drive from pvdd} 140 2650 0 0 0.2 0.2 {}
C {hv_level_shifter.sym} 400 2600 0 0 {name=XLSCAL}
C {devices/lab_pin.sym} 330 2600 0 0 {name=lXLSCALin lab=ramp_en}
C {devices/lab_pin.sym} 470 2580 2 0 {name=lXLSCALout lab=ramp_en_hv}
C {devices/lab_pin.sym} 470 2620 2 0 {name=lXLSCALoutb lab=ramp_en_hvb}
C {devices/lab_pin.sym} 380 2540 0 0 {name=lXLSCALavdd lab=avdd}
C {devices/lab_pin.sym} 420 2540 2 0 {name=lXLSCALpvdd lab=pvdd}
C {devices/lab_pin.sym} 400 2660 2 0 {name=lXLSCALavss lab=avss}
T {gate drive from pvdd} 340 2650 0 0 0.2 0.2 {}
C {hv_level_shifter.sym} 600 2600 0 0 {name=XLSRST}
C {devices/lab_pin.sym} 530 2600 0 0 {name=lXLSRSTin lab=int_reset}
C {devices/lab_pin.sym} 670 2580 2 0 {name=lXLSRSTout lab=int_reset_hv}
C {devices/lab_pin.sym} 670 2620 2 0 {name=lXLSRSToutb lab=int_reset_hvb}
C {devices/lab_pin.sym} 580 2540 0 0 {name=lXLSRSTavdd lab=avdd}
C {devices/lab_pin.sym} 620 2540 2 0 {name=lXLSRSTpvdd lab=pvdd}
C {devices/lab_pin.sym} 600 2660 2 0 {name=lXLSRSTavss lab=avss}
T {gate drive from pvdd} 540 2650 0 0 0.2 0.2 {}
C {hv_level_shifter.sym} 800 2600 0 0 {name=XLSBANK0}
C {devices/lab_pin.sym} 730 2600 0 0 {name=lXLSBANK0in lab=bank0}
C {devices/lab_pin.sym} 870 2580 2 0 {name=lXLSBANK0out lab=bank_on0}
C {devices/lab_pin.sym} 870 2620 2 0 {name=lXLSBANK0outb lab=bank_off0}
C {devices/lab_pin.sym} 780 2540 0 0 {name=lXLSBANK0avdd lab=avdd}
C {devices/lab_pin.sym} 820 2540 2 0 {name=lXLSBANK0pvdd lab=pvdd}
C {devices/lab_pin.sym} 800 2660 2 0 {name=lXLSBANK0avss lab=avss}
T {gate drive from pvdd} 740 2650 0 0 0.2 0.2 {}
C {hv_level_shifter.sym} 1000 2600 0 0 {name=XLSBANK1}
C {devices/lab_pin.sym} 930 2600 0 0 {name=lXLSBANK1in lab=bank1}
C {devices/lab_pin.sym} 1070 2580 2 0 {name=lXLSBANK1out lab=bank_on1}
C {devices/lab_pin.sym} 1070 2620 2 0 {name=lXLSBANK1outb lab=bank_off1}
C {devices/lab_pin.sym} 980 2540 0 0 {name=lXLSBANK1avdd lab=avdd}
C {devices/lab_pin.sym} 1020 2540 2 0 {name=lXLSBANK1pvdd lab=pvdd}
C {devices/lab_pin.sym} 1000 2660 2 0 {name=lXLSBANK1avss lab=avss}
T {gate drive from pvdd} 940 2650 0 0 0.2 0.2 {}
C {hv_level_shifter.sym} 1200 2600 0 0 {name=XLSBANK2}
C {devices/lab_pin.sym} 1130 2600 0 0 {name=lXLSBANK2in lab=bank2}
C {devices/lab_pin.sym} 1270 2580 2 0 {name=lXLSBANK2out lab=bank_on2}
C {devices/lab_pin.sym} 1270 2620 2 0 {name=lXLSBANK2outb lab=bank_off2}
C {devices/lab_pin.sym} 1180 2540 0 0 {name=lXLSBANK2avdd lab=avdd}
C {devices/lab_pin.sym} 1220 2540 2 0 {name=lXLSBANK2pvdd lab=pvdd}
C {devices/lab_pin.sym} 1200 2660 2 0 {name=lXLSBANK2avss lab=avss}
T {gate drive from pvdd} 1140 2650 0 0 0.2 0.2 {}
C {hv_level_shifter.sym} 1400 2600 0 0 {name=XLSBANK3}
C {devices/lab_pin.sym} 1330 2600 0 0 {name=lXLSBANK3in lab=bank3}
C {devices/lab_pin.sym} 1470 2580 2 0 {name=lXLSBANK3out lab=bank_on3}
C {devices/lab_pin.sym} 1470 2620 2 0 {name=lXLSBANK3outb lab=bank_off3}
C {devices/lab_pin.sym} 1380 2540 0 0 {name=lXLSBANK3avdd lab=avdd}
C {devices/lab_pin.sym} 1420 2540 2 0 {name=lXLSBANK3pvdd lab=pvdd}
C {devices/lab_pin.sym} 1400 2660 2 0 {name=lXLSBANK3avss lab=avss}
T {gate drive from pvdd} 1340 2650 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2800 0 0 {name=CWVGP m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2770 2 0 {name=lCWVGPp lab=vg_p}
C {devices/lab_pin.sym} 0 2830 2 0 {name=lCWVGPm lab=avss}
T {virtual ground over the plates, estimate} -60 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2800 0 0 {name=CWVINTP m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2770 2 0 {name=lCWVINTPp lab=vint_p}
C {devices/lab_pin.sym} 200 2830 2 0 {name=lCWVINTPm lab=avss}
T {output run to the switch, estimate} 140 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2800 0 0 {name=CWAMPP m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 2770 2 0 {name=lCWAMPPp lab=amp_p}
C {devices/lab_pin.sym} 400 2830 2 0 {name=lCWAMPPm lab=avss}
T {amplifier output, estimate} 340 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2800 0 0 {name=CWXP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2770 2 0 {name=lCWXPp lab=x_p}
C {devices/lab_pin.sym} 600 2830 2 0 {name=lCWXPm lab=avss}
T {first stage output, estimate} 540 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2800 0 0 {name=CWVGN m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 2770 2 0 {name=lCWVGNp lab=vg_n}
C {devices/lab_pin.sym} 800 2830 2 0 {name=lCWVGNm lab=avss}
T {virtual ground over the plates, estimate} 740 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2800 0 0 {name=CWVINTN m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 2770 2 0 {name=lCWVINTNp lab=vint_n}
C {devices/lab_pin.sym} 1000 2830 2 0 {name=lCWVINTNm lab=avss}
T {output run to the switch, estimate} 940 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2800 0 0 {name=CWAMPN m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2770 2 0 {name=lCWAMPNp lab=amp_n}
C {devices/lab_pin.sym} 1200 2830 2 0 {name=lCWAMPNm lab=avss}
T {amplifier output, estimate} 1140 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2800 0 0 {name=CWXN m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 2770 2 0 {name=lCWXNp lab=x_n}
C {devices/lab_pin.sym} 1400 2830 2 0 {name=lCWXNm lab=avss}
T {first stage output, estimate} 1340 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3000 0 0 {name=MOUTP L=0.5 W=56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 2 0 {name=lMOUTPd lab=vint_p}
C {devices/lab_pin.sym} -20 3000 0 0 {name=lMOUTPg lab=preset_hvb}
C {devices/lab_pin.sym} 20 3030 2 0 {name=lMOUTPs lab=cap_p}
C {devices/lab_pin.sym} 20 3000 2 0 {name=lMOUTPb lab=avss}
T {4 um per plate of C_int, opens for the preset} -60 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 3000 0 0 {name=MOUTN L=0.5 W=56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 2970 2 0 {name=lMOUTNd lab=vint_n}
C {devices/lab_pin.sym} 180 3000 0 0 {name=lMOUTNg lab=preset_hvb}
C {devices/lab_pin.sym} 220 3030 2 0 {name=lMOUTNs lab=cap_n}
C {devices/lab_pin.sym} 220 3000 2 0 {name=lMOUTNb lab=avss}
T {matches MOUTP} 140 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3000 0 0 {name=MPREP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 2 0 {name=lMPREPd lab=cap_p}
C {devices/lab_pin.sym} 380 3000 0 0 {name=lMPREPg lab=preset_hv}
C {devices/lab_pin.sym} 420 3030 2 0 {name=lMPREPs lab=th_p}
C {devices/lab_pin.sym} 420 3000 2 0 {name=lMPREPb lab=avss}
T {threshold tap onto the plates, 0.3 kOhm} 340 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 3000 0 0 {name=MPREN L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 2970 2 0 {name=lMPRENd lab=cap_n}
C {devices/lab_pin.sym} 580 3000 0 0 {name=lMPRENg lab=preset_hv}
C {devices/lab_pin.sym} 620 3030 2 0 {name=lMPRENs lab=th_n}
C {devices/lab_pin.sym} 620 3000 2 0 {name=lMPRENb lab=avss}
T {matches MPREP} 540 3050 0 0 0.2 0.2 {}
C {hv_level_shifter.sym} 800 3000 0 0 {name=XLSPRE}
C {devices/lab_pin.sym} 730 3000 0 0 {name=lXLSPREin lab=int_preset}
C {devices/lab_pin.sym} 870 2980 2 0 {name=lXLSPREout lab=preset_hv}
C {devices/lab_pin.sym} 870 3020 2 0 {name=lXLSPREoutb lab=preset_hvb}
C {devices/lab_pin.sym} 780 2940 0 0 {name=lXLSPREavdd lab=avdd}
C {devices/lab_pin.sym} 820 2940 2 0 {name=lXLSPREpvdd lab=pvdd}
C {devices/lab_pin.sym} 800 3060 2 0 {name=lXLSPREavss lab=avss}
T {gate drive from pvdd} 740 3050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 3000 0 0 {name=CWCAPP m=1 value=150f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 2970 2 0 {name=lCWCAPPp lab=cap_p}
C {devices/lab_pin.sym} 1000 3030 2 0 {name=lCWCAPPm lab=avss}
T {plate run, estimate} 940 3050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 3000 0 0 {name=CWCAPN m=1 value=150f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2970 2 0 {name=lCWCAPNp lab=cap_n}
C {devices/lab_pin.sym} 1200 3030 2 0 {name=lCWCAPNm lab=avss}
T {plate run, estimate} 1140 3050 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=va_p}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=va_n}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=ramp_p}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=ramp_n}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=th_p}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=th_n}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=amp_p}
C {devices/opin.sym} -300 -190 0 0 {name=p8 lab=amp_n}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=vint_p}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=vint_n}
C {devices/opin.sym} -300 -100 0 0 {name=p11 lab=cmfb_out}
C {devices/ipin.sym} -300 -70 0 0 {name=p12 lab=cmfb_in}
C {devices/ipin.sym} -300 -40 0 0 {name=p13 lab=vcm}
C {devices/ipin.sym} -300 -10 0 0 {name=p14 lab=och_a}
C {devices/ipin.sym} -300 20 0 0 {name=p15 lab=och_b}
C {devices/ipin.sym} -300 50 0 0 {name=p16 lab=ramp_en}
C {devices/ipin.sym} -300 80 0 0 {name=p17 lab=int_reset}
C {devices/ipin.sym} -300 110 0 0 {name=p18 lab=int_preset}
C {devices/ipin.sym} -300 140 0 0 {name=p19 lab=bank3}
C {devices/ipin.sym} -300 170 0 0 {name=p20 lab=bank2}
C {devices/ipin.sym} -300 200 0 0 {name=p21 lab=bank1}
C {devices/ipin.sym} -300 230 0 0 {name=p22 lab=bank0}
C {devices/iopin.sym} -300 260 0 0 {name=p23 lab=ib}
C {devices/iopin.sym} -300 290 0 0 {name=p24 lab=avdd}
C {devices/iopin.sym} -300 320 0 0 {name=p25 lab=pvdd}
C {devices/iopin.sym} -300 350 0 0 {name=p26 lab=avss}
