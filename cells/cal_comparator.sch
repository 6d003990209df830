v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEN L=0.15 W=68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=lMENd lab=div_top}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMENg lab=cal_en_b}
C {devices/lab_pin.sym} 20 -30 2 0 {name=lMENs lab=avdd}
C {devices/lab_pin.sym} 20 0 2 0 {name=lMENb lab=avdd}
T {shared by both strings, 30 Ohm} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MENB L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 2 0 {name=lMENBd lab=div_bot}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMENBg lab=cal_en}
C {devices/lab_pin.sym} 220 30 2 0 {name=lMENBs lab=avss}
C {devices/lab_pin.sym} 220 0 2 0 {name=lMENBb lab=avss}
T {same on-resistance as MEN, centers the taps} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MENI1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 2 0 {name=lMENI1d lab=cal_en_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMENI1g lab=cal_en}
C {devices/lab_pin.sym} 420 -30 2 0 {name=lMENI1s lab=avdd}
C {devices/lab_pin.sym} 420 0 2 0 {name=lMENI1b lab=avdd}
T {enable inverter} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MENI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 2 0 {name=lMENI2d lab=cal_en_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMENI2g lab=cal_en}
C {devices/lab_pin.sym} 620 30 2 0 {name=lMENI2s lab=avss}
C {devices/lab_pin.sym} 620 0 2 0 {name=lMENI2b lab=avss}
T {enable inverter} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RRT W=2 L=41.89 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 2 0 {name=lRRTp lab=div_top}
C {devices/lab_pin.sym} 0 230 2 0 {name=lRRTm lab=ramp_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=lRRTb lab=avss}
T {ramp string, top, 7 kOhm} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RRM W=2 L=122.95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 2 0 {name=lRRMp lab=ramp_p}
C {devices/lab_pin.sym} 200 230 2 0 {name=lRRMm lab=ramp_n}
C {devices/lab_pin.sym} 180 200 0 0 {name=lRRMb lab=avss}
T {ramp string, 0.97 V loaded by R_cal} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RRB W=2 L=41.89 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 2 0 {name=lRRBp lab=ramp_n}
C {devices/lab_pin.sym} 400 230 2 0 {name=lRRBm lab=div_bot}
C {devices/lab_pin.sym} 380 200 0 0 {name=lRRBb lab=avss}
T {ramp string, bottom, 7 kOhm} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RTT W=4 L=29.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 2 0 {name=lRTTp lab=div_top}
C {devices/lab_pin.sym} 600 230 2 0 {name=lRTTm lab=th_p}
C {devices/lab_pin.sym} 580 200 0 0 {name=lRTTb lab=avss}
T {threshold string, top, 2.5 kOhm} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RTM W=4 L=30.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 2 0 {name=lRTMp lab=th_p}
C {devices/lab_pin.sym} 800 230 2 0 {name=lRTMm lab=th_n}
C {devices/lab_pin.sym} 780 200 0 0 {name=lRTMb lab=avss}
T {sets 0.6215 of the loaded ramp} 740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RTB W=4 L=29.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 2 0 {name=lRTBp lab=th_n}
C {devices/lab_pin.sym} 1000 230 2 0 {name=lRTBm lab=div_bot}
C {devices/lab_pin.sym} 980 200 0 0 {name=lRTBb lab=avss}
T {threshold string, bottom, 2.5 kOhm} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MINN L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=lMINNd lab=dl}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMINNg lab=in_n}
C {devices/lab_pin.sym} 20 430 2 0 {name=lMINNs lab=tail}
C {devices/lab_pin.sym} 20 400 2 0 {name=lMINNb lab=avss}
T {100 um2, 0.47 mV offset for the pair} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MINP L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 2 0 {name=lMINPd lab=dr}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMINPg lab=in_p}
C {devices/lab_pin.sym} 420 430 2 0 {name=lMINPs lab=tail}
C {devices/lab_pin.sym} 420 400 2 0 {name=lMINPb lab=avss}
T {matches MINN} 340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MTAIL L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 2 0 {name=lMTAILd lab=tail}
C {devices/lab_pin.sym} 780 400 0 0 {name=lMTAILg lab=clk}
C {devices/lab_pin.sym} 820 430 2 0 {name=lMTAILs lab=avss}
C {devices/lab_pin.sym} 820 400 2 0 {name=lMTAILb lab=avss}
T {clock switch} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MLNL L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=lMLNLd lab=ol}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMLNLg lab=or}
C {devices/lab_pin.sym} 20 630 2 0 {name=lMLNLs lab=dl}
C {devices/lab_pin.sym} 20 600 2 0 {name=lMLNLb lab=avss}
T {cross-coupled nmos, L 0.5 for matching} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MLNR L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 2 0 {name=lMLNRd lab=or}
C {devices/lab_pin.sym} 180 600 0 0 {name=lMLNRg lab=ol}
C {devices/lab_pin.sym} 220 630 2 0 {name=lMLNRs lab=dr}
C {devices/lab_pin.sym} 220 600 2 0 {name=lMLNRb lab=avss}
T {matches MLNL} 140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MLPL L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 2 0 {name=lMLPLd lab=ol}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMLPLg lab=or}
C {devices/lab_pin.sym} 420 570 2 0 {name=lMLPLs lab=avdd}
C {devices/lab_pin.sym} 420 600 2 0 {name=lMLPLb lab=avdd}
T {cross-coupled pmos, L 0.5 for matching} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MLPR L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 2 0 {name=lMLPRd lab=or}
C {devices/lab_pin.sym} 580 600 0 0 {name=lMLPRg lab=ol}
C {devices/lab_pin.sym} 620 570 2 0 {name=lMLPRs lab=avdd}
C {devices/lab_pin.sym} 620 600 2 0 {name=lMLPRb lab=avdd}
T {matches MLPL} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPOL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 2 0 {name=lMPOLd lab=ol}
C {devices/lab_pin.sym} 780 600 0 0 {name=lMPOLg lab=clk}
C {devices/lab_pin.sym} 820 570 2 0 {name=lMPOLs lab=avdd}
C {devices/lab_pin.sym} 820 600 2 0 {name=lMPOLb lab=avdd}
T {precharge} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPOR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 2 0 {name=lMPORd lab=or}
C {devices/lab_pin.sym} 980 600 0 0 {name=lMPORg lab=clk}
C {devices/lab_pin.sym} 1020 570 2 0 {name=lMPORs lab=avdd}
C {devices/lab_pin.sym} 1020 600 2 0 {name=lMPORb lab=avdd}
T {precharge} 940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPDL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 2 0 {name=lMPDLd lab=dl}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lMPDLg lab=clk}
C {devices/lab_pin.sym} 1220 570 2 0 {name=lMPDLs lab=avdd}
C {devices/lab_pin.sym} 1220 600 2 0 {name=lMPDLb lab=avdd}
T {precharge} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPDR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 2 0 {name=lMPDRd lab=dr}
C {devices/lab_pin.sym} 1380 600 0 0 {name=lMPDRg lab=clk}
C {devices/lab_pin.sym} 1420 570 2 0 {name=lMPDRs lab=avdd}
C {devices/lab_pin.sym} 1420 600 2 0 {name=lMPDRb lab=avdd}
T {precharge} 1340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MBL1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 2 0 {name=lMBL1d lab=set}
C {devices/lab_pin.sym} -20 800 0 0 {name=lMBL1g lab=ol}
C {devices/lab_pin.sym} 20 770 2 0 {name=lMBL1s lab=avdd}
C {devices/lab_pin.sym} 20 800 2 0 {name=lMBL1b lab=avdd}
T {isolates ol from the latch} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MBL2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 2 0 {name=lMBL2d lab=set}
C {devices/lab_pin.sym} 180 800 0 0 {name=lMBL2g lab=ol}
C {devices/lab_pin.sym} 220 830 2 0 {name=lMBL2s lab=avss}
C {devices/lab_pin.sym} 220 800 2 0 {name=lMBL2b lab=avss}
T {isolates ol from the latch} 140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MBR1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 2 0 {name=lMBR1d lab=rst}
C {devices/lab_pin.sym} 380 800 0 0 {name=lMBR1g lab=or}
C {devices/lab_pin.sym} 420 770 2 0 {name=lMBR1s lab=avdd}
C {devices/lab_pin.sym} 420 800 2 0 {name=lMBR1b lab=avdd}
T {isolates or from the latch} 340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MBR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 2 0 {name=lMBR2d lab=rst}
C {devices/lab_pin.sym} 580 800 0 0 {name=lMBR2g lab=or}
C {devices/lab_pin.sym} 620 830 2 0 {name=lMBR2s lab=avss}
C {devices/lab_pin.sym} 620 800 2 0 {name=lMBR2b lab=avss}
T {isolates or from the latch} 540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MSA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 2 0 {name=lMSA1d lab=sa}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMSA1g lab=rst}
C {devices/lab_pin.sym} 20 970 2 0 {name=lMSA1s lab=avdd}
C {devices/lab_pin.sym} 20 1000 2 0 {name=lMSA1b lab=avdd}
T {nor, q side} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MSA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 2 0 {name=lMSA2d lab=q}
C {devices/lab_pin.sym} 180 1000 0 0 {name=lMSA2g lab=qb}
C {devices/lab_pin.sym} 220 970 2 0 {name=lMSA2s lab=sa}
C {devices/lab_pin.sym} 220 1000 2 0 {name=lMSA2b lab=avdd}
T {nor, q side} 140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MSA3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 2 0 {name=lMSA3d lab=q}
C {devices/lab_pin.sym} 380 1000 0 0 {name=lMSA3g lab=rst}
C {devices/lab_pin.sym} 420 1030 2 0 {name=lMSA3s lab=avss}
C {devices/lab_pin.sym} 420 1000 2 0 {name=lMSA3b lab=avss}
T {nor, q side} 340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MSA4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 2 0 {name=lMSA4d lab=q}
C {devices/lab_pin.sym} 580 1000 0 0 {name=lMSA4g lab=qb}
C {devices/lab_pin.sym} 620 1030 2 0 {name=lMSA4s lab=avss}
C {devices/lab_pin.sym} 620 1000 2 0 {name=lMSA4b lab=avss}
T {nor, q side} 540 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MSB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1030 2 0 {name=lMSB1d lab=sb}
C {devices/lab_pin.sym} 780 1000 0 0 {name=lMSB1g lab=set}
C {devices/lab_pin.sym} 820 970 2 0 {name=lMSB1s lab=avdd}
C {devices/lab_pin.sym} 820 1000 2 0 {name=lMSB1b lab=avdd}
T {nor, qb side} 740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MSB2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1030 2 0 {name=lMSB2d lab=qb}
C {devices/lab_pin.sym} 980 1000 0 0 {name=lMSB2g lab=q}
C {devices/lab_pin.sym} 1020 970 2 0 {name=lMSB2s lab=sb}
C {devices/lab_pin.sym} 1020 1000 2 0 {name=lMSB2b lab=avdd}
T {nor, qb side} 940 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MSB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 2 0 {name=lMSB3d lab=qb}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=lMSB3g lab=set}
C {devices/lab_pin.sym} 1220 1030 2 0 {name=lMSB3s lab=avss}
C {devices/lab_pin.sym} 1220 1000 2 0 {name=lMSB3b lab=avss}
T {nor, qb side} 1140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MSB4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 2 0 {name=lMSB4d lab=qb}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=lMSB4g lab=q}
C {devices/lab_pin.sym} 1420 1030 2 0 {name=lMSB4s lab=avss}
C {devices/lab_pin.sym} 1420 1000 2 0 {name=lMSB4b lab=avss}
T {nor, qb side} 1340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MOB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 2 0 {name=lMOB1d lab=out}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lMOB1g lab=qb}
C {devices/lab_pin.sym} 20 1170 2 0 {name=lMOB1s lab=avdd}
C {devices/lab_pin.sym} 20 1200 2 0 {name=lMOB1b lab=avdd}
T {output buffer} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MOB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 2 0 {name=lMOB2d lab=out}
C {devices/lab_pin.sym} 180 1200 0 0 {name=lMOB2g lab=qb}
C {devices/lab_pin.sym} 220 1230 2 0 {name=lMOB2s lab=avss}
C {devices/lab_pin.sym} 220 1200 2 0 {name=lMOB2b lab=avss}
T {output buffer} 140 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1400 0 0 {name=CWDL m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1370 2 0 {name=lCWDLp lab=dl}
C {devices/lab_pin.sym} 0 1430 2 0 {name=lCWDLm lab=avss}
T {latch node, estimate} -60 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1400 0 0 {name=CWDR m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1370 2 0 {name=lCWDRp lab=dr}
C {devices/lab_pin.sym} 200 1430 2 0 {name=lCWDRm lab=avss}
T {latch node, estimate} 140 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1400 0 0 {name=CWOL m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1370 2 0 {name=lCWOLp lab=ol}
C {devices/lab_pin.sym} 400 1430 2 0 {name=lCWOLm lab=avss}
T {latch node, estimate} 340 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1400 0 0 {name=CWOR m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1370 2 0 {name=lCWORp lab=or}
C {devices/lab_pin.sym} 600 1430 2 0 {name=lCWORm lab=avss}
T {latch node, estimate} 540 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1400 0 0 {name=CWTHP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1370 2 0 {name=lCWTHPp lab=th_p}
C {devices/lab_pin.sym} 800 1430 2 0 {name=lCWTHPm lab=avss}
T {divider tap, estimate} 740 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1400 0 0 {name=CWTHN m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 1370 2 0 {name=lCWTHNp lab=th_n}
C {devices/lab_pin.sym} 1000 1430 2 0 {name=lCWTHNm lab=avss}
T {divider tap, estimate} 940 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1400 0 0 {name=CWRAMPP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1370 2 0 {name=lCWRAMPPp lab=ramp_p}
C {devices/lab_pin.sym} 1200 1430 2 0 {name=lCWRAMPPm lab=avss}
T {divider tap, estimate} 1140 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1400 0 0 {name=CWRAMPN m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 1370 2 0 {name=lCWRAMPNp lab=ramp_n}
C {devices/lab_pin.sym} 1400 1430 2 0 {name=lCWRAMPNm lab=avss}
T {divider tap, estimate} 1340 1450 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=ramp_p}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=ramp_n}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=th_p}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=th_n}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=cal_en}
C {devices/ipin.sym} -300 -190 0 0 {name=p8 lab=clk}
C {devices/opin.sym} -300 -160 0 0 {name=p9 lab=out}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=avdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p11 lab=avss}
