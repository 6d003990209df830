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
T {va_p} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {va_n} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {ramp_p} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {ramp_n} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {th_p} -75 75 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {th_n} -75 95 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {cmfb_in} -75 115 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
T {vcm} -75 135 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
T {och_a} -75 155 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
T {och_b} -75 175 0 0 0.15 0.15 {}
L 4 -100 200 -80 200 {}
T {ramp_en} -75 195 0 0 0.15 0.15 {}
L 4 -100 220 -80 220 {}
T {int_reset} -75 215 0 0 0.15 0.15 {}
L 4 -100 240 -80 240 {}
T {int_preset} -75 235 0 0 0.15 0.15 {}
L 4 -100 260 -80 260 {}
T {bank3} -75 255 0 0 0.15 0.15 {}
L 4 -100 280 -80 280 {}
T {bank2} -75 275 0 0 0.15 0.15 {}
L 4 -100 300 -80 300 {}
T {bank1} -75 295 0 0 0.15 0.15 {}
L 4 -100 320 -80 320 {}
T {bank0} -75 315 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {amp_p} 75 -5 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {amp_n} 75 15 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {vint_p} 75 35 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {vint_n} 75 55 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {cmfb_out} 75 75 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
T {ib} 75 95 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
T {avdd} 75 115 0 1 0.15 0.15 {}
L 4 80 140 100 140 {}
T {pvdd} 75 135 0 1 0.15 0.15 {}
L 4 80 160 100 160 {}
T {avss} 75 155 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=va_p dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=va_n dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ramp_p dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ramp_n dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=th_p dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=th_n dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=amp_p dir=out}
B 5 97.5 17.5 102.5 22.5 {name=amp_n dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vint_p dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vint_n dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=cmfb_out dir=out}
B 5 -102.5 117.5 -97.5 122.5 {name=cmfb_in dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=vcm dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=och_a dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=och_b dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=ramp_en dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=int_reset dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=int_preset dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=bank3 dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=bank2 dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=bank1 dir=in}
B 5 -102.5 317.5 -97.5 322.5 {name=bank0 dir=in}
B 5 97.5 97.5 102.5 102.5 {name=ib dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=avdd dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=pvdd dir=inout}
B 5 97.5 157.5 102.5 162.5 {name=avss dir=inout}
T {@symname} -75 345 0 0 0.2 0.2 {}
T {@name} -75 -40 0 0 0.2 0.2 {}
