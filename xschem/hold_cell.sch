v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=seln}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=seln_b}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=sels}
C {devices/ipin.sym} -400 -420 0 0 {name=p10 lab=sels_b}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=clr}
C {devices/ipin.sym} -400 -380 0 0 {name=p12 lab=clr_b}
T {ports} -400 -660 0 0 0.3 0.3 {}
T {holding capacitors} 0 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -560 0 0 {name=CHa model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -590 0 1 {name=l1 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l2 sig_type=std_logic lab=xa}
T {400 fF, gain CS/CH = 1/4} 60 -530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 -560 0 0 {name=CHb model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -590 0 1 {name=l3 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l4 sig_type=std_logic lab=xb}
T {400 fF} 360 -530 0 0 0.15 0.15 {}
T {normal access} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=Mxa_inn l=0.4u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.51p ad=0.285p ps=4.36u pd=2.26u"}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l10 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l11 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input bus at VCM, two fingers share the bus-side drain to keep the input node small} 80 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=Mxb_inp l=0.4u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.51p ad=0.285p ps=4.36u pd=2.26u"}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l13 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l14 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l15 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=Mya_outp_n l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.57p ad=1.02p ps=3.76u pd=7.36u"}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l18 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l19 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -160 0 0 {name=Mya_outp_p l=0.4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=1.14p ps=13.36u pd=6.76u"}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l22 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l23 sig_type=std_logic lab=seln_b}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {output bus swings 0.19 to 0.79 V, Ron < 5.2 kOhm at typ} 280 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=Myb_outn_n l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.57p ad=1.02p ps=3.76u pd=7.36u"}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l26 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l27 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -40 0 0 {name=Myb_outn_p l=0.4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=1.14p ps=13.36u pd=6.76u"}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 -10 0 1 {name=l30 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l31 sig_type=std_logic lab=seln_b}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {swapped access} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=Mya_inn l=0.4u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.51p ad=0.285p ps=4.36u pd=2.26u"}
C {devices/lab_pin.sym} 20 110 0 1 {name=l33 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 170 0 1 {name=l34 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} -20 140 0 0 {name=l35 sig_type=std_logic lab=sels}
C {devices/lab_pin.sym} 20 140 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Myb_inp l=0.4u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.51p ad=0.285p ps=4.36u pd=2.26u"}
C {devices/lab_pin.sym} 20 230 0 1 {name=l37 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 290 0 1 {name=l38 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l39 sig_type=std_logic lab=sels}
C {devices/lab_pin.sym} 20 260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 140 0 0 {name=Mxa_outp_n l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.57p ad=1.02p ps=3.76u pd=7.36u"}
C {devices/lab_pin.sym} 320 110 0 1 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 170 0 1 {name=l42 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 280 140 0 0 {name=l43 sig_type=std_logic lab=sels}
C {devices/lab_pin.sym} 320 140 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 140 0 0 {name=Mxa_outp_p l=0.4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=1.14p ps=13.36u pd=6.76u"}
C {devices/lab_pin.sym} 480 110 0 1 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 170 0 1 {name=l46 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 440 140 0 0 {name=l47 sig_type=std_logic lab=sels_b}
C {devices/lab_pin.sym} 480 140 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=Mxb_outn_n l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.57p ad=1.02p ps=3.76u pd=7.36u"}
C {devices/lab_pin.sym} 320 230 0 1 {name=l49 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 290 0 1 {name=l50 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 280 260 0 0 {name=l51 sig_type=std_logic lab=sels}
C {devices/lab_pin.sym} 320 260 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 260 0 0 {name=Mxb_outn_p l=0.4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=1.14p ps=13.36u pd=6.76u"}
C {devices/lab_pin.sym} 480 230 0 1 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 290 0 1 {name=l54 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 440 260 0 0 {name=l55 sig_type=std_logic lab=sels_b}
C {devices/lab_pin.sym} 480 260 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {clear} 0 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=Mclr_a_n l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 20 410 0 1 {name=l57 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 470 0 1 {name=l58 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} -20 440 0 0 {name=l59 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 20 440 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 440 0 0 {name=Mclr_a_p l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 180 410 0 1 {name=l61 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 180 470 0 1 {name=l62 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 140 440 0 0 {name=l63 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 180 440 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {Ron < 11 kOhm at typ, clears in one phi1} -20 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 440 0 0 {name=Mclr_b_n l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 520 410 0 1 {name=l65 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 520 470 0 1 {name=l66 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 480 440 0 0 {name=l67 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 520 440 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 440 0 0 {name=Mclr_b_p l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 680 410 0 1 {name=l69 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 680 470 0 1 {name=l70 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 640 440 0 0 {name=l71 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 680 440 0 1 {name=l72 sig_type=std_logic lab=vdd}
