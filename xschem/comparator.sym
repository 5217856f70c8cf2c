v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
L 7 -100 -60 -80 -60 {}
T {vdd} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
L 7 -100 -40 -80 -40 {}
T {vss} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vin dir=in}
L 7 -100 -20 -80 -20 {}
T {vin} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=in}
L 7 -100 0 -80 0 {}
T {vref} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in}
L 7 -100 20 -80 20 {}
T {clk} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=swap dir=in}
L 7 -100 40 -80 40 {}
T {swap} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=swap_b dir=in}
L 7 -100 60 -80 60 {}
T {swap_b} -75 56 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=dec dir=out}
L 7 80 -60 100 -60 {}
T {dec} 75 -64 0 1 0.2 0.2 {}
T {@symname} -75 -100 0 0 0.2 0.2 {}
T {@name} -75 85 0 0 0.2 0.2 {}
