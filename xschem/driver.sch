v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -20 0 0 {name=p3 lab=ph}
C {devices/ipin.sym} 0 20 0 0 {name=p4 lab=sel}
C {devices/opin.sym} 480 0 0 0 {name=p5 lab=out}
C {devices/opin.sym} 480 80 0 0 {name=p6 lab=out_b}
N 0 -20 100 -20 {}
N 0 20 100 20 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 160 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
N 220 0 260 0 {}
N 260 0 340 0 {}
N 260 0 260 80 {}
N 260 80 480 80 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 380 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
N 420 0 480 0 {}
T {nand2_2 and inv_2: the lines of the L = 0.3 to 0.4 um switches (select line of one cell,} 60 120 0 0 0.2 0.2 {}
T {phi1 to all flush switches, 30 to 40 fF of wire) switch in under 0.5 ns at slow_cold} 60 140 0 0 0.2 0.2 {}
T {out lags out_b by one inverter} 300 -60 0 0 0.2 0.2 {}
