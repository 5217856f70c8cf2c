v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -170 0 0 {name=p7 lab=vss}
C {devices/ipin.sym} 0 -100 0 0 {name=p8 lab=ph}
C {devices/ipin.sym} 0 -60 0 0 {name=p9 lab=sel}
C {devices/opin.sym} 500 -100 0 0 {name=p10 lab=out}
C {devices/opin.sym} 500 -60 0 0 {name=p11 lab=out_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 120 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 60 -20 0 0 {name=l13 lab=ph}
C {devices/lab_pin.sym} 60 20 0 0 {name=l14 lab=sel}
C {devices/lab_pin.sym} 180 0 0 1 {name=l15 lab=out_b}
T {drives out_b and x2, edges < 0.35 ns into 20 fF at slow_cold} 90 50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 260 0 0 0 {name=l18 lab=out_b}
C {devices/lab_pin.sym} 340 0 0 1 {name=l19 lab=out}
T {one gate of skew between out and out_b} 270 50 0 0 0.15 0.15 {}
T {out = ph and sel, out_b = not out} 0 -260 0 0 0.3 0.3 {}
