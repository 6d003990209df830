v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 340 {}
L 4 80 340 -80 340 {}
L 4 -80 340 -80 -20 {}
L 4 -100 0 -80 0 {}
T {dac_p7} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {dac_p6} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {dac_p5} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {dac_p4} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {dac_p3} -75 75 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {dac_p2} -75 95 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {dac_p1} -75 115 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
T {dac_p0} -75 135 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
T {dac_n7} -75 155 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
T {dac_n6} -75 175 0 0 0.15 0.15 {}
L 4 -100 200 -80 200 {}
T {dac_n5} -75 195 0 0 0.15 0.15 {}
L 4 -100 220 -80 220 {}
T {dac_n4} -75 215 0 0 0.15 0.15 {}
L 4 -100 240 -80 240 {}
T {dac_n3} -75 235 0 0 0.15 0.15 {}
L 4 -100 260 -80 260 {}
T {dac_n2} -75 255 0 0 0.15 0.15 {}
L 4 -100 280 -80 280 {}
T {dac_n1} -75 275 0 0 0.15 0.15 {}
L 4 -100 300 -80 300 {}
T {dac_n0} -75 295 0 0 0.15 0.15 {}
L 4 -100 320 -80 320 {}
T {chop} -75 315 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {sum_p} 75 -5 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {sum_n} 75 15 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {va_p} 75 35 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {va_n} 75 55 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {outp} 75 75 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
T {outn} 75 95 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
T {avdd} 75 115 0 1 0.15 0.15 {}
L 4 80 140 100 140 {}
T {vref} 75 135 0 1 0.15 0.15 {}
L 4 80 160 100 160 {}
T {pvdd} 75 155 0 1 0.15 0.15 {}
L 4 80 180 100 180 {}
T {avss} 75 175 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=sum_p dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=sum_n dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=va_p dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=va_n dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=outp dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=outn dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=dac_p7 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=dac_p6 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=dac_p5 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=dac_p4 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=dac_p3 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=dac_p2 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=dac_p1 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=dac_p0 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=dac_n7 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=dac_n6 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=dac_n5 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=dac_n4 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=dac_n3 dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=dac_n2 dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=dac_n1 dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=dac_n0 dir=in}
B 5 -102.5 317.5 -97.5 322.5 {name=chop dir=in}
B 5 97.5 117.5 102.5 122.5 {name=avdd dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=vref dir=inout}
B 5 97.5 157.5 102.5 162.5 {name=pvdd dir=inout}
B 5 97.5 177.5 102.5 182.5 {name=avss dir=inout}
T {@symname} -75 345 0 0 0.2 0.2 {}
T {@name} -75 -40 0 0 0.2 0.2 {}
