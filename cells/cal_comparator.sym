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
L 4 80 -20 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -20 {}
L 4 -100 0 -80 0 {}
T {in_p} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {in_n} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {cal_en} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {clk} -75 55 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {ramp_p} 75 -5 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {ramp_n} 75 15 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {th_p} 75 35 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {th_n} 75 55 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {out} 75 75 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
T {avdd} 75 95 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
T {avss} 75 115 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in_p dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=in_n dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ramp_p dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ramp_n dir=out}
B 5 97.5 37.5 102.5 42.5 {name=th_p dir=out}
B 5 97.5 57.5 102.5 62.5 {name=th_n dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=cal_en dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=clk dir=in}
B 5 97.5 77.5 102.5 82.5 {name=out dir=out}
B 5 97.5 97.5 102.5 102.5 {name=avdd dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=avss dir=inout}
T {@symname} -75 145 0 0 0.2 0.2 {}
T {@name} -75 -40 0 0 0.2 0.2 {}
