v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 100 {}
L 4 70 100 -70 100 {}
L 4 -70 100 -70 -80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -30 -70 -30 {}
L 4 70 -60 90 -60 {}
L 4 70 -30 90 -30 {}
L 4 70 0 90 0 {}
L 4 70 30 90 30 {}
L 4 -90 0 -70 0 {}
L 4 -90 30 -70 30 {}
L 4 -90 60 -70 60 {}
L 4 -90 90 -70 90 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 0 100 0 120 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=sum_p dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=sum_n dir=inout}
B 5 87.5 -62.5 92.5 -57.5 {name=va_p dir=out}
B 5 87.5 -32.5 92.5 -27.5 {name=va_n dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=vcm dir=out}
B 5 87.5 27.5 92.5 32.5 {name=cmfb_out dir=out}
B 5 -92.5 -2.5 -87.5 2.5 {name=cmfb_in dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=sum_reset dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=va_reset dir=in}
B 5 -92.5 87.5 -87.5 92.5 {name=ib dir=in}
B 5 -22.5 -102.5 -17.5 -97.5 {name=avdd dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=pvdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=avss dir=inout}
T {@symname} 0 50 0 0 0.2 0.2 {}
T {@name} 0 75 0 0 0.2 0.2 {}
T {sum_p} -65 -65 0 0 0.15 0.15 {}
T {sum_n} -65 -35 0 0 0.15 0.15 {}
T {va_p} 65 -65 0 1 0.15 0.15 {}
T {va_n} 65 -35 0 1 0.15 0.15 {}
T {vcm} 65 -5 0 1 0.15 0.15 {}
T {cmfb_out} 65 25 0 1 0.15 0.15 {}
T {cmfb_in} -65 -5 0 0 0.15 0.15 {}
T {sum_reset} -65 25 0 0 0.15 0.15 {}
T {va_reset} -65 55 0 0 0.15 0.15 {}
T {ib} -65 85 0 0 0.15 0.15 {}
T {avdd} -30 -75 0 0 0.15 0.15 {}
T {pvdd} 10 -75 0 0 0.15 0.15 {}
T {avss} 5 80 0 0 0.15 0.15 {}
