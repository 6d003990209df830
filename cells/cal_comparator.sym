v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 70 -40 90 -40 {}
L 4 70 -20 90 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
L 4 70 40 90 40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=in_p dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=in_n dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=ramp_p dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=ramp_n dir=out}
B 5 -92.5 -2.5 -87.5 2.5 {name=cal_en dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=clk dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=out dir=out}
B 5 87.5 17.5 92.5 22.5 {name=avdd dir=inout}
B 5 87.5 37.5 92.5 42.5 {name=avss dir=inout}
T {in_p} -65 -45 0 0 0.15 0.15 {}
T {in_n} -65 -25 0 0 0.15 0.15 {}
T {ramp_p} 65 -45 0 1 0.15 0.15 {}
T {ramp_n} 65 -25 0 1 0.15 0.15 {}
T {cal_en} -65 -5 0 0 0.15 0.15 {}
T {clk} -65 15 0 0 0.15 0.15 {}
T {out} 65 -5 0 1 0.15 0.15 {}
T {avdd} 65 15 0 1 0.15 0.15 {}
T {avss} 65 35 0 1 0.15 0.15 {}
T {@symname} -65 65 0 0 0.2 0.2 {}
T {@name} -65 -85 0 0 0.2 0.2 {}
