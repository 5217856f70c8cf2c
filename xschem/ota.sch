v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS-input two-stage Miller OTA. The first stage sets its own mid common mode through M9/M10,} -1200 -520 0 0 0.25 0.25 {}
T {and the SC CMFB below sets the output common mode through M13/M14. In phi1 the outputs and the mids are shorted.} -1200 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -330 0 0 {name=Mb1 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.36p ad=4.56p ps=38.12u pd=25.52u"}
T {10 uA diode, wide for a low Vsg that} -1190 -290 0 0 0.2 0.2 {}
T {leaves the bias mirror headroom} -1190 -270 0 0 0.2 0.2 {}
N -1120 -330 -1120 -280 {}
N -1120 -280 -1080 -280 {}
N -1080 -300 -1080 -280 {}
N -1080 -280 -1080 -240 {}
C {devices/lab_pin.sym} -1080 -240 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 -330 0 0 {name=Mb2 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.36p ad=4.56p ps=38.12u pd=25.52u"}
C {devices/lab_pin.sym} -1000 -330 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 330 0 0 {name=Mb3 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=3.4p ps=20.68u pd=20.68u"}
T {NMOS reference, 10 uA} -950 370 0 0 0.2 0.2 {}
N -960 -300 -960 250 {}
N -960 250 -960 300 {}
N -1000 330 -1000 250 {}
N -1000 250 -960 250 {}
C {devices/lab_pin.sym} -1000 250 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -330 0 0 {name=Mb4 l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.632p ad=1.632p ps=10.28u pd=10.28u"}
C {devices/lab_pin.sym} -900 -330 0 0 {name=l4 sig_type=std_logic lab=ibias}
N -860 -300 -860 -240 {}
C {devices/lab_pin.sym} -860 -240 0 1 {name=l5 sig_type=std_logic lab=vcasn}
T {2 uA into Mb5} -850 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 -330 0 0 {name=Mb7 l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.51p ad=0.51p ps=3.68u pd=3.68u"}
T {vcasp diode, about} -750 -290 0 0 0.2 0.2 {}
T {0.2 V below VDD - Vsg(M7)} -750 -270 0 0 0.2 0.2 {}
N -800 -330 -800 -280 {}
N -800 -280 -760 -280 {}
N -760 -300 -760 -280 {}
N -760 -280 -760 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 330 0 0 {name=Mb6 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.7p ad=1.7p ps=10.68u pd=10.68u"}
C {devices/lab_pin.sym} -800 330 0 0 {name=l6 sig_type=std_logic lab=nbias}
T {5 uA for vcasp} -750 370 0 0 0.2 0.2 {}
N -760 0 -760 300 {}
N -760 0 -700 0 {}
C {devices/lab_pin.sym} -700 0 0 0 {name=l7 sig_type=std_logic lab=vcasp}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 330 0 0 {name=Mtail l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=16.7p ad=15.2p ps=96.68u pd=86.08u"}
C {devices/lab_pin.sym} -40 330 0 0 {name=l8 sig_type=std_logic lab=nbias}
T {8x Mb3 for 60 uA at typ, wide to keep 0.09 V at slow_cold} 30 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 230 0 1 {name=Mb5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
N 100 230 100 200 {}
N 100 200 60 200 {}
C {devices/lab_pin.sym} 100 200 0 0 {name=l9 sig_type=std_logic lab=vcasn}
T {short, high-Vt diode on the tail} 110 240 0 0 0.2 0.2 {}
T {puts vcasn 0.52 V above it, 0.2 V on the pair} 110 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -330 0 1 {name=M7 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=9.1p ad=7.6p ps=53.64u pd=43.04u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -230 0 1 {name=M5 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=9.1p ad=7.6p ps=53.64u pd=43.04u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -60 0 1 {name=M3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=9.1p ad=7.6p ps=53.64u pd=43.04u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 60 0 1 {name=M1 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
N -180 -360 -180 -420 {}
N -180 -300 -180 -260 {}
N -180 -200 -180 -140 {}
N -180 -140 -180 -90 {}
N -180 -30 -180 30 {}
N -180 90 -180 130 {}
N -180 130 0 130 {}
C {devices/lab_pin.sym} -140 -230 0 1 {name=l10 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} -140 -60 0 1 {name=l11 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} -140 60 0 1 {name=l12 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 60 0 0 {name=l16 sig_type=std_logic lab=vss}
N -140 -330 0 -330 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -110 0 1 {name=M9 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
N -180 -140 -120 -140 {}
N -120 -140 -80 -140 {}
N -80 -80 0 -80 {}
C {devices/lab_pin.sym} -40 -110 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -110 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -120 -20 0 0 {name=C1 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N -120 -140 -120 -50 {}
N -120 10 0 10 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -330 0 1 {name=M11 l=0.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=24.3p ad=22.8p ps=139.72u pd=129.12u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 330 0 1 {name=M13 l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.76p ad=4.56p ps=34.88u pd=26.28u"}
N -180 -140 -340 -140 {}
N -340 -140 -460 -140 {}
N -460 -140 -460 -330 {}
C {sg13g2_pr/rppd.sym} -340 -80 0 0 {name=R1 w=1.0e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -340 -140 -340 -110 {}
C {sg13g2_pr/cap_cmim.sym} -340 30 0 0 {name=C3 model=cap_cmim w=44.0e-6 l=44.0e-6 m=1 spiceprefix=X}
N -340 -50 -340 0 {}
N -340 60 -500 60 {}
N -500 -300 -500 60 {}
N -500 60 -500 300 {}
N -500 60 -580 60 {}
C {devices/lab_pin.sym} -580 60 0 1 {name=l19 sig_type=std_logic lab=outp}
N -500 -360 -500 -420 {}
N -500 360 -500 420 {}
C {devices/lab_pin.sym} -500 -330 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 330 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -460 330 0 1 {name=l22 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l23 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l24 sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} -340 -50 0 0 {name=l25 sig_type=std_logic lab=zero_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -330 0 0 {name=M8 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=9.1p ad=7.6p ps=53.64u pd=43.04u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -230 0 0 {name=M6 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=9.1p ad=7.6p ps=53.64u pd=43.04u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -60 0 0 {name=M4 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=9.1p ad=7.6p ps=53.64u pd=43.04u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=M2 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
N 180 -360 180 -420 {}
N 180 -300 180 -260 {}
N 180 -200 180 -140 {}
N 180 -140 180 -90 {}
N 180 -30 180 30 {}
N 180 90 180 130 {}
N 180 130 0 130 {}
C {devices/lab_pin.sym} 140 -230 0 0 {name=l26 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l27 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 140 60 0 0 {name=l28 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -230 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -60 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 60 0 1 {name=l32 sig_type=std_logic lab=vss}
N 140 -330 0 -330 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -110 0 0 {name=M10 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
N 180 -140 120 -140 {}
N 120 -140 80 -140 {}
N 80 -80 0 -80 {}
C {devices/lab_pin.sym} 40 -110 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -110 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 -20 0 0 {name=C2 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N 120 -140 120 -50 {}
N 120 10 0 10 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -330 0 0 {name=M12 l=0.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=24.3p ad=22.8p ps=139.72u pd=129.12u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 330 0 0 {name=M14 l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.76p ad=4.56p ps=34.88u pd=26.28u"}
N 180 -140 340 -140 {}
N 340 -140 460 -140 {}
N 460 -140 460 -330 {}
C {sg13g2_pr/rppd.sym} 340 -80 0 0 {name=R2 w=1.0e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 340 -140 340 -110 {}
C {sg13g2_pr/cap_cmim.sym} 340 30 0 0 {name=C4 model=cap_cmim w=44.0e-6 l=44.0e-6 m=1 spiceprefix=X}
N 340 -50 340 0 {}
N 340 60 500 60 {}
N 500 -300 500 60 {}
N 500 60 500 300 {}
N 500 60 580 60 {}
C {devices/lab_pin.sym} 580 60 0 0 {name=l35 sig_type=std_logic lab=outn}
N 500 -360 500 -420 {}
N 500 360 500 420 {}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 330 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 330 0 0 {name=l38 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l39 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l40 sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l41 sig_type=std_logic lab=zero_n}
N 0 -330 0 -80 {}
N 0 -80 0 10 {}
N 0 130 0 260 {}
N 0 260 0 300 {}
N 60 260 0 260 {}
C {devices/lab_pin.sym} 60 230 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 330 0 0 {name=l43 sig_type=std_logic lab=vss}
T {M7/M8: L = 0.5 as in M11/M12, wide to lift mid} -250 -380 0 0 0.18 0.18 {}
T {for the NMOS stack at slow_hot} -250 -360 0 0 0.18 0.18 {}
T {M5/M6: wide for a low VDSAT, since the load and} -250 -185 0 0 0.18 0.18 {}
T {cascode share the Vsg of M7 at fast_hot} -250 -165 0 0 0.18 0.18 {}
T {M3/M4: wide for a low VDSAT, since pair and cascode} -250 -20 0 0 0.18 0.18 {}
T {share 0.49 V at slow_hot} -250 0 0 0 0.18 0.18 {}
T {M1/M2: 20/0.2, gate about 30 fF a side to keep} -250 95 0 0 0.18 0.18 {}
T {the island small, 29 uA and 0.63 mS at typ} -250 115 0 0 0.18 0.18 {}
T {M9/M10: about 2 MOhm each,} -110 -200 0 0 0.18 0.18 {}
T {mid common mode to the load gate} -110 -180 0 0 0.18 0.18 {}
T {C1/C2: 100 fF, keep the} -110 30 0 0 0.18 0.18 {}
T {load-gate loop fast} -110 50 0 0 0.18 0.18 {}
T {M11/M12: 3x M7 at equal L, 96 uA at typ} -720 -390 0 0 0.18 0.18 {}
T {M13/M14: small gate (12 um2), so} -720 280 0 0 0.18 0.18 {}
T {the SC caps and not the gate set cmfb} -720 300 0 0 0.18 0.18 {}
T {Rz about 1 kOhm, LHP zero} -320 -100 0 0 0.18 0.18 {}
T {Cc 3.0 pF} -320 40 0 0 0.18 0.18 {}
N -1080 -360 -1080 -420 {}
N -960 -360 -960 -420 {}
N -860 -360 -860 -420 {}
N -760 -360 -760 -420 {}
N -1080 -420 -960 -420 {}
N -960 -420 -860 -420 {}
N -860 -420 -760 -420 {}
N -760 -420 -500 -420 {}
N -500 -420 -180 -420 {}
N -180 -420 180 -420 {}
N 180 -420 500 -420 {}
C {devices/lab_pin.sym} -1080 -420 0 1 {name=l44 sig_type=std_logic lab=vdd}
N -960 360 -960 420 {}
N -760 360 -760 420 {}
N 0 360 0 420 {}
N -960 420 -760 420 {}
N -760 420 -500 420 {}
N -500 420 0 420 {}
N 0 420 500 420 {}
C {devices/lab_pin.sym} -960 420 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1080 -330 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -960 -330 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -860 -330 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -760 -330 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -960 330 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -760 330 0 0 {name=l51 sig_type=std_logic lab=vss}
T {Output common-mode feedback, switched-capacitor. Replica M15/M16 and every switch below.} -1200 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 700 0 0 {name=M15 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.7p ad=1.7p ps=10.68u pd=10.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 820 0 0 {name=M16 l=0.5u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.493p ad=0.493p ps=3.58u pd=3.58u"}
C {devices/lab_pin.sym} -1120 700 0 0 {name=l52 sig_type=std_logic lab=load_gate}
N -1080 670 -1080 640 {}
C {devices/lab_pin.sym} -1080 640 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 700 0 1 {name=l54 sig_type=std_logic lab=vdd}
N -1080 730 -1080 760 {}
N -1080 760 -1080 790 {}
N -1120 820 -1120 760 {}
N -1120 760 -1080 760 {}
N -1080 760 -1020 760 {}
C {devices/lab_pin.sym} -1020 760 0 0 {name=l55 sig_type=std_logic lab=cmfb_bias}
N -1080 850 -1080 880 {}
C {devices/lab_pin.sym} -1080 880 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1080 820 0 1 {name=l57 sig_type=std_logic lab=vss}
T {1/24 of M11 and M13. M16 is 45 % over that} -1000 800 0 0 0.2 0.2 {}
T {to make up for its low drain voltage} -1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 700 0 0 {name=Mspon l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 700 0 1 {name=Mspop l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N -780 670 -780 650 {}
N -780 650 -720 650 {}
N -720 650 -720 670 {}
N -780 730 -780 750 {}
N -780 750 -720 750 {}
N -720 750 -720 730 {}
C {devices/lab_pin.sym} -820 700 0 1 {name=l58 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} -680 700 0 0 {name=l59 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} -780 700 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -720 700 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -780 650 0 1 {name=l62 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 700 0 0 {name=Msprn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 700 0 1 {name=Msprp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N -560 670 -560 650 {}
N -560 650 -500 650 {}
N -500 650 -500 670 {}
N -560 730 -560 750 {}
N -560 750 -500 750 {}
N -500 750 -500 730 {}
C {devices/lab_pin.sym} -600 700 0 1 {name=l63 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} -460 700 0 0 {name=l64 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} -560 700 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -500 700 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -560 650 0 1 {name=l67 sig_type=std_logic lab=vcm}
N -780 750 -670 750 {}
N -670 750 -560 750 {}
C {sg13g2_pr/cap_cmim.sym} -670 830 0 0 {name=C7 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
T {212 fF, refreshed in phi1} -650 835 0 0 0.2 0.2 {}
N -670 750 -670 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 960 0 0 {name=Mspgn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 960 0 1 {name=Mspgp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N -780 930 -780 910 {}
N -780 910 -720 910 {}
N -720 910 -720 930 {}
N -780 990 -780 1010 {}
N -780 1010 -720 1010 {}
N -720 1010 -720 990 {}
C {devices/lab_pin.sym} -820 960 0 1 {name=l68 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} -680 960 0 0 {name=l69 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} -780 960 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -720 960 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -780 1010 0 1 {name=l72 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 960 0 0 {name=Mspbn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 960 0 1 {name=Mspbp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N -560 930 -560 910 {}
N -560 910 -500 910 {}
N -500 910 -500 930 {}
N -560 990 -560 1010 {}
N -560 1010 -500 1010 {}
N -500 1010 -500 990 {}
C {devices/lab_pin.sym} -600 960 0 1 {name=l73 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} -460 960 0 0 {name=l74 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} -560 960 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -500 960 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -560 1010 0 1 {name=l77 sig_type=std_logic lab=cmfb_bias}
N -780 910 -670 910 {}
N -670 910 -560 910 {}
N -670 860 -670 910 {}
C {devices/lab_pin.sym} -670 750 0 1 {name=l78 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} -670 910 0 1 {name=l79 sig_type=std_logic lab=sense_gate_p}
C {sg13g2_pr/cap_cmim.sym} -350 830 0 0 {name=C5 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
T {108 fF} -330 835 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -350 800 0 1 {name=l80 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -350 860 0 1 {name=l81 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 700 0 0 {name=Msnon l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 1 {name=Msnop l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N -80 670 -80 650 {}
N -80 650 -20 650 {}
N -20 650 -20 670 {}
N -80 730 -80 750 {}
N -80 750 -20 750 {}
N -20 750 -20 730 {}
C {devices/lab_pin.sym} -120 700 0 1 {name=l82 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 20 700 0 0 {name=l83 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} -80 700 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 700 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 650 0 1 {name=l86 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 700 0 0 {name=Msnrn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 700 0 1 {name=Msnrp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N 140 670 140 650 {}
N 140 650 200 650 {}
N 200 650 200 670 {}
N 140 730 140 750 {}
N 140 750 200 750 {}
N 200 750 200 730 {}
C {devices/lab_pin.sym} 100 700 0 1 {name=l87 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 240 700 0 0 {name=l88 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 140 700 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 700 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 650 0 1 {name=l91 sig_type=std_logic lab=vcm}
N -80 750 30 750 {}
N 30 750 140 750 {}
C {sg13g2_pr/cap_cmim.sym} 30 830 0 0 {name=C8 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
T {212 fF, refreshed in phi1} 50 835 0 0 0.2 0.2 {}
N 30 750 30 800 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 960 0 0 {name=Msngn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 1 {name=Msngp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N -80 930 -80 910 {}
N -80 910 -20 910 {}
N -20 910 -20 930 {}
N -80 990 -80 1010 {}
N -80 1010 -20 1010 {}
N -20 1010 -20 990 {}
C {devices/lab_pin.sym} -120 960 0 1 {name=l92 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 20 960 0 0 {name=l93 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} -80 960 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 960 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 1010 0 1 {name=l96 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 960 0 0 {name=Msnbn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 0 1 {name=Msnbp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N 140 930 140 910 {}
N 140 910 200 910 {}
N 200 910 200 930 {}
N 140 990 140 1010 {}
N 140 1010 200 1010 {}
N 200 1010 200 990 {}
C {devices/lab_pin.sym} 100 960 0 1 {name=l97 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 240 960 0 0 {name=l98 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 140 960 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 960 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 1010 0 1 {name=l101 sig_type=std_logic lab=cmfb_bias}
N -80 910 30 910 {}
N 30 910 140 910 {}
N 30 860 30 910 {}
C {devices/lab_pin.sym} 30 750 0 1 {name=l102 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 30 910 0 1 {name=l103 sig_type=std_logic lab=sense_gate_n}
C {sg13g2_pr/cap_cmim.sym} 350 830 0 0 {name=C6 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
T {108 fF} 370 835 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 350 800 0 1 {name=l104 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 350 860 0 1 {name=l105 sig_type=std_logic lab=cmfb}
T {Every switch has L = 0.3 um, so it conducts over the whole swing at slow_cold. CMFB switches 0.5/0.3 and 1/0.3 for less charge injection.} -800 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 1260 0 0 {name=Mhn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 1140 0 0 {name=Mhp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N -1080 1170 -1080 1200 {}
N -1080 1200 -1080 1230 {}
N -1120 1140 -1120 1200 {}
N -1120 1200 -1120 1260 {}
N -1120 1200 -1160 1200 {}
C {devices/lab_pin.sym} -1160 1200 0 1 {name=l106 sig_type=std_logic lab=hold}
N -1080 1200 -1020 1200 {}
C {devices/lab_pin.sym} -1020 1200 0 0 {name=l107 sig_type=std_logic lab=hold_b}
N -1080 1110 -1080 1080 {}
C {devices/lab_pin.sym} -1080 1080 0 1 {name=l108 sig_type=std_logic lab=vdd}
N -1080 1290 -1080 1320 {}
C {devices/lab_pin.sym} -1080 1320 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1080 1140 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 1260 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1200 0 0 {name=Mholdn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1200 0 1 {name=Mholdp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
N -780 1170 -780 1150 {}
N -780 1150 -720 1150 {}
N -720 1150 -720 1170 {}
N -780 1230 -780 1250 {}
N -780 1250 -720 1250 {}
N -720 1250 -720 1230 {}
C {devices/lab_pin.sym} -820 1200 0 1 {name=l112 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -680 1200 0 0 {name=l113 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} -780 1200 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -720 1200 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -780 1150 0 1 {name=l116 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} -780 1250 0 1 {name=l117 sig_type=std_logic lab=cmfb_bias}
T {hold: cmfb to its bias (opens the CM loop)} -800 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1200 0 0 {name=Mshortn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1200 0 1 {name=Mshortp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
N -380 1170 -380 1150 {}
N -380 1150 -320 1150 {}
N -320 1150 -320 1170 {}
N -380 1230 -380 1250 {}
N -380 1250 -320 1250 {}
N -320 1250 -320 1230 {}
C {devices/lab_pin.sym} -420 1200 0 1 {name=l118 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} -280 1200 0 0 {name=l119 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} -380 1200 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 1200 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 1150 0 1 {name=l122 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -380 1250 0 1 {name=l123 sig_type=std_logic lab=outn}
T {phi1 output short, 2/0.3 and 4/0.3} -400 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mmidn l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 1 {name=Mmidp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
N 20 1170 20 1150 {}
N 20 1150 80 1150 {}
N 80 1150 80 1170 {}
N 20 1230 20 1250 {}
N 20 1250 80 1250 {}
N 80 1250 80 1230 {}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l124 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l125 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1200 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l128 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l129 sig_type=std_logic lab=mid_n}
T {phi1 mid short, 4/0.3 and 8/0.3: keeps the output} 0 1280 0 0 0.2 0.2 {}
T {stage off the output short and the pair drains still} 0 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Mlgn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 1 {name=Mlgp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N 420 1170 420 1150 {}
N 420 1150 480 1150 {}
N 480 1150 480 1170 {}
N 420 1230 420 1250 {}
N 420 1250 480 1250 {}
N 480 1250 480 1230 {}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l134 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l135 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l138 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l139 sig_type=std_logic lab=load_gate}
T {phi1 load reset, 2/0.3 and 1/0.3: the loads run as diodes in phi1,} 400 1280 0 0 0.2 0.2 {}
T {so the first-stage common mode is back within a slot after saturation.} 400 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=Mlgdn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 1 {name=Mlgdp l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
N 640 1170 640 1150 {}
N 640 1150 700 1150 {}
N 700 1150 700 1170 {}
N 640 1230 640 1250 {}
N 640 1250 700 1250 {}
N 700 1250 700 1230 {}
N 670 1150 670 1250 {}
C {devices/lab_pin.sym} 600 1200 0 1 {name=l140 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l141 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 1250 0 0 {name=l144 sig_type=std_logic lab=load_gate}
T {half-size dummies on the load gates,} 600 1280 0 0 0.2 0.2 {}
T {clocked in antiphase: they take back} 600 1300 0 0 0.2 0.2 {}
T {the charge the load reset releases} 600 1320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 -140 0 1 {name=l130 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 120 -140 0 0 {name=l131 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 0 10 0 1 {name=l132 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 0 260 0 1 {name=l133 sig_type=std_logic lab=tail}
C {devices/iopin.sym} -1200 1500 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -1080 1500 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -960 1500 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -840 1500 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -720 1500 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -600 1500 0 0 {name=p5 lab=outn}
C {devices/ipin.sym} -480 1500 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -360 1500 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -240 1500 0 0 {name=p8 lab=hold}
C {devices/ipin.sym} -120 1500 0 0 {name=p9 lab=phi1}
C {devices/ipin.sym} 0 1500 0 0 {name=p10 lab=phi1_b}
C {devices/ipin.sym} 120 1500 0 0 {name=p11 lab=phi2}
C {devices/ipin.sym} 240 1500 0 0 {name=p12 lab=phi2_b}
