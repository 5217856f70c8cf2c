v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -30 -200 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -200 0 0 {name=p3 lab=seln}
C {devices/ipin.sym} 230 -200 0 0 {name=p4 lab=seln_b}
C {devices/ipin.sym} 360 -200 0 0 {name=p5 lab=sels}
C {devices/ipin.sym} 490 -200 0 0 {name=p6 lab=sels_b}
C {devices/ipin.sym} 620 -200 0 0 {name=p7 lab=clr}
C {devices/ipin.sym} 750 -200 0 0 {name=p8 lab=clr_b}
T {supplies and switch controls} -160 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 0 0 1 {name=p9 lab=outp}
C {devices/iopin.sym} -160 40 0 1 {name=p10 lab=inn}
C {devices/iopin.sym} -160 80 0 1 {name=p11 lab=inp}
C {devices/iopin.sym} -160 120 0 1 {name=p12 lab=outn}
T {column buses in their mirror order} -160 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=Mxa_inn l=0.4u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.544p ad=0.304p ps=4.56u pd=2.36u"}
C {devices/lab_pin.sym} 80 260 0 0 {name=l13 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 120 260 0 1 {name=l14 sig_type=std_logic lab=vss}
N 120 230 120 40 {}
N 120 290 120 440 {}
T {1.6/0.4 ng=2: L=0.4 gives the least R per um at VCM at} 20 310 0 0 0.2 0.2 {}
T {slow_cold, so the bus side (shared drain) stays small} 20 326 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=Mya_inn l=0.4u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.544p ad=0.304p ps=4.56u pd=2.36u"}
C {devices/lab_pin.sym} 240 260 0 0 {name=l15 sig_type=std_logic lab=sels}
C {devices/lab_pin.sym} 280 260 0 1 {name=l16 sig_type=std_logic lab=vss}
N 280 230 280 40 {}
N 280 290 280 380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=Mya_outp_n l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.57p ad=1.02p ps=3.76u pd=7.36u"}
C {devices/lab_pin.sym} 400 260 0 0 {name=l17 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 440 260 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 1 {name=Mya_outp_p l=0.3u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.7p ad=0.95p ps=11.36u pd=5.76u"}
C {devices/lab_pin.sym} 540 260 0 1 {name=l19 sig_type=std_logic lab=seln_b}
C {devices/lab_pin.sym} 500 260 0 0 {name=l20 sig_type=std_logic lab=vdd}
N 440 230 500 230 {}
N 440 290 500 290 {}
N 470 230 470 0 {}
N 470 290 470 380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=Mxa_outp_n l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.57p ad=1.02p ps=3.76u pd=7.36u"}
C {devices/lab_pin.sym} 600 260 0 0 {name=l21 sig_type=std_logic lab=sels}
C {devices/lab_pin.sym} 640 260 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 1 {name=Mxa_outp_p l=0.3u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.7p ad=0.95p ps=11.36u pd=5.76u"}
C {devices/lab_pin.sym} 740 260 0 1 {name=l23 sig_type=std_logic lab=sels_b}
C {devices/lab_pin.sym} 700 260 0 0 {name=l24 sig_type=std_logic lab=vdd}
N 640 230 700 230 {}
N 640 290 700 290 {}
N 670 230 670 0 {}
N 670 290 670 440 {}
T {TG N 3/0.4, P 5/0.3: at most 5.2 kOhm over VCM +-320 mV at slow_cold,} 400 140 0 0 0.2 0.2 {}
T {so the access path stays under 15 kOhm; plate on the shared drain} 400 156 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 410 0 0 {name=CHa model=cap_cmim w=15.88u l=15.88u m=1 spiceprefix=X}
T {381 fF: with its plate to ground (about 19 fF) it holds 400 fF} 100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 410 0 0 {name=Mclr_a_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 350 410 0 0 {name=l25 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 390 410 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 470 410 0 1 {name=Mclr_a_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 490 410 0 1 {name=l27 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 450 410 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {clear 0.5/1 at L=0.3: one phi1 clears 400 fF to 0.01 %} 330 480 0 0 0.2 0.2 {}
T {at slow_cold; wider adds PMOS junction leakage at fast_hot} 330 496 0 0 0.2 0.2 {}
N 100 380 200 380 {}
N 200 380 280 380 {}
N 280 380 390 380 {}
N 390 380 450 380 {}
N 450 380 470 380 {}
N 470 380 720 380 {}
C {devices/lab_wire.sym} 390 380 0 0 {name=w30 sig_type=std_logic lab=ya}
N 100 440 120 440 {}
N 120 440 200 440 {}
N 200 440 390 440 {}
N 390 440 450 440 {}
N 450 440 670 440 {}
N 670 440 700 440 {}
N 700 440 720 440 {}
C {devices/lab_wire.sym} 450 440 0 0 {name=w31 sig_type=std_logic lab=xa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 1 {name=Mxb_inp l=0.4u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.544p ad=0.304p ps=4.56u pd=2.36u"}
C {devices/lab_pin.sym} 1420 260 0 1 {name=l32 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l33 sig_type=std_logic lab=vss}
N 1380 230 1380 80 {}
N 1380 290 1380 440 {}
T {1.6/0.4 ng=2: L=0.4 gives the least R per um at VCM at} 1091.2 310 0 0 0.2 0.2 {}
T {slow_cold, so the bus side (shared drain) stays small} 1098.3999999999999 326 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 260 0 1 {name=Myb_inp l=0.4u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.544p ad=0.304p ps=4.56u pd=2.36u"}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l34 sig_type=std_logic lab=sels}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l35 sig_type=std_logic lab=vss}
N 1220 230 1220 80 {}
N 1220 290 1220 380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 1 {name=Myb_outn_n l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.57p ad=1.02p ps=3.76u pd=7.36u"}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l36 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 260 0 0 {name=Myb_outn_p l=0.3u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.7p ad=0.95p ps=11.36u pd=5.76u"}
C {devices/lab_pin.sym} 960 260 0 0 {name=l38 sig_type=std_logic lab=seln_b}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 1060 230 1000 230 {}
N 1060 290 1000 290 {}
N 1030 230 1030 120 {}
N 1030 290 1030 380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 260 0 1 {name=Mxb_outn_n l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.57p ad=1.02p ps=3.76u pd=7.36u"}
C {devices/lab_pin.sym} 900 260 0 1 {name=l40 sig_type=std_logic lab=sels}
C {devices/lab_pin.sym} 860 260 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=Mxb_outn_p l=0.3u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.7p ad=0.95p ps=11.36u pd=5.76u"}
C {devices/lab_pin.sym} 760 260 0 0 {name=l42 sig_type=std_logic lab=sels_b}
C {devices/lab_pin.sym} 800 260 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 860 230 800 230 {}
N 860 290 800 290 {}
N 830 230 830 120 {}
N 830 290 830 440 {}
T {TG N 3/0.4, P 5/0.3: at most 5.2 kOhm over VCM +-320 mV at slow_cold,} 603.2 140 0 0 0.2 0.2 {}
T {so the access path stays under 15 kOhm; plate on the shared drain} 632.0 156 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 410 0 0 {name=CHb model=cap_cmim w=15.88u l=15.88u m=1 spiceprefix=X}
T {381 fF: with its plate to ground (about 19 fF) it holds 400 fF} 1276.8 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 410 0 1 {name=Mclr_b_n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1150 410 0 1 {name=l44 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1110 410 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 410 0 0 {name=Mclr_b_p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1010 410 0 0 {name=l46 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 1050 410 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {clear 0.5/1 at L=0.3: one phi1 clears 400 fF to 0.01 %} 781.2 480 0 0 0.2 0.2 {}
T {at slow_cold; wider adds PMOS junction leakage at fast_hot} 752.3999999999999 496 0 0 0.2 0.2 {}
N 1400 380 1300 380 {}
N 1300 380 1220 380 {}
N 1220 380 1110 380 {}
N 1110 380 1050 380 {}
N 1050 380 1030 380 {}
N 1030 380 780 380 {}
C {devices/lab_wire.sym} 1110 380 0 0 {name=w49 sig_type=std_logic lab=yb}
N 1400 440 1380 440 {}
N 1380 440 1300 440 {}
N 1300 440 1110 440 {}
N 1110 440 1050 440 {}
N 1050 440 830 440 {}
N 830 440 800 440 {}
N 800 440 780 440 {}
C {devices/lab_wire.sym} 1050 440 0 0 {name=w50 sig_type=std_logic lab=xb}
N -160 0 470 0 {}
N 470 0 670 0 {}
N 670 0 1660 0 {}
N -160 40 120 40 {}
N 120 40 280 40 {}
N 280 40 1660 40 {}
N -160 80 1220 80 {}
N 1220 80 1380 80 {}
N 1380 80 1660 80 {}
N -160 120 830 120 {}
N 830 120 1030 120 {}
N 1030 120 1660 120 {}
