v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -470 0 0 {name=p7 lab=vss}
C {devices/ipin.sym} 0 -440 0 0 {name=p8 lab=vin}
C {devices/ipin.sym} 0 -410 0 0 {name=p9 lab=vref}
C {devices/ipin.sym} 0 -380 0 0 {name=p10 lab=clk}
C {devices/ipin.sym} 0 -350 0 0 {name=p11 lab=swap}
C {devices/ipin.sym} 0 -320 0 0 {name=p12 lab=swap_b}
C {devices/opin.sym} 0 -290 0 0 {name=p13 lab=dec}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MS1N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l15 lab=vin}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l16 lab=swap_b}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l17 lab=pos}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l18 lab=vss}
T {NMOS side, weak near 0.85 V} 230 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -20 0 0 {name=MS1P
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
C {devices/lab_pin.sym} 220 10 0 1 {name=l21 lab=vin}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l22 lab=swap}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l23 lab=pos}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l24 lab=vdd}
T {PMOS side carries the 0.8 V inputs} 230 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -150 0 0 {name=MS2N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l27 lab=vref}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l28 lab=swap}
C {devices/lab_pin.sym} 440 -120 0 1 {name=l29 lab=pos}
C {devices/lab_pin.sym} 440 -150 0 1 {name=l30 lab=vss}
T {NMOS side, weak near 0.85 V} 450 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -20 0 0 {name=MS2P
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
C {devices/lab_pin.sym} 440 10 0 1 {name=l33 lab=vref}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l34 lab=swap_b}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l35 lab=pos}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l36 lab=vdd}
T {PMOS side carries the 0.8 V inputs} 450 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -150 0 0 {name=MS3N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l39 lab=vref}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l40 lab=swap_b}
C {devices/lab_pin.sym} 660 -120 0 1 {name=l41 lab=neg}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l42 lab=vss}
T {NMOS side, weak near 0.85 V} 670 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -20 0 0 {name=MS3P
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
C {devices/lab_pin.sym} 660 10 0 1 {name=l45 lab=vref}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l46 lab=swap}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l47 lab=neg}
C {devices/lab_pin.sym} 660 -20 0 1 {name=l48 lab=vdd}
T {PMOS side carries the 0.8 V inputs} 670 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -150 0 0 {name=MS4N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 880 -180 0 1 {name=l51 lab=vin}
C {devices/lab_pin.sym} 840 -150 0 0 {name=l52 lab=swap}
C {devices/lab_pin.sym} 880 -120 0 1 {name=l53 lab=neg}
C {devices/lab_pin.sym} 880 -150 0 1 {name=l54 lab=vss}
T {NMOS side, weak near 0.85 V} 890 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -20 0 0 {name=MS4P
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
C {devices/lab_pin.sym} 880 10 0 1 {name=l57 lab=vin}
C {devices/lab_pin.sym} 840 -20 0 0 {name=l58 lab=swap_b}
C {devices/lab_pin.sym} 880 -50 0 1 {name=l59 lab=neg}
C {devices/lab_pin.sym} 880 -20 0 1 {name=l60 lab=vdd}
T {PMOS side carries the 0.8 V inputs} 890 20 0 0 0.15 0.15 {}
T {swap = 0: pos = vin, neg = vref. swap = 1: pos = vref, neg = vin} 200 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1550 -450 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1510 -450 0 0 {name=l64 lab=clk}
C {devices/lab_pin.sym} 1590 -450 0 1 {name=l65 lab=clk_d}
T {local clock for the tail and the four resets} 1520 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=M0
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 520 470 0 1 {name=l68 lab=tail}
C {devices/lab_pin.sym} 480 500 0 0 {name=l69 lab=clk_d}
C {devices/lab_pin.sym} 520 530 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 520 500 0 1 {name=l71 lab=vss}
T {weak tail: low overdrive on M1, M2 for gain, less kickback} 530 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=M1
l=2u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=10.92p ad=9.12p ps=63.64u pd=51.04u"}
C {devices/lab_pin.sym} 320 320 0 1 {name=l74 lab=drain_p}
C {devices/lab_pin.sym} 280 350 0 0 {name=l75 lab=pos}
C {devices/lab_pin.sym} 320 380 0 1 {name=l76 lab=tail}
C {devices/lab_pin.sym} 320 350 0 1 {name=l77 lab=vss}
T {96 um2: 0.56 mV sigma for the pair} 330 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=M2
l=2u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=10.92p ad=9.12p ps=63.64u pd=51.04u"}
C {devices/lab_pin.sym} 720 320 0 1 {name=l80 lab=drain_n}
C {devices/lab_pin.sym} 680 350 0 0 {name=l81 lab=neg}
C {devices/lab_pin.sym} 720 380 0 1 {name=l82 lab=tail}
C {devices/lab_pin.sym} 720 350 0 1 {name=l83 lab=vss}
T {own instance, independent mismatch draw} 730 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M3
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
C {devices/lab_pin.sym} 320 170 0 1 {name=l86 lab=latch_n}
C {devices/lab_pin.sym} 280 200 0 0 {name=l87 lab=latch_p}
C {devices/lab_pin.sym} 320 230 0 1 {name=l88 lab=drain_p}
C {devices/lab_pin.sym} 320 200 0 1 {name=l89 lab=vss}
T {4 um2, own instance} 330 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M4
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
C {devices/lab_pin.sym} 720 170 0 1 {name=l92 lab=latch_p}
C {devices/lab_pin.sym} 680 200 0 0 {name=l93 lab=latch_n}
C {devices/lab_pin.sym} 720 230 0 1 {name=l94 lab=drain_n}
C {devices/lab_pin.sym} 720 200 0 1 {name=l95 lab=vss}
T {4 um2, own instance} 730 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=M5
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
C {devices/lab_pin.sym} 320 90 0 1 {name=l98 lab=latch_n}
C {devices/lab_pin.sym} 280 60 0 0 {name=l99 lab=latch_p}
C {devices/lab_pin.sym} 320 30 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 320 60 0 1 {name=l101 lab=vdd}
T {4 um2, own instance} 330 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=M6
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
C {devices/lab_pin.sym} 720 90 0 1 {name=l104 lab=latch_p}
C {devices/lab_pin.sym} 680 60 0 0 {name=l105 lab=latch_n}
C {devices/lab_pin.sym} 720 30 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 720 60 0 1 {name=l107 lab=vdd}
T {4 um2, own instance} 730 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 60 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 170 90 0 1 {name=l110 lab=latch_n}
C {devices/lab_pin.sym} 130 60 0 0 {name=l111 lab=clk_d}
C {devices/lab_pin.sym} 170 30 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 170 60 0 1 {name=l113 lab=vdd}
T {reset} 180 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 60 0 0 {name=M8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 870 90 0 1 {name=l116 lab=latch_p}
C {devices/lab_pin.sym} 830 60 0 0 {name=l117 lab=clk_d}
C {devices/lab_pin.sym} 870 30 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 870 60 0 1 {name=l119 lab=vdd}
T {reset} 880 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 250 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 170 280 0 1 {name=l122 lab=drain_p}
C {devices/lab_pin.sym} 130 250 0 0 {name=l123 lab=clk_d}
C {devices/lab_pin.sym} 170 220 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 170 250 0 1 {name=l125 lab=vdd}
T {reset} 180 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 250 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 870 280 0 1 {name=l128 lab=drain_n}
C {devices/lab_pin.sym} 830 250 0 0 {name=l129 lab=clk_d}
C {devices/lab_pin.sym} 870 220 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 870 250 0 1 {name=l131 lab=vdd}
T {reset} 880 290 0 0 0.15 0.15 {}
T {latch_p stays high when pos > neg} 150 -80 0 0 0.2 0.2 {}
T {vin and vref need similar source impedance. The pair kicks both inputs by about 0.1 V at 5 kOhm,} 150 600 0 0 0.2 0.2 {}
T {and an imbalance turns that into a differential error that the swapped strobe does not cancel.} 150 625 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l137 lab=latch_n}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l138 lab=hit_p}
T {equal load on both latch nodes} 1070 50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 150 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l141 lab=latch_p}
C {devices/lab_pin.sym} 1140 150 0 1 {name=l142 lab=hit_n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1300 -60 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1240 -80 0 0 {name=l144 lab=hit_p}
C {devices/lab_pin.sym} 1240 -40 0 0 {name=l145 lab=swap_b}
C {devices/lab_pin.sym} 1360 -60 0 1 {name=l146 lab=set_p}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1300 60 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1240 40 0 0 {name=l148 lab=hit_n}
C {devices/lab_pin.sym} 1240 80 0 0 {name=l149 lab=swap}
C {devices/lab_pin.sym} 1360 60 0 1 {name=l150 lab=set_n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1300 200 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1240 180 0 0 {name=l152 lab=hit_n}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l153 lab=swap_b}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l154 lab=reset_n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1300 320 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l156 lab=hit_p}
C {devices/lab_pin.sym} 1240 340 0 0 {name=l157 lab=swap}
C {devices/lab_pin.sym} 1360 320 0 1 {name=l158 lab=reset_p}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1550 0 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1490 -40 0 0 {name=l160 lab=set_p}
C {devices/lab_pin.sym} 1490 0 0 0 {name=l161 lab=set_n}
C {devices/lab_pin.sym} 1490 40 0 0 {name=l162 lab=hold_b}
C {devices/lab_pin.sym} 1610 0 0 1 {name=l163 lab=hold}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1550 250 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1490 210 0 0 {name=l165 lab=reset_n}
C {devices/lab_pin.sym} 1490 250 0 0 {name=l166 lab=reset_p}
C {devices/lab_pin.sym} 1490 290 0 0 {name=l167 lab=hold}
C {devices/lab_pin.sym} 1610 250 0 1 {name=l168 lab=hold_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1750 250 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1710 250 0 0 {name=l170 lab=hold_b}
C {devices/lab_pin.sym} 1790 250 0 1 {name=l171 lab=dec}
T {Both latch nodes sit high in reset, so every NAND2 gives 1 and the SR latch holds,} 1100 -200 0 0 0.2 0.2 {}
T {whatever swap and swap_b do while clk is low. The latch stores the un-swapped result.} 1100 -175 0 0 0.2 0.2 {}
