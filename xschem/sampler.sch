v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=vinp}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=vinn}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=inp}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=inn}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=str}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=str_b}
C {devices/ipin.sym} -400 -420 0 0 {name=p10 lab=crs}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=crs_b}
C {devices/ipin.sym} -400 -380 0 0 {name=p12 lab=sh}
C {devices/ipin.sym} -400 -360 0 0 {name=p13 lab=sh_b}
C {devices/ipin.sym} -400 -340 0 0 {name=p14 lab=shz}
C {devices/ipin.sym} -400 -320 0 0 {name=p15 lab=shz_b}
C {devices/ipin.sym} -400 -300 0 0 {name=p16 lab=rst}
C {devices/ipin.sym} -400 -280 0 0 {name=p17 lab=rst_b}
T {ports} -400 -660 0 0 0.3 0.3 {}
T {sampling capacitors} 0 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -560 0 0 {name=CSa model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -590 0 1 {name=l1 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l2 sig_type=std_logic lab=ca}
T {100 fF, bottom plate on the driven side} 60 -530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 -560 0 0 {name=CSb model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -590 0 1 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l4 sig_type=std_logic lab=cb}
T {100 fF} 360 -530 0 0 0.15 0.15 {}
T {straight and crossed tracking} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=Mstr_a_n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l5 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l6 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l7 sig_type=std_logic lab=str}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -360 0 0 {name=Mstr_a_p l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 180 -390 0 1 {name=l9 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l10 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 140 -360 0 0 {name=l11 sig_type=std_logic lab=str_b}
C {devices/lab_pin.sym} 180 -360 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pixel 0.33 to 0.88 V, tracks to 0.01 % in 95 ns at slow_cold} -20 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 0 {name=Mstr_b_n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l13 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l14 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l15 sig_type=std_logic lab=str}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -360 0 0 {name=Mstr_b_p l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 580 -390 0 1 {name=l17 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l18 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l19 sig_type=std_logic lab=str_b}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=Mcrs_a_n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l21 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l22 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l23 sig_type=std_logic lab=crs}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -220 0 0 {name=Mcrs_a_p l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 180 -250 0 1 {name=l25 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 180 -190 0 1 {name=l26 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 140 -220 0 0 {name=l27 sig_type=std_logic lab=crs_b}
C {devices/lab_pin.sym} 180 -220 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 0 {name=Mcrs_b_n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l29 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l30 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l31 sig_type=std_logic lab=crs}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -220 0 0 {name=Mcrs_b_p l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 580 -250 0 1 {name=l33 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 580 -190 0 1 {name=l34 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 540 -220 0 0 {name=l35 sig_type=std_logic lab=crs_b}
C {devices/lab_pin.sym} 580 -220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {input plate shorts} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=Msh_n l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l37 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 20 10 0 1 {name=l38 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l39 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -20 0 0 {name=Msh_p l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l41 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 180 10 0 1 {name=l42 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 140 -20 0 0 {name=l43 sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 180 -20 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {sees CS/2 only, Ron x 50 fF < 1 ns at typ} -20 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -20 0 0 {name=Mshz_n l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l45 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 420 10 0 1 {name=l46 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l47 sig_type=std_logic lab=shz}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -20 0 0 {name=Mshz_p l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l49 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 580 10 0 1 {name=l50 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 540 -20 0 0 {name=l51 sig_type=std_logic lab=shz_b}
C {devices/lab_pin.sym} 580 -20 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {input bus reset} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=Mrst_a_n l=0.3u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.19p ps=3.36u pd=1.76u"}
C {devices/lab_pin.sym} 20 150 0 1 {name=l53 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 210 0 1 {name=l54 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 180 0 0 {name=l55 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 180 0 1 {name=l56 sig_type=std_logic lab=vss}
T {carries the CS tracking current at VCM, two fingers share the bus-side drain} 80 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 180 0 0 {name=Mrst_a_p l=0.3u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.38p ps=5.36u pd=2.76u"}
C {devices/lab_pin.sym} 180 150 0 1 {name=l57 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 180 210 0 1 {name=l58 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 140 180 0 0 {name=l59 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 180 180 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=Mrst_b_n l=0.3u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.19p ps=3.36u pd=1.76u"}
C {devices/lab_pin.sym} 420 150 0 1 {name=l61 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 210 0 1 {name=l62 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 380 180 0 0 {name=l63 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 420 180 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 180 0 0 {name=Mrst_b_p l=0.3u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.38p ps=5.36u pd=2.76u"}
C {devices/lab_pin.sym} 580 150 0 1 {name=l65 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 580 210 0 1 {name=l66 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 180 0 0 {name=l67 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 580 180 0 1 {name=l68 sig_type=std_logic lab=vdd}
