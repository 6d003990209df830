v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -60 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=lMBd lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMBg lab=ib}
C {devices/lab_pin.sym} 20 30 2 0 {name=lMBs lab=avss}
C {devices/lab_pin.sym} 20 0 2 0 {name=lMBb lab=avss}
T {10 uA from ib, 5 um fingers} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MT L=1 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 2 0 {name=lMTd lab=tail}
C {devices/lab_pin.sym} 240 0 0 0 {name=lMTg lab=ib}
C {devices/lab_pin.sym} 280 30 2 0 {name=lMTs lab=avss}
C {devices/lab_pin.sym} 280 0 2 0 {name=lMTb lab=avss}
T {tail, 11 units} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MBP L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 2 0 {name=lMBPd lab=tail_replica}
C {devices/lab_pin.sym} 500 0 0 0 {name=lMBPg lab=ib}
C {devices/lab_pin.sym} 540 30 2 0 {name=lMBPs lab=avss}
C {devices/lab_pin.sym} 540 0 2 0 {name=lMBPb lab=avss}
T {1 unit at the tail voltage} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MRI L=1 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 2 0 {name=lMRId lab=load_bias}
C {devices/lab_pin.sym} 760 0 0 0 {name=lMRIg lab=vcm}
C {devices/lab_pin.sym} 800 30 2 0 {name=lMRIs lab=tail_replica}
C {devices/lab_pin.sym} 800 0 2 0 {name=lMRIb lab=avss}
T {replica of MIP} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPB L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 2 0 {name=lMPBd lab=load_bias}
C {devices/lab_pin.sym} 1020 0 0 0 {name=lMPBg lab=load_bias}
C {devices/lab_pin.sym} 1060 -30 2 0 {name=lMPBs lab=avdd}
C {devices/lab_pin.sym} 1060 0 2 0 {name=lMPBb lab=avdd}
T {load diode, long for ro} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RBSP W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 2 0 {name=lRBSPp lab=ib}
C {devices/lab_pin.sym} 1300 30 2 0 {name=lRBSPm lab=sink_gate_p}
C {devices/lab_pin.sym} 1280 0 0 0 {name=lRBSPb lab=avss}
T {100k, keeps va off ib} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=RBSN W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -30 2 0 {name=lRBSNp lab=ib}
C {devices/lab_pin.sym} 1560 30 2 0 {name=lRBSNm lab=sink_gate_n}
C {devices/lab_pin.sym} 1540 0 0 0 {name=lRBSNb lab=avss}
T {matches RBSP} 1500 50 0 0 0.2 0.2 {}
T {first stage} -60 210 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MIP L=1 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=lMIPd lab=cascode_p}
C {devices/lab_pin.sym} -20 300 0 0 {name=lMIPg lab=sum_p}
C {devices/lab_pin.sym} 20 330 2 0 {name=lMIPs lab=tail}
C {devices/lab_pin.sym} 20 300 2 0 {name=lMIPb lab=avss}
T {gm 1.15 mS, 240 um2} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=MIN L=1 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 270 2 0 {name=lMINd lab=cascode_n}
C {devices/lab_pin.sym} 240 300 0 0 {name=lMINg lab=sum_n}
C {devices/lab_pin.sym} 280 330 2 0 {name=lMINs lab=tail}
C {devices/lab_pin.sym} 280 300 2 0 {name=lMINb lab=avss}
T {matches MIP} 200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MCP L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 2 0 {name=lMCPd lab=stage1_p}
C {devices/lab_pin.sym} 500 300 0 0 {name=lMCPg lab=cascode_bias}
C {devices/lab_pin.sym} 540 330 2 0 {name=lMCPs lab=cascode_p}
C {devices/lab_pin.sym} 540 300 2 0 {name=lMCPb lab=avss}
T {cascode, gain with R_in load} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=MCN L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 2 0 {name=lMCNd lab=stage1_n}
C {devices/lab_pin.sym} 760 300 0 0 {name=lMCNg lab=cascode_bias}
C {devices/lab_pin.sym} 800 330 2 0 {name=lMCNs lab=cascode_n}
C {devices/lab_pin.sym} 800 300 2 0 {name=lMCNb lab=avss}
T {matches MCP} 720 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=MLP L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 2 0 {name=lMLPd lab=stage1_p}
C {devices/lab_pin.sym} 1020 300 0 0 {name=lMLPg lab=load_bias}
C {devices/lab_pin.sym} 1060 270 2 0 {name=lMLPs lab=avdd}
C {devices/lab_pin.sym} 1060 300 2 0 {name=lMLPb lab=avdd}
T {4 x MPB, low gm for noise} 980 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MLN L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 2 0 {name=lMLNd lab=stage1_n}
C {devices/lab_pin.sym} 1280 300 0 0 {name=lMLNg lab=load_bias}
C {devices/lab_pin.sym} 1320 270 2 0 {name=lMLNs lab=avdd}
C {devices/lab_pin.sym} 1320 300 2 0 {name=lMLNb lab=avdd}
T {matches MLP} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=MLCP L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 330 2 0 {name=lMLCPd lab=stage1_p}
C {devices/lab_pin.sym} 1540 300 0 0 {name=lMLCPg lab=cmfb_in}
C {devices/lab_pin.sym} 1580 270 2 0 {name=lMLCPs lab=avdd}
C {devices/lab_pin.sym} 1580 300 2 0 {name=lMLCPb lab=avdd}
T {cmfb share, 1 x MFD1} 1500 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 300 0 0 {name=MLCN L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 330 2 0 {name=lMLCNd lab=stage1_n}
C {devices/lab_pin.sym} 1800 300 0 0 {name=lMLCNg lab=cmfb_in}
C {devices/lab_pin.sym} 1840 270 2 0 {name=lMLCNs lab=avdd}
C {devices/lab_pin.sym} 1840 300 2 0 {name=lMLCNb lab=avdd}
T {matches MLCP} 1760 350 0 0 0.2 0.2 {}
T {second stage} -60 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MOP L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 2 0 {name=lMOPd lab=va_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMOPg lab=stage1_p}
C {devices/lab_pin.sym} 20 570 2 0 {name=lMOPs lab=avdd}
C {devices/lab_pin.sym} 20 600 2 0 {name=lMOPb lab=avdd}
T {0.15 V saturation at 123 uA} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MON L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 630 2 0 {name=lMONd lab=va_n}
C {devices/lab_pin.sym} 240 600 0 0 {name=lMONg lab=stage1_n}
C {devices/lab_pin.sym} 280 570 2 0 {name=lMONs lab=avdd}
C {devices/lab_pin.sym} 280 600 2 0 {name=lMONb lab=avdd}
T {matches MOP} 200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MSP L=1 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 2 0 {name=lMSPd lab=va_p}
C {devices/lab_pin.sym} 500 600 0 0 {name=lMSPg lab=sink_gate_p}
C {devices/lab_pin.sym} 540 630 2 0 {name=lMSPs lab=avss}
C {devices/lab_pin.sym} 540 600 2 0 {name=lMSPb lab=avss}
T {12 units, class-AB driven} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MSN L=1 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 2 0 {name=lMSNd lab=va_n}
C {devices/lab_pin.sym} 760 600 0 0 {name=lMSNg lab=sink_gate_n}
C {devices/lab_pin.sym} 800 630 2 0 {name=lMSNs lab=avss}
C {devices/lab_pin.sym} 800 600 2 0 {name=lMSNb lab=avss}
T {matches MSP} 720 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 600 0 0 {name=CABP W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 570 2 0 {name=lCABPt lab=stage1_p}
C {devices/lab_pin.sym} 1040 630 2 0 {name=lCABPb lab=sink_gate_p}
T {0.5 pF class-AB drive} 980 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=CABN W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 2 0 {name=lCABNt lab=stage1_n}
C {devices/lab_pin.sym} 1300 630 2 0 {name=lCABNb lab=sink_gate_n}
T {matches CABP} 1240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 600 0 0 {name=RZP W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 570 2 0 {name=lRZPp lab=stage1_p}
C {devices/lab_pin.sym} 1560 630 2 0 {name=lRZPm lab=miller_p}
C {devices/lab_pin.sym} 1540 600 0 0 {name=lRZPb lab=avss}
T {4.3k, zero above crossover} 1500 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 600 0 0 {name=CCP W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 2 0 {name=lCCPt lab=va_p}
C {devices/lab_pin.sym} 1820 630 2 0 {name=lCCPb lab=miller_p}
T {0.3 pF, 27 MHz loop at ss_hot} 1760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 600 0 0 {name=RZN W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 570 2 0 {name=lRZNp lab=stage1_n}
C {devices/lab_pin.sym} 2080 630 2 0 {name=lRZNm lab=miller_n}
C {devices/lab_pin.sym} 2060 600 0 0 {name=lRZNb lab=avss}
T {matches RZP} 2020 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 600 0 0 {name=CCN W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 570 2 0 {name=lCCNt lab=va_n}
C {devices/lab_pin.sym} 2340 630 2 0 {name=lCCNb lab=miller_n}
T {matches CCP} 2280 650 0 0 0.2 0.2 {}
T {common-mode feedback} -60 810 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RSP W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 2 0 {name=lRSPp lab=va_p}
C {devices/lab_pin.sym} 0 930 2 0 {name=lRSPm lab=cm_sense}
C {devices/lab_pin.sym} -20 900 0 0 {name=lRSPb lab=avss}
T {400k, 8 x R_in} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 900 0 0 {name=RSN W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 870 2 0 {name=lRSNp lab=va_n}
C {devices/lab_pin.sym} 260 930 2 0 {name=lRSNm lab=cm_sense}
C {devices/lab_pin.sym} 240 900 0 0 {name=lRSNb lab=avss}
T {matches RSP} 200 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 900 0 0 {name=CSP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 2 0 {name=lCSPt lab=va_p}
C {devices/lab_pin.sym} 520 930 2 0 {name=lCSPb lab=cm_sense}
T {0.1 pF sense bypass} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 900 0 0 {name=CSN W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 780 870 2 0 {name=lCSNt lab=va_n}
C {devices/lab_pin.sym} 780 930 2 0 {name=lCSNb lab=cm_sense}
T {matches CSP} 720 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=MF1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 2 0 {name=lMF1d lab=cmfb_out}
C {devices/lab_pin.sym} 1020 900 0 0 {name=lMF1g lab=cm_sense}
C {devices/lab_pin.sym} 1060 930 2 0 {name=lMF1s lab=cmfb_source_1}
C {devices/lab_pin.sym} 1060 900 2 0 {name=lMF1b lab=avss}
T {W/L per uA of MIP} 980 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=MF2 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 2 0 {name=lMF2d lab=cmfb_reference}
C {devices/lab_pin.sym} 1280 900 0 0 {name=lMF2g lab=vcm}
C {devices/lab_pin.sym} 1320 930 2 0 {name=lMF2s lab=cmfb_source_2}
C {devices/lab_pin.sym} 1320 900 2 0 {name=lMF2b lab=avss}
T {matches MF1} 1240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 900 0 0 {name=RFD W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 870 2 0 {name=lRFDp lab=cmfb_source_1}
C {devices/lab_pin.sym} 1560 930 2 0 {name=lRFDm lab=cmfb_source_2}
C {devices/lab_pin.sym} 1540 900 0 0 {name=lRFDb lab=avss}
T {5k, sets cm crossover} 1500 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 900 0 0 {name=MFT1 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 870 2 0 {name=lMFT1d lab=cmfb_source_1}
C {devices/lab_pin.sym} 1800 900 0 0 {name=lMFT1g lab=ib}
C {devices/lab_pin.sym} 1840 930 2 0 {name=lMFT1s lab=avss}
C {devices/lab_pin.sym} 1840 900 2 0 {name=lMFT1b lab=avss}
T {1 unit} 1760 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 900 0 0 {name=MFT2 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 2 0 {name=lMFT2d lab=cmfb_source_2}
C {devices/lab_pin.sym} 2060 900 0 0 {name=lMFT2g lab=ib}
C {devices/lab_pin.sym} 2100 930 2 0 {name=lMFT2s lab=avss}
C {devices/lab_pin.sym} 2100 900 2 0 {name=lMFT2b lab=avss}
T {1 unit} 2020 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 900 0 0 {name=MFD1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 930 2 0 {name=lMFD1d lab=cmfb_out}
C {devices/lab_pin.sym} 2320 900 0 0 {name=lMFD1g lab=cmfb_out}
C {devices/lab_pin.sym} 2360 870 2 0 {name=lMFD1s lab=avdd}
C {devices/lab_pin.sym} 2360 900 2 0 {name=lMFD1b lab=avdd}
T {small, pole above 200 MHz} 2280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 900 0 0 {name=MFD2 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 930 2 0 {name=lMFD2d lab=cmfb_reference}
C {devices/lab_pin.sym} 2580 900 0 0 {name=lMFD2g lab=cmfb_reference}
C {devices/lab_pin.sym} 2620 870 2 0 {name=lMFD2s lab=avdd}
C {devices/lab_pin.sym} 2620 900 2 0 {name=lMFD2b lab=avdd}
T {matches MFD1} 2540 950 0 0 0.2 0.2 {}
T {common-mode reference} -60 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RDT1 W=1 L=31.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 2 0 {name=lRDT1p lab=avdd}
C {devices/lab_pin.sym} 0 1230 2 0 {name=lRDT1m lab=cascode_bias}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lRDT1b lab=avss}
T {60 uA for start-up} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1200 0 0 {name=RDT2 W=1 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1170 2 0 {name=lRDT2p lab=cascode_bias}
C {devices/lab_pin.sym} 260 1230 2 0 {name=lRDT2m lab=vcm}
C {devices/lab_pin.sym} 240 1200 0 0 {name=lRDT2b lab=avss}
T {cascode tap 0.26 V above vcm} 200 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1200 0 0 {name=RDB2 W=1 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1170 2 0 {name=lRDB2p lab=vcm}
C {devices/lab_pin.sym} 520 1230 2 0 {name=lRDB2m lab=divider_low}
C {devices/lab_pin.sym} 500 1200 0 0 {name=lRDB2b lab=avss}
T {matches RDT2} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1200 0 0 {name=RDB1 W=1 L=31.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1170 2 0 {name=lRDB1p lab=divider_low}
C {devices/lab_pin.sym} 780 1230 2 0 {name=lRDB1m lab=avss}
C {devices/lab_pin.sym} 760 1200 0 0 {name=lRDB1b lab=avss}
T {matches RDT1} 720 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1200 0 0 {name=CDT W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1170 2 0 {name=lCDTt lab=vcm}
C {devices/lab_pin.sym} 1040 1230 2 0 {name=lCDTb lab=avdd}
T {1.9 pF, half to each rail} 980 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1200 0 0 {name=CDB W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 2 0 {name=lCDBt lab=vcm}
C {devices/lab_pin.sym} 1300 1230 2 0 {name=lCDBb lab=avss}
T {matches CDT} 1240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1200 0 0 {name=CDC W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1170 2 0 {name=lCDCt lab=cascode_bias}
C {devices/lab_pin.sym} 1560 1230 2 0 {name=lCDCb lab=avss}
T {0.45 pF} 1500 1250 0 0 0.2 0.2 {}
T {pseudo-resistors} -60 1410 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MRP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 2 0 {name=lMRP1d lab=pseudo_p}
C {devices/lab_pin.sym} -20 1500 0 0 {name=lMRP1g lab=pseudo_p}
C {devices/lab_pin.sym} 20 1470 2 0 {name=lMRP1s lab=va_n}
C {devices/lab_pin.sym} 20 1500 2 0 {name=lMRP1b lab=pseudo_p}
T {across C_F(P), short for leakage, 3e10 Ohm at tt} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1500 0 0 {name=MRP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1530 2 0 {name=lMRP2d lab=pseudo_p}
C {devices/lab_pin.sym} 240 1500 0 0 {name=lMRP2g lab=pseudo_p}
C {devices/lab_pin.sym} 280 1470 2 0 {name=lMRP2s lab=sum_p}
C {devices/lab_pin.sym} 280 1500 2 0 {name=lMRP2b lab=pseudo_p}
T {back to back with MRP1} 200 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=MRN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1530 2 0 {name=lMRN1d lab=pseudo_n}
C {devices/lab_pin.sym} 500 1500 0 0 {name=lMRN1g lab=pseudo_n}
C {devices/lab_pin.sym} 540 1470 2 0 {name=lMRN1s lab=va_p}
C {devices/lab_pin.sym} 540 1500 2 0 {name=lMRN1b lab=pseudo_n}
T {across C_F(N)} 460 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1500 0 0 {name=MRN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1530 2 0 {name=lMRN2d lab=pseudo_n}
C {devices/lab_pin.sym} 760 1500 0 0 {name=lMRN2g lab=pseudo_n}
C {devices/lab_pin.sym} 800 1470 2 0 {name=lMRN2s lab=sum_n}
C {devices/lab_pin.sym} 800 1500 2 0 {name=lMRN2b lab=pseudo_n}
T {back to back with MRN1} 720 1550 0 0 0.2 0.2 {}
T {reset switches} -60 1710 0 0 0.4 0.4 {}
C {hv_level_shifter.sym} 40 1820 0 0 {name=XLSS}
C {devices/lab_pin.sym} -30 1820 0 0 {name=lXLSSi lab=sum_reset}
C {devices/lab_pin.sym} 110 1800 2 0 {name=lXLSSo lab=sum_reset_hv}
C {devices/lab_pin.sym} 110 1840 2 0 {name=lXLSSob lab=sum_reset_hvb}
C {devices/lab_pin.sym} 20 1760 2 0 {name=lXLSSa lab=avdd}
C {devices/lab_pin.sym} 60 1760 2 0 {name=lXLSSp lab=pvdd}
C {devices/lab_pin.sym} 40 1880 2 0 {name=lXLSSs lab=avss}
T {gates to pvdd} -20 1900 0 0 0.2 0.2 {}
C {hv_level_shifter.sym} 560 1820 0 0 {name=XLSA}
C {devices/lab_pin.sym} 490 1820 0 0 {name=lXLSAi lab=va_reset}
C {devices/lab_pin.sym} 630 1800 2 0 {name=lXLSAo lab=va_reset_hv}
C {devices/lab_pin.sym} 630 1840 2 0 {name=lXLSAob lab=va_reset_hvb}
C {devices/lab_pin.sym} 540 1760 2 0 {name=lXLSAa lab=avdd}
C {devices/lab_pin.sym} 580 1760 2 0 {name=lXLSAp lab=pvdd}
C {devices/lab_pin.sym} 560 1880 2 0 {name=lXLSAs lab=avss}
T {gates to pvdd} 500 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1800 0 0 {name=MRSP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1770 2 0 {name=lMRSPd lab=sum_p}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=lMRSPg lab=sum_reset_hv}
C {devices/lab_pin.sym} 1060 1830 2 0 {name=lMRSPs lab=vcm}
C {devices/lab_pin.sym} 1060 1800 2 0 {name=lMRSPb lab=avss}
T {610 Ohm at 0.9 V} 980 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1800 0 0 {name=MRSN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1770 2 0 {name=lMRSNd lab=sum_n}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=lMRSNg lab=sum_reset_hv}
C {devices/lab_pin.sym} 1320 1830 2 0 {name=lMRSNs lab=vcm}
C {devices/lab_pin.sym} 1320 1800 2 0 {name=lMRSNb lab=avss}
T {matches MRSP} 1240 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1800 0 0 {name=MRFP L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1770 2 0 {name=lMRFPd lab=va_n}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=lMRFPg lab=va_reset_hv}
C {devices/lab_pin.sym} 1580 1830 2 0 {name=lMRFPs lab=sum_p}
C {devices/lab_pin.sym} 1580 1800 2 0 {name=lMRFPb lab=avss}
T {45 to 90k, C_F still rules the loop above 2 MHz} 1500 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 1800 0 0 {name=MRFN L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1770 2 0 {name=lMRFNd lab=va_p}
C {devices/lab_pin.sym} 1800 1800 0 0 {name=lMRFNg lab=va_reset_hv}
C {devices/lab_pin.sym} 1840 1830 2 0 {name=lMRFNs lab=sum_n}
C {devices/lab_pin.sym} 1840 1800 2 0 {name=lMRFNb lab=avss}
T {matches MRFP} 1760 1850 0 0 0.2 0.2 {}
T {wire estimates} -60 2010 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 2100 0 0 {name=CWSP m=1 value=20f}
C {devices/lab_pin.sym} 0 2070 2 0 {name=lCWSPp lab=sum_p}
C {devices/lab_pin.sym} 0 2130 2 0 {name=lCWSPm lab=avss}
T {20 fF to the array edge} -60 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 2100 0 0 {name=CWSN m=1 value=20f}
C {devices/lab_pin.sym} 260 2070 2 0 {name=lCWSNp lab=sum_n}
C {devices/lab_pin.sym} 260 2130 2 0 {name=lCWSNm lab=avss}
T {20 fF to the array edge} 200 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2100 0 0 {name=CWVP m=1 value=30f}
C {devices/lab_pin.sym} 520 2070 2 0 {name=lCWVPp lab=va_p}
C {devices/lab_pin.sym} 520 2130 2 0 {name=lCWVPm lab=avss}
T {30 fF inside the cell} 460 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 2100 0 0 {name=CWVN m=1 value=30f}
C {devices/lab_pin.sym} 780 2070 2 0 {name=lCWVNp lab=va_n}
C {devices/lab_pin.sym} 780 2130 2 0 {name=lCWVNm lab=avss}
T {30 fF inside the cell} 720 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 2100 0 0 {name=CWOP m=1 value=10f}
C {devices/lab_pin.sym} 1040 2070 2 0 {name=lCWOPp lab=stage1_p}
C {devices/lab_pin.sym} 1040 2130 2 0 {name=lCWOPm lab=avss}
T {10 fF, Miller node} 980 2150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 2100 0 0 {name=CWON m=1 value=10f}
C {devices/lab_pin.sym} 1300 2070 2 0 {name=lCWONp lab=stage1_n}
C {devices/lab_pin.sym} 1300 2130 2 0 {name=lCWONm lab=avss}
T {10 fF, Miller node} 1240 2150 0 0 0.2 0.2 {}
T {slow common-mode trim} -60 2310 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MG1 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 2 0 {name=lMG1d lab=trim_mirror}
C {devices/lab_pin.sym} -20 2400 0 0 {name=lMG1g lab=cm_sense}
C {devices/lab_pin.sym} 20 2430 2 0 {name=lMG1s lab=trim_tail}
C {devices/lab_pin.sym} 20 2400 2 0 {name=lMG1b lab=avss}
T {20 um2, little load on cm_sense} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2400 0 0 {name=MG2 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2370 2 0 {name=lMG2d lab=cm_trim}
C {devices/lab_pin.sym} 240 2400 0 0 {name=lMG2g lab=vcm}
C {devices/lab_pin.sym} 280 2430 2 0 {name=lMG2s lab=trim_tail}
C {devices/lab_pin.sym} 280 2400 2 0 {name=lMG2b lab=avss}
T {matches MG1} 200 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2400 0 0 {name=MGT L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 2 0 {name=lMGTd lab=trim_tail}
C {devices/lab_pin.sym} 500 2400 0 0 {name=lMGTg lab=ib}
C {devices/lab_pin.sym} 540 2430 2 0 {name=lMGTs lab=avss}
C {devices/lab_pin.sym} 540 2400 2 0 {name=lMGTb lab=avss}
T {half unit, 5 uA} 460 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 2400 0 0 {name=MGD L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2430 2 0 {name=lMGDd lab=trim_mirror}
C {devices/lab_pin.sym} 760 2400 0 0 {name=lMGDg lab=trim_mirror}
C {devices/lab_pin.sym} 800 2370 2 0 {name=lMGDs lab=avdd}
C {devices/lab_pin.sym} 800 2400 2 0 {name=lMGDb lab=avdd}
T {long for output resistance} 720 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2400 0 0 {name=MGM L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2430 2 0 {name=lMGMd lab=cm_trim}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=lMGMg lab=trim_mirror}
C {devices/lab_pin.sym} 1060 2370 2 0 {name=lMGMs lab=avdd}
C {devices/lab_pin.sym} 1060 2400 2 0 {name=lMGMb lab=avdd}
T {matches MGD} 980 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2400 0 0 {name=CTR W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2370 2 0 {name=lCTRt lab=cm_trim}
C {devices/lab_pin.sym} 1300 2430 2 0 {name=lCTRb lab=avss}
T {1.5 pF, slow path under the cm crossover} 1240 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2400 0 0 {name=MTT L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2370 2 0 {name=lMTTd lab=cmfb_out}
C {devices/lab_pin.sym} 1540 2400 0 0 {name=lMTTg lab=cm_trim}
C {devices/lab_pin.sym} 1580 2430 2 0 {name=lMTTs lab=trim_source}
C {devices/lab_pin.sym} 1580 2400 2 0 {name=lMTTb lab=avss}
T {0 to 15 uA into the cmfb diode} 1500 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 2400 0 0 {name=RTS W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 2370 2 0 {name=lRTSp lab=trim_source}
C {devices/lab_pin.sym} 1820 2430 2 0 {name=lRTSm lab=avss}
C {devices/lab_pin.sym} 1800 2400 0 0 {name=lRTSb lab=avss}
T {50k, sets the slow transconductance} 1760 2450 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=sum_p}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=sum_n}
C {devices/opin.sym} -400 60 0 0 {name=p3 lab=va_p}
C {devices/opin.sym} -400 90 0 0 {name=p4 lab=va_n}
C {devices/opin.sym} -400 120 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} -400 150 0 0 {name=p6 lab=cmfb_out}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=cmfb_in}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=sum_reset}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=va_reset}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=ib}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=avdd}
C {devices/iopin.sym} -400 330 0 0 {name=p12 lab=pvdd}
C {devices/iopin.sym} -400 360 0 0 {name=p13 lab=avss}
