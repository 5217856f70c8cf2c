v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -90 -200 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 20 -200 0 0 {name=p3 lab=str}
C {devices/ipin.sym} 130 -200 0 0 {name=p4 lab=str_b}
C {devices/ipin.sym} 240 -200 0 0 {name=p5 lab=crs}
C {devices/ipin.sym} 350 -200 0 0 {name=p6 lab=crs_b}
C {devices/ipin.sym} 460 -200 0 0 {name=p7 lab=sh}
C {devices/ipin.sym} 570 -200 0 0 {name=p8 lab=sh_b}
C {devices/ipin.sym} 680 -200 0 0 {name=p9 lab=shz}
C {devices/ipin.sym} 790 -200 0 0 {name=p10 lab=shz_b}
C {devices/ipin.sym} 900 -200 0 0 {name=p11 lab=rst}
C {devices/ipin.sym} 1010 -200 0 0 {name=p12 lab=rst_b}
T {supplies and phases} -200 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} -120 -40 0 0 {name=p13 lab=vinp}
N -120 -40 0 -40 {}
C {devices/ipin.sym} -120 -80 0 0 {name=p14 lab=vinn}
N -120 -80 60 -80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 1 0 {name=Mstr_a_n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 200 80 0 1 {name=l15 sig_type=std_logic lab=str}
C {devices/lab_pin.sym} 200 120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 3 0 {name=Mstr_a_p l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 200 200 0 1 {name=l17 sig_type=std_logic lab=str_b}
C {devices/lab_pin.sym} 200 160 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 170 120 170 160 {}
N 230 120 230 160 {}
N 0 140 170 140 {}
N 230 140 400 140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 1 0 {name=Mcrs_a_n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 200 220 0 1 {name=l19 sig_type=std_logic lab=crs}
C {devices/lab_pin.sym} 200 260 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 3 0 {name=Mcrs_a_p l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 200 340 0 1 {name=l21 sig_type=std_logic lab=crs_b}
C {devices/lab_pin.sym} 200 300 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 170 260 170 300 {}
N 230 260 230 300 {}
N 60 280 170 280 {}
N 230 280 400 280 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 1 0 {name=Mcrs_b_n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 200 440 0 1 {name=l23 sig_type=std_logic lab=crs}
C {devices/lab_pin.sym} 200 480 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 3 0 {name=Mcrs_b_p l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 200 560 0 1 {name=l25 sig_type=std_logic lab=crs_b}
C {devices/lab_pin.sym} 200 520 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 170 480 170 520 {}
N 230 480 230 520 {}
N 0 500 170 500 {}
N 230 500 400 500 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 1 0 {name=Mstr_b_n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 200 580 0 1 {name=l27 sig_type=std_logic lab=str}
C {devices/lab_pin.sym} 200 620 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 3 0 {name=Mstr_b_p l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 200 700 0 1 {name=l29 sig_type=std_logic lab=str_b}
C {devices/lab_pin.sym} 200 660 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 170 620 170 660 {}
N 230 620 230 660 {}
N 60 640 170 640 {}
N 230 640 400 640 {}
T {TG 2/4 at L=0.3: under 8 kOhm from 0.1 to 1.1 V at slow_cold} 120 40 0 0 0.2 0.2 {}
T {over the pixel common mode 0.4 to 0.8 V +-75 mV} 120 56 0 0 0.2 0.2 {}
T {crs crosses the inputs in swapped slots} 120 740 0 0 0.2 0.2 {}
N 0 -40 0 140 {}
N 0 140 0 500 {}
N 0 500 0 660 {}
N 60 -80 60 280 {}
N 60 280 60 640 {}
N 60 640 60 660 {}
N 400 140 400 200 {}
N 400 200 400 280 {}
N 400 500 400 560 {}
N 400 560 400 640 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 380 0 0 {name=Msh_n l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 440 380 0 0 {name=l31 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 480 380 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 380 0 1 {name=Msh_p l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 580 380 0 1 {name=l33 sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 540 380 0 0 {name=l34 sig_type=std_logic lab=vdd}
N 480 350 540 350 {}
N 480 410 540 410 {}
N 510 350 510 200 {}
N 510 410 510 560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 380 0 0 {name=Mshz_n l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 600 380 0 0 {name=l35 sig_type=std_logic lab=shz}
C {devices/lab_pin.sym} 640 380 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 380 0 1 {name=Mshz_p l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 740 380 0 1 {name=l37 sig_type=std_logic lab=shz_b}
C {devices/lab_pin.sym} 700 380 0 0 {name=l38 sig_type=std_logic lab=vdd}
N 640 350 700 350 {}
N 640 410 700 410 {}
N 670 350 670 200 {}
N 670 410 670 560 {}
T {shorts 1/2 at L=0.3: CS/2 settles in under 1 ns} 440 450 0 0 0.2 0.2 {}
N 400 200 510 200 {}
N 510 200 670 200 {}
N 670 200 800 200 {}
C {devices/lab_wire.sym} 670 200 0 0 {name=w39 sig_type=std_logic lab=ca}
N 400 560 510 560 {}
N 510 560 670 560 {}
N 670 560 800 560 {}
C {devices/lab_wire.sym} 670 560 0 0 {name=w40 sig_type=std_logic lab=cb}
C {sg13g2_pr/cap_cmim.sym} 830 200 1 0 {name=CSa model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 830 560 1 0 {name=CSb model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
T {CS 100 fF} 780 140 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1200 200 0 0 {name=p41 lab=inn}
C {devices/iopin.sym} 1200 560 0 0 {name=p42 lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 290 0 0 {name=Mrst_a_n l=0.3u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.19p ps=3.36u pd=1.76u"}
C {devices/lab_pin.sym} 930 290 0 0 {name=l43 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 970 290 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 290 0 1 {name=Mrst_a_p l=0.3u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.38p ad=0.68p ps=2.76u pd=5.36u"}
C {devices/lab_pin.sym} 1070 290 0 1 {name=l45 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1030 290 0 0 {name=l46 sig_type=std_logic lab=vdd}
N 970 260 1030 260 {}
N 970 320 1030 320 {}
N 1000 260 1000 200 {}
N 1000 320 1000 380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 470 0 0 {name=Mrst_b_n l=0.3u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.19p ad=0.34p ps=1.76u pd=3.36u"}
C {devices/lab_pin.sym} 930 470 0 0 {name=l47 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 970 470 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 470 0 1 {name=Mrst_b_p l=0.3u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.38p ps=5.36u pd=2.76u"}
C {devices/lab_pin.sym} 1070 470 0 1 {name=l49 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 1030 470 0 0 {name=l50 sig_type=std_logic lab=vdd}
N 970 440 1030 440 {}
N 970 500 1030 500 {}
N 1000 440 1000 380 {}
N 1000 500 1000 560 {}
N 860 200 1000 200 {}
N 1000 200 1200 200 {}
N 860 560 1000 560 {}
N 1000 560 1200 560 {}
C {devices/ipin.sym} 1200 380 0 0 {name=p51 lab=vcm}
N 1000 380 1200 380 {}
T {reset TG 1/2 ng=2 at L=0.3, bus on the shared diffusion:} 1090 280 0 0 0.2 0.2 {}
T {settles the bus node in a few ns at VCM at slow_cold} 1090 296 0 0 0.2 0.2 {}
