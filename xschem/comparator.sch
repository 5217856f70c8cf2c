v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} -1300 -330 2 0 {name=CSp1
model=cap_cmim
w=5.4e-6
l=5.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1240 -330 2 0 {name=CSp2
model=cap_cmim
w=5.4e-6
l=5.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1120 -330 2 0 {name=CRp1
model=cap_cmim
w=5.4e-6
l=5.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1060 -330 2 0 {name=CRp2
model=cap_cmim
w=5.4e-6
l=5.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1000 -330 2 0 {name=CRp3
model=cap_cmim
w=5.4e-6
l=5.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -940 -330 2 0 {name=CRp4
model=cap_cmim
w=5.4e-6
l=5.4e-6
m=1
spiceprefix=X}
C {devices/ipin.sym} -1400 -360 0 0 {name=p1 lab=outp}
N -1400 -360 -1300 -360 {}
N -1300 -360 -1240 -360 {}
N -1120 -360 -1060 -360 {}
N -1060 -360 -1000 -360 {}
N -1000 -360 -940 -360 {}
N -940 -360 -880 -360 {}
N -880 -360 -880 -490 {}
C {devices/lab_wire.sym} -880 -360 0 0 {name=w1 sig_type=std_logic lab=rdp}
N -1300 -300 -1240 -300 {}
N -1240 -300 -1120 -300 {}
N -1120 -300 -1060 -300 {}
N -1060 -300 -1000 -300 {}
N -1000 -300 -940 -300 {}
N -940 -300 -780 -300 {}
N -780 -300 -520 -300 {}
N -520 -300 -400 -300 {}
C {devices/lab_wire.sym} -700 -300 0 0 {name=w2 sig_type=std_logic lab=np}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -270 0 0 {name=MRp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} -820 -270 0 0 {name=l1 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} -780 -270 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -520 0 0 {name=MTp1N
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -520 0 1 {name=MTp1P
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
N -980 -550 -940 -550 {}
N -980 -490 -940 -490 {}
C {devices/lab_pin.sym} -980 -550 0 0 {name=l3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -1020 -520 0 0 {name=l4 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} -900 -520 0 1 {name=l5 sig_type=std_logic lab=td_b}
C {devices/lab_pin.sym} -980 -520 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -940 -520 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -520 0 0 {name=MTp2N
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -520 0 1 {name=MTp2P
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
N -780 -550 -740 -550 {}
N -780 -490 -740 -490 {}
C {devices/lab_pin.sym} -780 -550 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -820 -520 0 0 {name=l9 sig_type=std_logic lab=td_b}
C {devices/lab_pin.sym} -700 -520 0 1 {name=l10 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} -780 -520 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -740 -520 0 0 {name=l12 sig_type=std_logic lab=vdd}
N -980 -490 -940 -490 {}
N -940 -490 -880 -490 {}
N -880 -490 -780 -490 {}
N -780 -490 -740 -490 {}
C {sg13g2_pr/cap_cmim.sym} -1300 330 0 0 {name=CSn1
model=cap_cmim
w=5.4e-6
l=5.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1240 330 0 0 {name=CSn2
model=cap_cmim
w=5.4e-6
l=5.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1120 330 0 0 {name=CRn1
model=cap_cmim
w=5.4e-6
l=5.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1060 330 0 0 {name=CRn2
model=cap_cmim
w=5.4e-6
l=5.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1000 330 0 0 {name=CRn3
model=cap_cmim
w=5.4e-6
l=5.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -940 330 0 0 {name=CRn4
model=cap_cmim
w=5.4e-6
l=5.4e-6
m=1
spiceprefix=X}
C {devices/ipin.sym} -1400 360 0 0 {name=p2 lab=outn}
N -1400 360 -1300 360 {}
N -1300 360 -1240 360 {}
N -1120 360 -1060 360 {}
N -1060 360 -1000 360 {}
N -1000 360 -940 360 {}
N -940 360 -880 360 {}
N -880 360 -880 490 {}
C {devices/lab_wire.sym} -880 360 0 0 {name=w3 sig_type=std_logic lab=rdn}
N -1300 300 -1240 300 {}
N -1240 300 -1120 300 {}
N -1120 300 -1060 300 {}
N -1060 300 -1000 300 {}
N -1000 300 -940 300 {}
N -940 300 -780 300 {}
N -780 300 -520 300 {}
N -520 300 -400 300 {}
C {devices/lab_wire.sym} -700 300 0 0 {name=w4 sig_type=std_logic lab=nn}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 270 2 1 {name=MRn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} -820 270 0 0 {name=l17 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} -780 270 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 520 2 1 {name=MTn1N
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 520 2 0 {name=MTn1P
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
N -980 550 -940 550 {}
N -980 490 -940 490 {}
C {devices/lab_pin.sym} -980 550 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -1020 520 0 0 {name=l20 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} -900 520 0 1 {name=l21 sig_type=std_logic lab=td_b}
C {devices/lab_pin.sym} -980 520 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -940 520 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 520 2 1 {name=MTn2N
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 520 2 0 {name=MTn2P
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
N -780 550 -740 550 {}
N -780 490 -740 490 {}
C {devices/lab_pin.sym} -780 550 0 0 {name=l24 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -820 520 0 0 {name=l25 sig_type=std_logic lab=td_b}
C {devices/lab_pin.sym} -700 520 0 1 {name=l26 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} -780 520 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -740 520 0 0 {name=l28 sig_type=std_logic lab=vdd}
N -980 490 -940 490 {}
N -940 490 -880 490 {}
N -880 490 -780 490 {}
N -780 490 -740 490 {}
T {Cs 2 units a side, 89 fF: keeps the load on outp and outn under 100 fF} -1320 -490 0 0 0.15 0.15 {}
T {Cr 4 units a side, twice Cs: threshold at 4 (vref - vcm)} -1320 -470 0 0 0.15 0.15 {}
T {top plates on np and nn, bottom plates driven} -1320 -450 0 0 0.15 0.15 {}
T {TGs N 2/0.3, P 4/0.3: under 7.6 kOhm from 0.1 to 1.1 V at slow_cold, where 4/0.13} -1000 -660 0 0 0.15 0.15 {}
T {left vcm = vdd/2 in the dead zone of both types} -1000 -640 0 0 0.15 0.15 {}
T {reset 0.3/0.13: between the flip and the read the preamp is overdriven, an falls near vss} -760 -215 0 0 0.15 0.15 {}
T {and 1/0.13 leaked enough from nn to move the fast_hot threshold by 1.2 mV} -760 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -780 -240 0 1 {name=l33 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -780 240 0 1 {name=l34 sig_type=std_logic lab=an}
T {np and nn reset from ap and an: while track is high the preamp closes a loop of gain 5} -1160 110 0 0 0.15 0.15 {}
T {around itself, so np - nn stores its offset and about 1/6 of it is left at the compare.} -1160 130 0 0 0.15 0.15 {}
T {It also sets np and nn near 0.27 V, where the PMOS pair has its gates low enough.} -1160 150 0 0 0.15 0.15 {}
N -240 -270 -120 -270 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -270 0 0 {name=MA1
l=1u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.36p ad=4.56p ps=38.12u pd=25.52u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -270 0 1 {name=MA2
l=1u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.36p ad=4.56p ps=38.12u pd=25.52u"}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -270 0 0 {name=l37 sig_type=std_logic lab=vdd}
N 120 -270 140 -270 {}
C {devices/lab_pin.sym} 140 -270 0 1 {name=l38 sig_type=std_logic lab=nn}
N -80 -300 0 -300 {}
N 0 -300 80 -300 {}
C {devices/lab_wire.sym} -80 -300 0 0 {name=w8 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -370 0 1 {name=MA0
l=1u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.88p ad=2.88p ps=17.44u pd=17.44u"}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l40 sig_type=std_logic lab=vdd}
N 0 -340 0 -300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -370 0 0 {name=MB
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 200 -370 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 40 -370 160 -370 {}
C {devices/lab_wire.sym} 40 -370 0 0 {name=w9 sig_type=std_logic lab=pbias}
N 160 -370 160 -340 {}
N 160 -340 200 -340 {}
C {sg13g2_pr/rhigh.sym} 200 -310 0 0 {name=RB
w=0.5e-6
l=54e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 200 -340 200 -340 {}
N 200 -280 200 200 {}
N -260 -420 0 -420 {}
N 0 -420 200 -420 {}
N 0 -400 0 -420 {}
N 200 -400 200 -420 {}
C {sg13g2_pr/rhigh.sym} -80 -180 0 0 {name=RL1
w=2e-6
l=65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 80 -180 0 0 {name=RL2
w=2e-6
l=65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N -80 -240 -80 -225 {}
N -80 -225 -80 -210 {}
N 80 -240 80 -225 {}
N 80 -225 80 -210 {}
N -80 -150 -80 200 {}
N 80 -150 80 200 {}
N -260 200 -80 200 {}
N -80 200 80 200 {}
N 80 200 200 200 {}
C {devices/lab_pin.sym} -260 -420 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 200 0 0 {name=l43 sig_type=std_logic lab=vss}
T {MA1, MA2 24/1: 0.6 mV VT sigma for the pair,} -420 -560 0 0 0.15 0.15 {}
T {gate area near the optimum against the 270 fF node} -420 -540 0 0 0.15 0.15 {}
T {MA0 3 x 4/1, MB 4/1: tail 3 times the reference, 12 uA at typ} -420 -520 0 0 0.15 0.15 {}
T {RB 0.5/54: (vdd - VSG) / RB, starts with the supply} -420 -500 0 0 0.15 0.15 {}
T {RL 2/65: 45 kOhm, gain 5. Their mismatch is stored with the pair offset at reset.} -420 -480 0 0 0.15 0.15 {}
T {RL / RB fixes the output level} -420 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -360 0 0 {name=MT
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 760 -360 0 0 {name=l44 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 800 -360 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 800 -390 800 -420 {}
N 1100 -420 800 -420 {}
C {devices/lab_pin.sym} 1100 -420 0 0 {name=l46 sig_type=std_logic lab=vdd}
N 800 -330 800 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -170 0 0 {name=M1
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -170 0 1 {name=M2
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
N 720 -200 800 -200 {}
N 800 -200 880 -200 {}
C {devices/lab_wire.sym} 720 -200 0 0 {name=w10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -170 0 0 {name=l48 sig_type=std_logic lab=vdd}
N -80 -225 -140 -225 {}
N -140 -225 -140 160 {}
N 660 -170 680 -170 {}
C {devices/lab_wire.sym} -140 -225 0 0 {name=w11 sig_type=std_logic lab=ap}
N 940 -170 920 -170 {}
C {devices/lab_wire.sym} 940 -225 0 0 {name=w12 sig_type=std_logic lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -90 0 0 {name=M3
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -90 0 1 {name=M4
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
N 720 -140 720 -130 {}
N 720 -130 720 -120 {}
C {devices/lab_wire.sym} 720 -140 0 0 {name=w13 sig_type=std_logic lab=dp}
N 880 -140 880 -130 {}
N 880 -130 880 -120 {}
C {devices/lab_wire.sym} 880 -140 0 0 {name=w14 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -90 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M5
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 1 {name=M6
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
N 720 -60 720 -50 {}
N 720 -50 720 -30 {}
N 880 -60 880 -40 {}
N 880 -40 880 -30 {}
C {devices/lab_pin.sym} 720 0 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l52 sig_type=std_logic lab=vss}
N 720 30 720 80 {}
N 720 80 800 80 {}
N 800 80 880 80 {}
N 880 80 880 30 {}
N 800 80 800 200 {}
N 200 200 800 200 {}
N 720 -50 920 -50 {}
N 920 -90 920 -90 {}
N 920 -90 920 -50 {}
N 920 -50 920 0 {}
N 920 0 920 0 {}
N 880 -40 680 -40 {}
N 680 -90 680 -90 {}
N 680 -90 680 -40 {}
N 680 -40 680 0 {}
N 680 0 680 0 {}
C {devices/lab_wire.sym} 720 -50 0 0 {name=w15 sig_type=std_logic lab=xp}
C {devices/lab_wire.sym} 880 -40 0 0 {name=w16 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MR1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -30 0 0 {name=MR3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N 720 -130 500 -130 {}
N 720 -60 420 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -100 0 1 {name=MR2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -30 0 1 {name=MR4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N 880 -130 1100 -130 {}
N 880 -60 1180 -60 {}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l53 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l56 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=l59 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l62 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l64 sig_type=std_logic lab=vss}
T {M1, M2 8/0.5: 1.6 mV pair sigma, under 0.1 mV at np after both gain stages} 620 -560 0 0 0.15 0.15 {}
T {M3 to M6 4 um2 each: their mismatch reaches np divided by the gain of both stages} 620 -540 0 0 0.15 0.15 {}
T {MT 8/0.13: tail switch, off while clk is low} 620 -520 0 0 0.15 0.15 {}
T {resets 1/0.13: pull dp, dn, xp, xn to vss while clk is low} 960 100 0 0 0.15 0.15 {}
C {devices/ipin.sym} 540 -700 0 0 {name=p3 lab=clk}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 640 -700 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
N 540 -700 600 -700 {}
N 680 -700 760 -700 {}
C {devices/lab_pin.sym} 760 -700 0 1 {name=l65 sig_type=std_logic lab=clk_b}
T {the latch resets while clk is low; the SR latch holds dec} 540 -760 0 0 0.15 0.15 {}
C {devices/ipin.sym} -600 -900 0 0 {name=p4 lab=track_b}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -500 -900 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
N -600 -900 -540 -900 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -380 -900 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
N -460 -900 -440 -900 {}
N -440 -900 -420 -900 {}
C {devices/lab_pin.sym} -440 -900 0 0 {name=l66 sig_type=std_logic lab=td_b}
N -340 -900 -300 -900 {}
C {devices/lab_pin.sym} -300 -900 0 1 {name=l67 sig_type=std_logic lab=td}
T {flip 0.5 ns after the reset switches open, so the flip is not lost} -560 -950 0 0 0.15 0.15 {}
C {devices/ipin.sym} -600 -1000 0 0 {name=p5 lab=track}
N -600 -1000 -540 -1000 {}
C {devices/lab_pin.sym} -540 -1000 0 1 {name=l68 sig_type=std_logic lab=track}
C {devices/iopin.sym} -1400 -1000 0 0 {name=p6 lab=vdd}
N -1400 -1000 -1340 -1000 {}
C {devices/lab_pin.sym} -1340 -1000 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -1400 -960 0 0 {name=p7 lab=vss}
N -1400 -960 -1340 -960 {}
C {devices/lab_pin.sym} -1340 -960 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -1400 -920 0 0 {name=p8 lab=vref}
N -1400 -920 -1340 -920 {}
C {devices/lab_pin.sym} -1340 -920 0 1 {name=l71 sig_type=std_logic lab=vref}
C {devices/ipin.sym} -1400 -880 0 0 {name=p9 lab=vcm}
N -1400 -880 -1340 -880 {}
C {devices/lab_pin.sym} -1340 -880 0 1 {name=l72 sig_type=std_logic lab=vcm}
C {devices/ipin.sym} -1400 -840 0 0 {name=p10 lab=swap}
N -1400 -840 -1340 -840 {}
C {devices/lab_pin.sym} -1340 -840 0 1 {name=l73 sig_type=std_logic lab=swap}
C {devices/ipin.sym} -1400 -800 0 0 {name=p11 lab=swap_b}
N -1400 -800 -1340 -800 {}
C {devices/lab_pin.sym} -1340 -800 0 1 {name=l74 sig_type=std_logic lab=swap_b}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1400 -100 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1400 100 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
N 1320 -100 1360 -100 {}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l75 sig_type=std_logic lab=xp}
N 1320 100 1360 100 {}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l76 sig_type=std_logic lab=xn}
T {buffers give xp and xn equal loads} 1340 150 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 -240 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 -80 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 80 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 240 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
N 1440 -100 1480 -100 {}
C {devices/lab_wire.sym} 1440 -100 0 0 {name=w17 sig_type=std_logic lab=hit_a}
N 1540 -260 1480 -260 {}
N 1480 -260 1480 -100 {}
N 1480 -100 1480 220 {}
N 1480 220 1540 220 {}
N 1440 100 1500 100 {}
C {devices/lab_wire.sym} 1440 100 0 0 {name=w18 sig_type=std_logic lab=hit_b}
N 1540 -100 1500 -100 {}
N 1500 -100 1500 60 {}
N 1500 60 1500 100 {}
N 1500 60 1540 60 {}
C {devices/lab_pin.sym} 1540 -220 0 0 {name=l77 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 1540 -60 0 0 {name=l78 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l79 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l80 sig_type=std_logic lab=swap}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1850 -160 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1850 160 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_}
N 1660 -240 1720 -240 {}
N 1720 -240 1720 -200 {}
N 1720 -200 1790 -200 {}
N 1660 -80 1740 -80 {}
N 1740 -80 1740 -160 {}
N 1740 -160 1790 -160 {}
N 1660 80 1740 80 {}
N 1740 80 1740 120 {}
N 1740 120 1790 120 {}
N 1660 240 1720 240 {}
N 1720 240 1720 160 {}
N 1720 160 1790 160 {}
N 1910 -160 1940 -160 {}
N 1940 -160 1940 -20 {}
C {devices/lab_wire.sym} 1910 -160 0 0 {name=w19 sig_type=std_logic lab=hold}
N 1940 -20 1770 -20 {}
N 1770 -20 1770 200 {}
N 1770 200 1790 200 {}
N 1910 160 1960 160 {}
N 1960 160 1960 20 {}
C {devices/lab_wire.sym} 1910 160 0 0 {name=w20 sig_type=std_logic lab=hold_b}
N 1960 20 1760 20 {}
N 1760 20 1760 -120 {}
N 1760 -120 1790 -120 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2050 160 0 0 {name=x23 VDD=vdd VSS=vss prefix=sg13g2_}
N 1960 160 2010 160 {}
C {devices/opin.sym} 2150 160 0 0 {name=p12 lab=dec}
N 2090 160 2150 160 {}
T {xp high: np above nn with swap low. The NAND2s un-swap,} 1540 -360 0 0 0.15 0.15 {}
T {and both latch nodes low in reset leave the SR latch holding} 1540 -340 0 0 0.15 0.15 {}
N -400 -300 -240 -300 {}
N -240 -300 -240 -270 {}
N -400 300 -340 300 {}
C {devices/lab_pin.sym} -340 300 0 1 {name=l39 sig_type=std_logic lab=nn}
N -140 160 560 160 {}
N 560 160 560 310 {}
N 560 310 660 310 {}
N 660 310 880 310 {}
N 80 -225 1040 -225 {}
N 1040 -225 1040 430 {}
N 960 430 1040 430 {}
N 740 430 960 430 {}
N 660 250 740 250 {}
N 740 250 740 370 {}
N 880 250 940 250 {}
N 940 250 960 250 {}
N 960 250 960 370 {}
C {devices/lab_wire.sym} 700 250 0 0 {name=w5 sig_type=std_logic lab=lp}
C {devices/lab_wire.sym} 920 250 0 0 {name=w6 sig_type=std_logic lab=ln}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 280 0 0 {name=MSp1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 620 280 0 0 {name=gMSp1 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 660 280 0 1 {name=bMSp1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 280 0 0 {name=MSp2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 840 280 0 0 {name=gMSp2 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 880 280 0 1 {name=bMSp2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MSn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 700 400 0 0 {name=gMSn2 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 740 400 0 1 {name=bMSn2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 400 0 0 {name=MSn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 920 400 0 0 {name=gMSn1 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 960 400 0 1 {name=bMSn1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MC1
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 1 {name=MC2
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 510 0 1 {name=MC0
l=1u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.88p ad=2.88p ps=17.44u pd=17.44u"}
C {devices/lab_pin.sym} 720 600 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 600 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 480 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 510 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 510 0 1 {name=l85 sig_type=std_logic lab=pbias}
N 800 540 800 570 {}
N 720 570 880 570 {}
C {devices/lab_wire.sym} 760 570 0 0 {name=w21 sig_type=std_logic lab=qtail}
N 600 250 660 250 {}
N 600 250 600 600 {}
N 600 600 680 600 {}
N 960 250 1000 250 {}
N 1000 250 1000 600 {}
N 1000 600 920 600 {}
C {sg13g2_pr/rhigh.sym} 720 660 0 0 {name=RL3
w=2e-6
l=65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 880 660 0 0 {name=RL4
w=2e-6
l=65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 720 690 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 690 0 0 {name=l87 sig_type=std_logic lab=vss}
N 720 630 640 630 {}
N 880 630 960 630 {}
C {devices/lab_pin.sym} 640 630 0 0 {name=l88 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 960 630 0 1 {name=l89 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 660 -170 0 0 {name=l90 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l91 sig_type=std_logic lab=bn}
T {swap between the two gain stages: ap and an sit near 0.3 V and RL drives them,} 1080 260 0 0 0.15 0.15 {}
T {so the swap shares no charge with a floating node. Switches 1/0.13 NMOS.} 1080 280 0 0 0.15 0.15 {}
T {Stage 2 inverts, so swap low crosses ap and an.} 1080 300 0 0 0.15 0.15 {}
T {MC1, MC2 8/1: second gain stage, so the latch offset reaches np divided by about 25;} 1080 560 0 0 0.15 0.15 {}
T {1.1 mV pair sigma, 0.2 mV at np. MC0 like MA0 and RL3, RL4 like RL1, RL2: same output level} 1080 580 0 0 0.15 0.15 {}
