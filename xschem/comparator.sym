v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vdd dir=inout}
L 7 -100 -100 -80 -100 {}
T {vdd} -75 -104 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vss dir=inout}
L 7 -100 -80 -80 -80 {}
T {vss} -75 -84 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=outp dir=in}
L 7 -100 -60 -80 -60 {}
T {outp} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=outn dir=in}
L 7 -100 -40 -80 -40 {}
T {outn} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vref dir=in}
L 7 -100 -20 -80 -20 {}
T {vref} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=in}
L 7 -100 0 -80 0 {}
T {vcm} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=track dir=in}
L 7 -100 20 -80 20 {}
T {track} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=track_b dir=in}
L 7 -100 40 -80 40 {}
T {track_b} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=clk dir=in}
L 7 -100 60 -80 60 {}
T {clk} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=swap dir=in}
L 7 -100 80 -80 80 {}
T {swap} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=swap_b dir=in}
L 7 -100 100 -80 100 {}
T {swap_b} -75 96 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=dec dir=out}
L 7 80 0 100 0 {}
T {dec} 75 -4 0 1 0.2 0.2 {}
T {@symname} -75 -140 0 0 0.2 0.2 {}
T {@name} -75 125 0 0 0.2 0.2 {}
