v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -270 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} 0 -200 0 0 {name=p8 lab=ibias}
C {devices/iopin.sym} 0 -170 0 0 {name=p9 lab=iota}
C {devices/opin.sym} 0 -140 0 0 {name=p10 lab=vcm}
T {No self-bias loop: the bench current sets every node, so no start-up circuit is needed.} -20 -400 0 0 0.25 0.25 {}
T {Self-cascode mirror, 1:1: M3 and M4 hold the drains of M1 and M2 at the same voltage.} -20 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M3
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l16 lab=mirror_in}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l17 lab=vss}
T {W/L 8x M1, so M1 sits at VDS about 0.2 V} 230 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=M1
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 220 20 0 1 {name=l20 lab=mirror_in}
C {devices/lab_pin.sym} 180 50 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 220 80 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 220 50 0 1 {name=l23 lab=vss}
T {32 um2, strong inversion: about 1 % sigma copy error} 230 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -100 0 0 {name=M4
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
C {devices/lab_pin.sym} 470 -130 0 1 {name=l26 lab=iota}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l28 lab=mirror_out}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l29 lab=vss}
T {copy of M3, iota compliance down to about 0.3 V} 480 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 50 0 0 {name=M2
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 470 20 0 1 {name=l32 lab=mirror_out}
C {devices/lab_pin.sym} 430 50 0 0 {name=l33 lab=ibias}
C {devices/lab_pin.sym} 470 80 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 470 50 0 1 {name=l35 lab=vss}
T {copy of M1, 10 uA out of the OTA diode} 480 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 750 -100 0 0 {name=R1
w=1e-6
l=78.7e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {devices/lab_pin.sym} 750 -130 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 750 -70 0 0 {name=l39 lab=vcm}
T {0.55 of the string: 5.7 uA at typ, 9.5 uA at fast_hot} 780 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 750 50 0 0 {name=R2
w=1e-6
l=64.37e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {devices/lab_pin.sym} 750 20 0 0 {name=l42 lab=vcm}
C {devices/lab_pin.sym} 750 80 0 0 {name=l43 lab=vss}
T {0.45 of the string: vcm = 0.45 vdd} 780 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 950 -20 0 0 {name=C1
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 950 -50 0 0 {name=l46 lab=vcm}
C {devices/lab_pin.sym} 950 10 0 0 {name=l47 lab=vss}
T {2 pF: 52 kOhm Thevenin, tau 0.1 us at typ} 980 20 0 0 0.15 0.15 {}
