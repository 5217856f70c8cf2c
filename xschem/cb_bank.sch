v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -220 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -90 -220 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 20 -220 0 0 {name=p3 lab=fl}
C {devices/ipin.sym} 130 -220 0 0 {name=p4 lab=cx}
C {devices/ipin.sym} 240 -220 0 0 {name=p5 lab=cx_b}
C {devices/ipin.sym} 350 -220 0 0 {name=p6 lab=en0}
C {devices/ipin.sym} 460 -220 0 0 {name=p7 lab=en1}
C {devices/ipin.sym} 570 -220 0 0 {name=p8 lab=en2}
C {devices/ipin.sym} 680 -220 0 0 {name=p9 lab=en3}
C {devices/ipin.sym} 790 -220 0 0 {name=p10 lab=en4}
C {devices/ipin.sym} 900 -220 0 0 {name=p11 lab=en5}
C {devices/ipin.sym} 1010 -220 0 0 {name=p12 lab=en6}
C {devices/ipin.sym} 1120 -220 0 0 {name=p13 lab=en0_b}
C {devices/ipin.sym} 1230 -220 0 0 {name=p14 lab=en1_b}
C {devices/ipin.sym} 1340 -220 0 0 {name=p15 lab=en2_b}
C {devices/ipin.sym} 1450 -220 0 0 {name=p16 lab=en3_b}
C {devices/ipin.sym} 1560 -220 0 0 {name=p17 lab=en4_b}
C {devices/ipin.sym} 1670 -220 0 0 {name=p18 lab=en5_b}
C {devices/ipin.sym} 1780 -220 0 0 {name=p19 lab=en6_b}
T {supplies, flush and bit selects} -200 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=Mta0 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 180 150 0 0 {name=l20 sig_type=std_logic lab=en0}
C {devices/lab_pin.sym} 220 150 0 1 {name=l21 sig_type=std_logic lab=vss}
N 220 120 220 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 260 0 0 {name=Mfta0 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 40 260 0 0 {name=l22 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 80 260 0 1 {name=l23 sig_type=std_logic lab=vss}
N 220 180 220 200 {}
N 220 200 220 220 {}
N 220 200 80 200 {}
N 80 200 80 230 {}
C {devices/lab_wire.sym} 220 200 0 0 {name=w24 sig_type=std_logic lab=ta0}
N 80 290 80 460 {}
C {sg13g2_pr/cap_cmim.sym} 220 250 0 0 {name=Ca0_1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 310 0 0 {name=Ca0_2 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 310 0 0 {name=Mfma0 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 140 310 0 0 {name=l25 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 180 310 0 1 {name=l26 sig_type=std_logic lab=vss}
N 220 280 180 280 {}
C {devices/lab_wire.sym} 180 280 0 0 {name=w27 sig_type=std_logic lab=ma0}
N 180 340 180 370 {}
N 180 370 150 370 {}
N 150 370 150 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mfba0 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 180 400 0 0 {name=l28 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 220 400 0 1 {name=l29 sig_type=std_logic lab=vss}
N 220 340 220 370 {}
N 220 430 220 460 {}
N 220 340 260 340 {}
C {devices/lab_wire.sym} 260 340 0 0 {name=w30 sig_type=std_logic lab=ba0}
C {sg13g2_pr/sg13_lv_nmos.sym} 290 320 1 0 {name=Mba0_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 290 300 0 1 {name=l31 sig_type=std_logic lab=en0}
C {devices/lab_pin.sym} 290 340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 290 400 3 0 {name=Mba0_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 290 420 0 1 {name=l33 sig_type=std_logic lab=en0_b}
C {devices/lab_pin.sym} 290 380 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 260 340 260 380 {}
N 320 340 320 380 {}
N 320 340 320 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=Mta1 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 480 150 0 0 {name=l35 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 520 150 0 1 {name=l36 sig_type=std_logic lab=vss}
N 520 120 520 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=Mfta1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 400 260 0 0 {name=l37 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 440 260 0 1 {name=l38 sig_type=std_logic lab=vss}
N 520 180 520 200 {}
N 520 200 520 220 {}
N 520 200 440 200 {}
N 440 200 440 230 {}
C {devices/lab_wire.sym} 520 200 0 0 {name=w39 sig_type=std_logic lab=ta1}
N 440 290 440 460 {}
C {sg13g2_pr/cap_cmim.sym} 520 250 0 0 {name=Ca1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 340 0 0 {name=Mfba1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 480 340 0 0 {name=l40 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 520 340 0 1 {name=l41 sig_type=std_logic lab=vss}
N 520 280 520 310 {}
N 520 370 520 460 {}
N 520 280 560 280 {}
C {devices/lab_wire.sym} 560 280 0 0 {name=w42 sig_type=std_logic lab=ba1}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 260 1 0 {name=Mba1_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 590 240 0 1 {name=l43 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 590 280 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 340 3 0 {name=Mba1_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 590 360 0 1 {name=l45 sig_type=std_logic lab=en1_b}
C {devices/lab_pin.sym} 590 320 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 560 280 560 320 {}
N 620 280 620 320 {}
N 620 280 620 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=Mta2 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 780 150 0 0 {name=l47 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 820 150 0 1 {name=l48 sig_type=std_logic lab=vss}
N 820 120 820 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=Mfta2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 700 260 0 0 {name=l49 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 740 260 0 1 {name=l50 sig_type=std_logic lab=vss}
N 820 180 820 200 {}
N 820 200 820 220 {}
N 820 200 740 200 {}
N 740 200 740 230 {}
C {devices/lab_wire.sym} 820 200 0 0 {name=w51 sig_type=std_logic lab=ta2}
N 740 290 740 460 {}
C {sg13g2_pr/cap_cmim.sym} 820 250 0 0 {name=Ca2 model=cap_cmim w=1.14u l=1.14u m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 340 0 0 {name=Mfba2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 780 340 0 0 {name=l52 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 820 340 0 1 {name=l53 sig_type=std_logic lab=vss}
N 820 280 820 310 {}
N 820 370 820 460 {}
N 820 280 860 280 {}
C {devices/lab_wire.sym} 860 280 0 0 {name=w54 sig_type=std_logic lab=ba2}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 260 1 0 {name=Mba2_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 890 240 0 1 {name=l55 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 890 280 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 340 3 0 {name=Mba2_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 890 360 0 1 {name=l57 sig_type=std_logic lab=en2_b}
C {devices/lab_pin.sym} 890 320 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 860 280 860 320 {}
N 920 280 920 320 {}
N 920 280 920 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=Mta3 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l59 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l60 sig_type=std_logic lab=vss}
N 1120 120 1120 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 260 0 0 {name=Mfta3 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l61 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l62 sig_type=std_logic lab=vss}
N 1120 180 1120 200 {}
N 1120 200 1120 220 {}
N 1120 200 1040 200 {}
N 1040 200 1040 230 {}
C {devices/lab_wire.sym} 1120 200 0 0 {name=w63 sig_type=std_logic lab=ta3}
N 1040 290 1040 460 {}
C {sg13g2_pr/cap_cmim.sym} 1120 250 0 0 {name=Ca3 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 340 0 0 {name=Mfba3 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l64 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1120 340 0 1 {name=l65 sig_type=std_logic lab=vss}
N 1120 280 1120 310 {}
N 1120 370 1120 460 {}
N 1120 280 1160 280 {}
C {devices/lab_wire.sym} 1160 280 0 0 {name=w66 sig_type=std_logic lab=ba3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 260 1 0 {name=Mba3_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1190 240 0 1 {name=l67 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 1190 280 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 340 3 0 {name=Mba3_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1190 360 0 1 {name=l69 sig_type=std_logic lab=en3_b}
C {devices/lab_pin.sym} 1190 320 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 1160 280 1160 320 {}
N 1220 280 1220 320 {}
N 1220 280 1220 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=Mta4 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l71 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l72 sig_type=std_logic lab=vss}
N 1420 120 1420 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 260 0 0 {name=Mfta4 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1300 260 0 0 {name=l73 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l74 sig_type=std_logic lab=vss}
N 1420 180 1420 200 {}
N 1420 200 1420 220 {}
N 1420 200 1340 200 {}
N 1340 200 1340 230 {}
C {devices/lab_wire.sym} 1420 200 0 0 {name=w75 sig_type=std_logic lab=ta4}
N 1340 290 1340 460 {}
C {sg13g2_pr/cap_cmim.sym} 1420 250 0 0 {name=Ca4 model=cap_cmim w=1.14u l=1.14u m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 340 0 0 {name=Mfba4 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l76 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1420 340 0 1 {name=l77 sig_type=std_logic lab=vss}
N 1420 280 1420 310 {}
N 1420 370 1420 460 {}
N 1420 280 1460 280 {}
C {devices/lab_wire.sym} 1460 280 0 0 {name=w78 sig_type=std_logic lab=ba4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1490 260 1 0 {name=Mba4_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1490 240 0 1 {name=l79 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 1490 280 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1490 340 3 0 {name=Mba4_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1490 360 0 1 {name=l81 sig_type=std_logic lab=en4_b}
C {devices/lab_pin.sym} 1490 320 0 1 {name=l82 sig_type=std_logic lab=vdd}
N 1460 280 1460 320 {}
N 1520 280 1520 320 {}
N 1520 280 1520 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=Mta5 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l83 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l84 sig_type=std_logic lab=vss}
N 1720 120 1720 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 260 0 0 {name=Mfta5 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1600 260 0 0 {name=l85 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1640 260 0 1 {name=l86 sig_type=std_logic lab=vss}
N 1720 180 1720 200 {}
N 1720 200 1720 220 {}
N 1720 200 1640 200 {}
N 1640 200 1640 230 {}
C {devices/lab_wire.sym} 1720 200 0 0 {name=w87 sig_type=std_logic lab=ta5}
N 1640 290 1640 460 {}
C {sg13g2_pr/cap_cmim.sym} 1720 250 0 0 {name=Ca5 model=cap_cmim w=1.14u l=1.14u m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 340 0 0 {name=Mfba5 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l88 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1720 340 0 1 {name=l89 sig_type=std_logic lab=vss}
N 1720 280 1720 310 {}
N 1720 370 1720 460 {}
N 1720 280 1760 280 {}
C {devices/lab_wire.sym} 1760 280 0 0 {name=w90 sig_type=std_logic lab=ba5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 260 1 0 {name=Mba5_n l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1790 240 0 1 {name=l91 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} 1790 280 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1790 340 3 0 {name=Mba5_p l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 1790 360 0 1 {name=l93 sig_type=std_logic lab=en5_b}
C {devices/lab_pin.sym} 1790 320 0 1 {name=l94 sig_type=std_logic lab=vdd}
N 1760 280 1760 320 {}
N 1820 280 1820 320 {}
N 1820 280 1820 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=Mta6 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l95 sig_type=std_logic lab=en6}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l96 sig_type=std_logic lab=vss}
N 2020 120 2020 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 260 0 0 {name=Mfta6 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l97 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1940 260 0 1 {name=l98 sig_type=std_logic lab=vss}
N 2020 180 2020 200 {}
N 2020 200 2020 220 {}
N 2020 200 1940 200 {}
N 1940 200 1940 230 {}
C {devices/lab_wire.sym} 2020 200 0 0 {name=w99 sig_type=std_logic lab=ta6}
N 1940 290 1940 460 {}
C {sg13g2_pr/cap_cmim.sym} 2020 250 0 0 {name=Ca6 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 340 0 0 {name=Mfba6 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1980 340 0 0 {name=l100 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 2020 340 0 1 {name=l101 sig_type=std_logic lab=vss}
N 2020 280 2020 310 {}
N 2020 370 2020 460 {}
N 2020 280 2060 280 {}
C {devices/lab_wire.sym} 2060 280 0 0 {name=w102 sig_type=std_logic lab=ba6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090 260 1 0 {name=Mba6_n l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 2090 240 0 1 {name=l103 sig_type=std_logic lab=en6}
C {devices/lab_pin.sym} 2090 280 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2090 340 3 0 {name=Mba6_p l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 2090 360 0 1 {name=l105 sig_type=std_logic lab=en6_b}
C {devices/lab_pin.sym} 2090 320 0 1 {name=l106 sig_type=std_logic lab=vdd}
N 2060 280 2060 320 {}
N 2120 280 2120 320 {}
N 2120 280 2120 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 150 0 0 {name=Mtxa l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 2320 150 0 0 {name=l107 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 2360 150 0 1 {name=l108 sig_type=std_logic lab=vss}
N 2360 120 2360 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 260 0 0 {name=Mftxa l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2240 260 0 0 {name=l109 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 2280 260 0 1 {name=l110 sig_type=std_logic lab=vss}
N 2360 180 2360 200 {}
N 2360 200 2360 220 {}
N 2360 200 2280 200 {}
N 2280 200 2280 230 {}
C {devices/lab_wire.sym} 2360 200 0 0 {name=w111 sig_type=std_logic lab=txa}
N 2280 290 2280 460 {}
C {sg13g2_pr/cap_cmim.sym} 2360 250 0 0 {name=Cxa model=cap_cmim w=3.43u l=3.43u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 340 0 0 {name=Mfbxa l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2320 340 0 0 {name=l112 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 2360 340 0 1 {name=l113 sig_type=std_logic lab=vss}
N 2360 280 2360 310 {}
N 2360 370 2360 460 {}
N 2360 280 2400 280 {}
C {devices/lab_wire.sym} 2400 280 0 0 {name=w114 sig_type=std_logic lab=bxa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2430 260 1 0 {name=Mbxa_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 2430 240 0 1 {name=l115 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 2430 280 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2430 340 3 0 {name=Mbxa_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 2430 360 0 1 {name=l117 sig_type=std_logic lab=cx_b}
C {devices/lab_pin.sym} 2430 320 0 1 {name=l118 sig_type=std_logic lab=vdd}
N 2400 280 2400 320 {}
N 2460 280 2460 320 {}
N 2460 320 2480 320 {}
N 2480 320 2480 880 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 770 2 1 {name=Mtb0 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 180 770 0 0 {name=l119 sig_type=std_logic lab=en0}
C {devices/lab_pin.sym} 220 770 0 1 {name=l120 sig_type=std_logic lab=vss}
N 220 800 220 920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 660 2 1 {name=Mftb0 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 40 660 0 0 {name=l121 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 80 660 0 1 {name=l122 sig_type=std_logic lab=vss}
N 220 740 220 720 {}
N 220 720 220 700 {}
N 220 720 80 720 {}
N 80 720 80 690 {}
C {devices/lab_wire.sym} 220 720 0 0 {name=w123 sig_type=std_logic lab=tb0}
N 80 630 80 460 {}
C {sg13g2_pr/cap_cmim.sym} 220 670 2 0 {name=Cb0_1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 610 2 0 {name=Cb0_2 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 610 2 1 {name=Mfmb0 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 140 610 0 0 {name=l124 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 180 610 0 1 {name=l125 sig_type=std_logic lab=vss}
N 220 640 180 640 {}
C {devices/lab_wire.sym} 180 640 0 0 {name=w126 sig_type=std_logic lab=mb0}
N 180 580 180 550 {}
N 180 550 150 550 {}
N 150 550 150 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 2 1 {name=Mfbb0 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 180 520 0 0 {name=l127 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 220 520 0 1 {name=l128 sig_type=std_logic lab=vss}
N 220 580 220 550 {}
N 220 490 220 460 {}
N 220 580 260 580 {}
C {devices/lab_wire.sym} 260 580 0 0 {name=w129 sig_type=std_logic lab=bb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 290 600 1 1 {name=Mbb0_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 290 620 0 1 {name=l130 sig_type=std_logic lab=en0}
C {devices/lab_pin.sym} 290 580 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 290 520 3 1 {name=Mbb0_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 290 500 0 1 {name=l132 sig_type=std_logic lab=en0_b}
C {devices/lab_pin.sym} 290 540 0 1 {name=l133 sig_type=std_logic lab=vdd}
N 260 580 260 540 {}
N 320 580 320 540 {}
N 320 580 320 880 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 770 2 1 {name=Mtb1 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 480 770 0 0 {name=l134 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 520 770 0 1 {name=l135 sig_type=std_logic lab=vss}
N 520 800 520 920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 2 1 {name=Mftb1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 400 660 0 0 {name=l136 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 440 660 0 1 {name=l137 sig_type=std_logic lab=vss}
N 520 740 520 720 {}
N 520 720 520 700 {}
N 520 720 440 720 {}
N 440 720 440 690 {}
C {devices/lab_wire.sym} 520 720 0 0 {name=w138 sig_type=std_logic lab=tb1}
N 440 630 440 460 {}
C {sg13g2_pr/cap_cmim.sym} 520 670 2 0 {name=Cb1 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 2 1 {name=Mfbb1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 480 580 0 0 {name=l139 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 520 580 0 1 {name=l140 sig_type=std_logic lab=vss}
N 520 640 520 610 {}
N 520 550 520 460 {}
N 520 640 560 640 {}
C {devices/lab_wire.sym} 560 640 0 0 {name=w141 sig_type=std_logic lab=bb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 660 1 1 {name=Mbb1_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 590 680 0 1 {name=l142 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 590 640 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 580 3 1 {name=Mbb1_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 590 560 0 1 {name=l144 sig_type=std_logic lab=en1_b}
C {devices/lab_pin.sym} 590 600 0 1 {name=l145 sig_type=std_logic lab=vdd}
N 560 640 560 600 {}
N 620 640 620 600 {}
N 620 640 620 880 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 770 2 1 {name=Mtb2 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 780 770 0 0 {name=l146 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 820 770 0 1 {name=l147 sig_type=std_logic lab=vss}
N 820 800 820 920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 660 2 1 {name=Mftb2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 700 660 0 0 {name=l148 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 740 660 0 1 {name=l149 sig_type=std_logic lab=vss}
N 820 740 820 720 {}
N 820 720 820 700 {}
N 820 720 740 720 {}
N 740 720 740 690 {}
C {devices/lab_wire.sym} 820 720 0 0 {name=w150 sig_type=std_logic lab=tb2}
N 740 630 740 460 {}
C {sg13g2_pr/cap_cmim.sym} 820 670 2 0 {name=Cb2 model=cap_cmim w=1.14u l=1.14u m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 580 2 1 {name=Mfbb2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 780 580 0 0 {name=l151 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 820 580 0 1 {name=l152 sig_type=std_logic lab=vss}
N 820 640 820 610 {}
N 820 550 820 460 {}
N 820 640 860 640 {}
C {devices/lab_wire.sym} 860 640 0 0 {name=w153 sig_type=std_logic lab=bb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 660 1 1 {name=Mbb2_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 890 680 0 1 {name=l154 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 890 640 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 580 3 1 {name=Mbb2_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 890 560 0 1 {name=l156 sig_type=std_logic lab=en2_b}
C {devices/lab_pin.sym} 890 600 0 1 {name=l157 sig_type=std_logic lab=vdd}
N 860 640 860 600 {}
N 920 640 920 600 {}
N 920 640 920 880 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 770 2 1 {name=Mtb3 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 1080 770 0 0 {name=l158 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l159 sig_type=std_logic lab=vss}
N 1120 800 1120 920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 660 2 1 {name=Mftb3 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l160 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1040 660 0 1 {name=l161 sig_type=std_logic lab=vss}
N 1120 740 1120 720 {}
N 1120 720 1120 700 {}
N 1120 720 1040 720 {}
N 1040 720 1040 690 {}
C {devices/lab_wire.sym} 1120 720 0 0 {name=w162 sig_type=std_logic lab=tb3}
N 1040 630 1040 460 {}
C {sg13g2_pr/cap_cmim.sym} 1120 670 2 0 {name=Cb3 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 580 2 1 {name=Mfbb3 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1080 580 0 0 {name=l163 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1120 580 0 1 {name=l164 sig_type=std_logic lab=vss}
N 1120 640 1120 610 {}
N 1120 550 1120 460 {}
N 1120 640 1160 640 {}
C {devices/lab_wire.sym} 1160 640 0 0 {name=w165 sig_type=std_logic lab=bb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 660 1 1 {name=Mbb3_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1190 680 0 1 {name=l166 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 1190 640 0 1 {name=l167 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 580 3 1 {name=Mbb3_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1190 560 0 1 {name=l168 sig_type=std_logic lab=en3_b}
C {devices/lab_pin.sym} 1190 600 0 1 {name=l169 sig_type=std_logic lab=vdd}
N 1160 640 1160 600 {}
N 1220 640 1220 600 {}
N 1220 640 1220 880 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 770 2 1 {name=Mtb4 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 1380 770 0 0 {name=l170 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l171 sig_type=std_logic lab=vss}
N 1420 800 1420 920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 660 2 1 {name=Mftb4 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1300 660 0 0 {name=l172 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1340 660 0 1 {name=l173 sig_type=std_logic lab=vss}
N 1420 740 1420 720 {}
N 1420 720 1420 700 {}
N 1420 720 1340 720 {}
N 1340 720 1340 690 {}
C {devices/lab_wire.sym} 1420 720 0 0 {name=w174 sig_type=std_logic lab=tb4}
N 1340 630 1340 460 {}
C {sg13g2_pr/cap_cmim.sym} 1420 670 2 0 {name=Cb4 model=cap_cmim w=1.14u l=1.14u m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 580 2 1 {name=Mfbb4 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 1380 580 0 0 {name=l175 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l176 sig_type=std_logic lab=vss}
N 1420 640 1420 610 {}
N 1420 550 1420 460 {}
N 1420 640 1460 640 {}
C {devices/lab_wire.sym} 1460 640 0 0 {name=w177 sig_type=std_logic lab=bb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1490 660 1 1 {name=Mbb4_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1490 680 0 1 {name=l178 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 1490 640 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1490 580 3 1 {name=Mbb4_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1490 560 0 1 {name=l180 sig_type=std_logic lab=en4_b}
C {devices/lab_pin.sym} 1490 600 0 1 {name=l181 sig_type=std_logic lab=vdd}
N 1460 640 1460 600 {}
N 1520 640 1520 600 {}
N 1520 640 1520 880 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 770 2 1 {name=Mtb5 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 1680 770 0 0 {name=l182 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l183 sig_type=std_logic lab=vss}
N 1720 800 1720 920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 660 2 1 {name=Mftb5 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1600 660 0 0 {name=l184 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1640 660 0 1 {name=l185 sig_type=std_logic lab=vss}
N 1720 740 1720 720 {}
N 1720 720 1720 700 {}
N 1720 720 1640 720 {}
N 1640 720 1640 690 {}
C {devices/lab_wire.sym} 1720 720 0 0 {name=w186 sig_type=std_logic lab=tb5}
N 1640 630 1640 460 {}
C {sg13g2_pr/cap_cmim.sym} 1720 670 2 0 {name=Cb5 model=cap_cmim w=1.14u l=1.14u m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 580 2 1 {name=Mfbb5 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1680 580 0 0 {name=l187 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1720 580 0 1 {name=l188 sig_type=std_logic lab=vss}
N 1720 640 1720 610 {}
N 1720 550 1720 460 {}
N 1720 640 1760 640 {}
C {devices/lab_wire.sym} 1760 640 0 0 {name=w189 sig_type=std_logic lab=bb5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 660 1 1 {name=Mbb5_n l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1790 680 0 1 {name=l190 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} 1790 640 0 1 {name=l191 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1790 580 3 1 {name=Mbb5_p l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 1790 560 0 1 {name=l192 sig_type=std_logic lab=en5_b}
C {devices/lab_pin.sym} 1790 600 0 1 {name=l193 sig_type=std_logic lab=vdd}
N 1760 640 1760 600 {}
N 1820 640 1820 600 {}
N 1820 640 1820 880 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 770 2 1 {name=Mtb6 l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 1980 770 0 0 {name=l194 sig_type=std_logic lab=en6}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l195 sig_type=std_logic lab=vss}
N 2020 800 2020 920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 660 2 1 {name=Mftb6 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l196 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1940 660 0 1 {name=l197 sig_type=std_logic lab=vss}
N 2020 740 2020 720 {}
N 2020 720 2020 700 {}
N 2020 720 1940 720 {}
N 1940 720 1940 690 {}
C {devices/lab_wire.sym} 2020 720 0 0 {name=w198 sig_type=std_logic lab=tb6}
N 1940 630 1940 460 {}
C {sg13g2_pr/cap_cmim.sym} 2020 670 2 0 {name=Cb6 model=cap_cmim w=1.14u l=1.14u m=32 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 580 2 1 {name=Mfbb6 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1980 580 0 0 {name=l199 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l200 sig_type=std_logic lab=vss}
N 2020 640 2020 610 {}
N 2020 550 2020 460 {}
N 2020 640 2060 640 {}
C {devices/lab_wire.sym} 2060 640 0 0 {name=w201 sig_type=std_logic lab=bb6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090 660 1 1 {name=Mbb6_n l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 2090 680 0 1 {name=l202 sig_type=std_logic lab=en6}
C {devices/lab_pin.sym} 2090 640 0 1 {name=l203 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2090 580 3 1 {name=Mbb6_p l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 2090 560 0 1 {name=l204 sig_type=std_logic lab=en6_b}
C {devices/lab_pin.sym} 2090 600 0 1 {name=l205 sig_type=std_logic lab=vdd}
N 2060 640 2060 600 {}
N 2120 640 2120 600 {}
N 2120 640 2120 880 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 770 2 1 {name=Mtxb l=0.4u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.095p ps=2.36u pd=1.26u"}
C {devices/lab_pin.sym} 2320 770 0 0 {name=l206 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 2360 770 0 1 {name=l207 sig_type=std_logic lab=vss}
N 2360 800 2360 920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 660 2 1 {name=Mftxb l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2240 660 0 0 {name=l208 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 2280 660 0 1 {name=l209 sig_type=std_logic lab=vss}
N 2360 740 2360 720 {}
N 2360 720 2360 700 {}
N 2360 720 2280 720 {}
N 2280 720 2280 690 {}
C {devices/lab_wire.sym} 2360 720 0 0 {name=w210 sig_type=std_logic lab=txb}
N 2280 630 2280 460 {}
C {sg13g2_pr/cap_cmim.sym} 2360 670 2 0 {name=Cxb model=cap_cmim w=3.43u l=3.43u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 580 2 1 {name=Mfbxb l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 2320 580 0 0 {name=l211 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 2360 580 0 1 {name=l212 sig_type=std_logic lab=vss}
N 2360 640 2360 610 {}
N 2360 550 2360 460 {}
N 2360 640 2400 640 {}
C {devices/lab_wire.sym} 2400 640 0 0 {name=w213 sig_type=std_logic lab=bxb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2430 660 1 1 {name=Mbxb_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 2430 680 0 1 {name=l214 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 2430 640 0 1 {name=l215 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2430 580 3 1 {name=Mbxb_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 2430 560 0 1 {name=l216 sig_type=std_logic lab=cx_b}
C {devices/lab_pin.sym} 2430 600 0 1 {name=l217 sig_type=std_logic lab=vdd}
N 2400 640 2400 600 {}
N 2460 640 2460 600 {}
N 2460 600 2500 600 {}
N 2500 600 2500 40 {}
N -120 460 80 460 {}
N 80 460 150 460 {}
N 150 460 220 460 {}
N 220 460 440 460 {}
N 440 460 520 460 {}
N 520 460 740 460 {}
N 740 460 820 460 {}
N 820 460 1040 460 {}
N 1040 460 1120 460 {}
N 1120 460 1340 460 {}
N 1340 460 1420 460 {}
N 1420 460 1640 460 {}
N 1640 460 1720 460 {}
N 1720 460 1940 460 {}
N 1940 460 2020 460 {}
N 2020 460 2280 460 {}
N 2280 460 2360 460 {}
N 2360 460 2560 460 {}
C {devices/ipin.sym} -120 460 0 0 {name=p218 lab=vcm}
N -120 0 220 0 {}
N 220 0 520 0 {}
N 520 0 820 0 {}
N 820 0 1120 0 {}
N 1120 0 1420 0 {}
N 1420 0 1720 0 {}
N 1720 0 2020 0 {}
N 2020 0 2360 0 {}
N 2360 0 2560 0 {}
N -120 40 320 40 {}
N 320 40 620 40 {}
N 620 40 920 40 {}
N 920 40 1220 40 {}
N 1220 40 1520 40 {}
N 1520 40 1820 40 {}
N 1820 40 2120 40 {}
N 2120 40 2500 40 {}
N 2500 40 2560 40 {}
N -120 920 220 920 {}
N 220 920 520 920 {}
N 520 920 820 920 {}
N 820 920 1120 920 {}
N 1120 920 1420 920 {}
N 1420 920 1720 920 {}
N 1720 920 2020 920 {}
N 2020 920 2360 920 {}
N 2360 920 2560 920 {}
N -120 880 320 880 {}
N 320 880 620 880 {}
N 620 880 920 880 {}
N 920 880 1220 880 {}
N 1220 880 1520 880 {}
N 1520 880 1820 880 {}
N 1820 880 2120 880 {}
N 2120 880 2480 880 {}
N 2480 880 2560 880 {}
C {devices/iopin.sym} -120 0 0 1 {name=p219 lab=inn}
C {devices/iopin.sym} -120 40 0 1 {name=p220 lab=outn}
C {devices/iopin.sym} -120 920 0 1 {name=p221 lab=inp}
C {devices/iopin.sym} -120 880 0 1 {name=p222 lab=outp}
T {bit 0: two unit MIMs in series (1.07 fF), the middle node flushed by a 0.15/0.4 NMOS} 40 -110 0 0 0.2 0.2 {}
T {0.5/0.4 ng=2, bus on the shared drain:} 530 110 0 0 0.15 0.15 {}
T {0.35 fF on the input bus per bit} 530 124 0 0 0.15 0.15 {}
T {0.3/0.4: flush} 380 300 0 0 0.15 0.15 {}
T {in 1 ns} 380 314 0 0 0.15 0.15 {}
T {TG 0.5/1 at L=0.3} 550 400 0 0 0.15 0.15 {}
T {TG 1/2 and flush 0.5/0.4} 1750 400 0 0 0.15 0.15 {}
T {for the 17 fF bit} 1750 414 0 0 0.15 0.15 {}
T {as bit 5 (34 fF)} 2050 400 0 0 0.15 0.15 {}
T {Cx 3.43 um square, 18.2 fF: the effective plate capacitance of the drawn cell (19 fF at typ), set a little low because Cx follows the MIM corner and the plate does not} 2220 -50 0 0 0.2 0.2 {}
T {negative feedback, inp to outn} 2220 960 0 0 0.2 0.2 {}
T {negative feedback, inn to outp} 2220 -30 0 0 0.2 0.2 {}
