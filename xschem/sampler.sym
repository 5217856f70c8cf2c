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
P 4 5 -120 -20 120 -20 120 300 -120 300 -120 -20 {}
T {@symname} 0 305 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
B 5 -162.5 -2.5 -157.5 2.5 {name=vdd dir=inout}
L 4 -160 0 -120 0 {}
T {vdd} -115 -6 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=vss dir=inout}
L 4 -160 20 -120 20 {}
T {vss} -115 14 0 0 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=vinp dir=in}
L 4 -160 40 -120 40 {}
T {vinp} -115 34 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=vinn dir=in}
L 4 -160 60 -120 60 {}
T {vinn} -115 54 0 0 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=inp dir=inout}
L 4 120 0 160 0 {}
T {inp} 115 -6 0 1 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=inn dir=inout}
L 4 120 20 160 20 {}
T {inn} 115 14 0 1 0.2 0.2 {}
B 5 -162.5 77.5 -157.5 82.5 {name=vcm dir=in}
L 4 -160 80 -120 80 {}
T {vcm} -115 74 0 0 0.2 0.2 {}
B 5 -162.5 97.5 -157.5 102.5 {name=str dir=in}
L 4 -160 100 -120 100 {}
T {str} -115 94 0 0 0.2 0.2 {}
B 5 -162.5 117.5 -157.5 122.5 {name=str_b dir=in}
L 4 -160 120 -120 120 {}
T {str_b} -115 114 0 0 0.2 0.2 {}
B 5 -162.5 137.5 -157.5 142.5 {name=crs dir=in}
L 4 -160 140 -120 140 {}
T {crs} -115 134 0 0 0.2 0.2 {}
B 5 -162.5 157.5 -157.5 162.5 {name=crs_b dir=in}
L 4 -160 160 -120 160 {}
T {crs_b} -115 154 0 0 0.2 0.2 {}
B 5 -162.5 177.5 -157.5 182.5 {name=sh dir=in}
L 4 -160 180 -120 180 {}
T {sh} -115 174 0 0 0.2 0.2 {}
B 5 -162.5 197.5 -157.5 202.5 {name=sh_b dir=in}
L 4 -160 200 -120 200 {}
T {sh_b} -115 194 0 0 0.2 0.2 {}
B 5 -162.5 217.5 -157.5 222.5 {name=shz dir=in}
L 4 -160 220 -120 220 {}
T {shz} -115 214 0 0 0.2 0.2 {}
B 5 -162.5 237.5 -157.5 242.5 {name=shz_b dir=in}
L 4 -160 240 -120 240 {}
T {shz_b} -115 234 0 0 0.2 0.2 {}
B 5 -162.5 257.5 -157.5 262.5 {name=rst dir=in}
L 4 -160 260 -120 260 {}
T {rst} -115 254 0 0 0.2 0.2 {}
B 5 -162.5 277.5 -157.5 282.5 {name=rst_b dir=in}
L 4 -160 280 -120 280 {}
T {rst_b} -115 274 0 0 0.2 0.2 {}
