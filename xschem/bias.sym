v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vdd dir=inout}
L 7 -100 -20 -80 -20 {}
T {vdd} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
L 7 -100 0 -80 0 {}
T {vss} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=inout}
L 7 -100 20 -80 20 {}
T {ibias} -75 16 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=iota dir=inout}
L 7 80 -20 100 -20 {}
T {iota} 75 -24 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vcm dir=out}
L 7 80 0 100 0 {}
T {vcm} 75 -4 0 1 0.2 0.2 {}
T {@symname} -75 -60 0 0 0.2 0.2 {}
T {@name} -75 45 0 0 0.2 0.2 {}
