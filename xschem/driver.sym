v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout}
L 7 -100 -30 -80 -30 {}
T {vdd} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout}
L 7 -100 -10 -80 -10 {}
T {vss} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ph dir=in}
L 7 -100 10 -80 10 {}
T {ph} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=sel dir=in}
L 7 -100 30 -80 30 {}
T {sel} -75 26 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=out}
L 7 80 -30 100 -30 {}
T {out} 75 -34 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=out_b dir=out}
L 7 80 -10 100 -10 {}
T {out_b} 75 -14 0 1 0.2 0.2 {}
T {@symname} -75 -70 0 0 0.2 0.2 {}
T {@name} -75 55 0 0 0.2 0.2 {}
