v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {No self-bias loop: the bench current sets every node, so no start-up circuit is needed.} -20 -420 0 0 0.25 0.25 {}
T {Self-cascode mirror, 1:1: M3 and M4 hold the drains of M1 and M2 at the same voltage.} -20 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
T {W/L 8x M1, so M1 sits at VDS about 0.2 V} 230 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=M1 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
T {32 um2, strong inversion: about 1 % sigma copy error} 230 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -100 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
T {copy of M3, iota compliance down to about 0.3 V} 480 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 50 0 0 {name=M2 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
T {copy of M1, 10 uA out of the OTA diode} 480 85 0 0 0.2 0.2 {}
N 220 -70 220 20 {}
N 470 -70 470 20 {}
C {devices/lab_pin.sym} 220 20 0 0 {name=l1 sig_type=std_logic lab=mirror_in}
C {devices/lab_pin.sym} 470 20 0 0 {name=l2 sig_type=std_logic lab=mirror_out}
N 220 -130 220 -170 {}
N 220 -170 220 -220 {}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l3 sig_type=std_logic lab=ibias}
N 220 -170 140 -170 {}
N 140 -170 140 -100 {}
N 140 -100 180 -100 {}
N 140 -100 140 50 {}
N 140 50 180 50 {}
N 220 -170 400 -170 {}
N 400 -170 400 -100 {}
N 400 -100 430 -100 {}
N 400 -100 400 50 {}
N 400 50 430 50 {}
N 470 -130 470 -220 {}
C {devices/lab_pin.sym} 470 -220 0 1 {name=l4 sig_type=std_logic lab=iota}
C {devices/lab_pin.sym} 220 50 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 750 -100 0 0 {name=R1
w=1e-6
l=71.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {half of the string: 5.7 uA at typ, 9.5 uA at fast_hot} 770 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 750 50 0 0 {name=R2
w=1e-6
l=71.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {equal to R1, so vcm = VDD/2} 770 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 50 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF: 52 kOhm Thevenin, tau 0.1 us at typ} 970 55 0 0 0.2 0.2 {}
N 750 -130 750 -220 {}
C {devices/lab_pin.sym} 750 -220 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 750 -70 750 -20 {}
N 750 -20 750 20 {}
N 750 -20 950 -20 {}
N 950 -20 950 20 {}
N 950 -20 1050 -20 {}
C {devices/lab_pin.sym} 1050 -20 0 0 {name=l10 sig_type=std_logic lab=vcm}
N 220 80 220 150 {}
N 470 80 470 150 {}
N 750 80 750 150 {}
N 950 80 950 150 {}
N 220 150 470 150 {}
N 470 150 750 150 {}
N 750 150 950 150 {}
C {devices/lab_pin.sym} 220 150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -200 -300 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 -270 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -200 -240 0 0 {name=p2 lab=ibias}
C {devices/iopin.sym} -200 -210 0 0 {name=p3 lab=iota}
C {devices/opin.sym} -200 -180 0 0 {name=p4 lab=vcm}
