v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 200 -120 200 -120 -20 {}
T {@symname} 0 205 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
B 5 -162.5 -2.5 -157.5 2.5 {name=vdd dir=inout}
L 4 -160 0 -120 0 {}
T {vdd} -115 -6 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=vss dir=inout}
L 4 -160 20 -120 20 {}
T {vss} -115 14 0 0 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=inp dir=inout}
L 4 -160 40 -120 40 {}
T {inp} -115 34 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=inn dir=inout}
L 4 -160 60 -120 60 {}
T {inn} -115 54 0 0 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=outp dir=inout}
L 4 120 0 160 0 {}
T {outp} 115 -6 0 1 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=outn dir=inout}
L 4 120 20 160 20 {}
T {outn} 115 14 0 1 0.2 0.2 {}
B 5 -162.5 77.5 -157.5 82.5 {name=seln dir=in}
L 4 -160 80 -120 80 {}
T {seln} -115 74 0 0 0.2 0.2 {}
B 5 -162.5 97.5 -157.5 102.5 {name=seln_b dir=in}
L 4 -160 100 -120 100 {}
T {seln_b} -115 94 0 0 0.2 0.2 {}
B 5 -162.5 117.5 -157.5 122.5 {name=sels dir=in}
L 4 -160 120 -120 120 {}
T {sels} -115 114 0 0 0.2 0.2 {}
B 5 -162.5 137.5 -157.5 142.5 {name=sels_b dir=in}
L 4 -160 140 -120 140 {}
T {sels_b} -115 134 0 0 0.2 0.2 {}
B 5 -162.5 157.5 -157.5 162.5 {name=clr dir=in}
L 4 -160 160 -120 160 {}
T {clr} -115 154 0 0 0.2 0.2 {}
B 5 -162.5 177.5 -157.5 182.5 {name=clr_b dir=in}
L 4 -160 180 -120 180 {}
T {clr_b} -115 174 0 0 0.2 0.2 {}
