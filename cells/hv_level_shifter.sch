v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=lMI1d lab=inb}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMI1g lab=in}
C {devices/lab_pin.sym} 20 30 2 0 {name=lMI1s lab=avss}
C {devices/lab_pin.sym} 20 0 2 0 {name=lMI1b lab=avss}
T {input inverter, minimum size} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MI2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 2 0 {name=lMI2d lab=inb}
C {devices/lab_pin.sym} 180 0 0 0 {name=lMI2g lab=in}
C {devices/lab_pin.sym} 220 -30 2 0 {name=lMI2s lab=avdd}
C {devices/lab_pin.sym} 220 0 2 0 {name=lMI2b lab=avdd}
T {twice the nmos for equal edges} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 2 0 {name=lM1d lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=lM1g lab=in}
C {devices/lab_pin.sym} 420 30 2 0 {name=lM1s lab=avss}
C {devices/lab_pin.sym} 420 0 2 0 {name=lM1b lab=avss}
T {10x the pmos strength at 1.71 V gate drive} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 2 0 {name=lM2d lab=y}
C {devices/lab_pin.sym} 580 0 0 0 {name=lM2g lab=inb}
C {devices/lab_pin.sym} 620 30 2 0 {name=lM2s lab=avss}
C {devices/lab_pin.sym} 620 0 2 0 {name=lM2b lab=avss}
T {matches M1} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=lM3d lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=lM3g lab=y}
C {devices/lab_pin.sym} 20 170 2 0 {name=lM3s lab=pvdd}
C {devices/lab_pin.sym} 20 200 2 0 {name=lM3b lab=pvdd}
T {weak latch, loses to M1 at ss_cold} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 200 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 2 0 {name=lM4d lab=y}
C {devices/lab_pin.sym} 180 200 0 0 {name=lM4g lab=x}
C {devices/lab_pin.sym} 220 170 2 0 {name=lM4s lab=pvdd}
C {devices/lab_pin.sym} 220 200 2 0 {name=lM4b lab=pvdd}
T {matches M3} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MO1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 0 {name=lMO1d lab=out}
C {devices/lab_pin.sym} 380 200 0 0 {name=lMO1g lab=x}
C {devices/lab_pin.sym} 420 230 2 0 {name=lMO1s lab=avss}
C {devices/lab_pin.sym} 420 200 2 0 {name=lMO1b lab=avss}
T {output inverter} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=MO2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 2 0 {name=lMO2d lab=out}
C {devices/lab_pin.sym} 580 200 0 0 {name=lMO2g lab=x}
C {devices/lab_pin.sym} 620 170 2 0 {name=lMO2s lab=pvdd}
C {devices/lab_pin.sym} 620 200 2 0 {name=lMO2b lab=pvdd}
T {drives up to 50 fF of switch gates in 0.3 ns} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MO3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=lMO3d lab=outb}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMO3g lab=y}
C {devices/lab_pin.sym} 20 430 2 0 {name=lMO3s lab=avss}
C {devices/lab_pin.sym} 20 400 2 0 {name=lMO3b lab=avss}
T {output inverter} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 400 0 0 {name=MO4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 2 0 {name=lMO4d lab=outb}
C {devices/lab_pin.sym} 180 400 0 0 {name=lMO4g lab=y}
C {devices/lab_pin.sym} 220 370 2 0 {name=lMO4s lab=pvdd}
C {devices/lab_pin.sym} 220 400 2 0 {name=lMO4b lab=pvdd}
T {matches MO2} 140 450 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 30 0 0 {name=p2 lab=out}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=avdd}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=pvdd}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=avss}
