v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M20 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.36p ad=4.56p ps=38.12u pd=25.52u"}
C {devices/lab_pin.sym} 120 130 0 0 {name=l0 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 80 100 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 70 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 100 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {10 uA diode, gm/Id 20} 40 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=M21 l=0.5u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=38.28p ad=36.48p ps=216.8u pd=204.2u"}
C {devices/lab_pin.sym} 380 130 0 0 {name=l4 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 340 100 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 380 70 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 100 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {80 uA tail, Vsd 0.09 V at slow_cold} 300 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=M22 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.08p ad=2.28p ps=25.36u pd=12.76u"}
C {devices/lab_pin.sym} 640 130 0 0 {name=l8 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 600 100 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 640 70 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 100 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {5 uA to the cascode bias} 560 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M23 l=4u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.476p ad=0.476p ps=3.48u pd=3.48u"}
C {devices/lab_pin.sym} 900 70 0 0 {name=l12 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 860 100 0 0 {name=l13 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 900 130 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 100 0 0 {name=l15 sig_type=std_logic lab=vss}
T {long diode, Vgs(M5) + 0.12 V} 820 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=M24 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=3.4p ps=20.68u pd=20.68u"}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l17 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1160 130 0 0 {name=l18 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l19 sig_type=std_logic lab=vss}
T {follower, vcasp = vcm - Vgs} 1080 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M25 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l20 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l21 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l23 sig_type=std_logic lab=vss}
T {5 uA follower sink} 1340 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 100 0 0 {name=M1 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=8.48p ad=6.08p ps=50.12u pd=33.52u"}
C {devices/lab_pin.sym} 1680 130 0 0 {name=l24 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 1640 100 0 0 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1680 70 0 0 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l27 sig_type=std_logic lab=tail}
T {gm 0.7 mS, Cin 44 fF} 1600 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 100 0 0 {name=M2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=8.48p ad=6.08p ps=50.12u pd=33.52u"}
C {devices/lab_pin.sym} 1940 130 0 0 {name=l28 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1940 70 0 0 {name=l30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1940 100 0 0 {name=l31 sig_type=std_logic lab=tail}
T {gm 0.7 mS, Cin 44 fF} 1860 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=M3 l=0.3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=14.56p ad=12.16p ps=83.64u pd=67.04u"}
C {devices/lab_pin.sym} 120 350 0 0 {name=l32 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 80 320 0 0 {name=l33 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 120 290 0 0 {name=l34 sig_type=std_logic lab=pair_p}
C {devices/lab_pin.sym} 120 320 0 0 {name=l35 sig_type=std_logic lab=tail}
T {cascode, gm/gds 60} 40 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=M4 l=0.3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=14.56p ad=12.16p ps=83.64u pd=67.04u"}
C {devices/lab_pin.sym} 380 350 0 0 {name=l36 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 340 320 0 0 {name=l37 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 380 290 0 0 {name=l38 sig_type=std_logic lab=pair_n}
C {devices/lab_pin.sym} 380 320 0 0 {name=l39 sig_type=std_logic lab=tail}
T {cascode, gm/gds 60} 300 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 320 0 0 {name=M5 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.44p ad=3.04p ps=33.36u pd=16.76u"}
C {devices/lab_pin.sym} 640 290 0 0 {name=l40 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 600 320 0 0 {name=l41 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 640 350 0 0 {name=l42 sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} 640 320 0 0 {name=l43 sig_type=std_logic lab=vss}
T {load cascode} 560 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 320 0 0 {name=M6 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.44p ad=3.04p ps=33.36u pd=16.76u"}
C {devices/lab_pin.sym} 900 290 0 0 {name=l44 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 860 320 0 0 {name=l45 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 900 350 0 0 {name=l46 sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 900 320 0 0 {name=l47 sig_type=std_logic lab=vss}
T {load cascode} 820 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 320 0 0 {name=M7 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.44p ad=3.04p ps=33.36u pd=16.76u"}
C {devices/lab_pin.sym} 1160 290 0 0 {name=l48 sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l49 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1160 350 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 320 0 0 {name=l51 sig_type=std_logic lab=vss}
T {40 uA load, gm/Id 14} 1080 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=M8 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.44p ad=3.04p ps=33.36u pd=16.76u"}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l52 sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l53 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l55 sig_type=std_logic lab=vss}
T {40 uA load, gm/Id 14} 1340 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 320 0 0 {name=M9 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1680 290 0 0 {name=l56 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1640 320 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l58 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l59 sig_type=std_logic lab=vss}
T {triode, 1.5 MOhm at fast_hot} 1600 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 320 0 0 {name=M10 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 1940 290 0 0 {name=l60 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 350 0 0 {name=l62 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1940 320 0 0 {name=l63 sig_type=std_logic lab=vss}
T {triode, 1.5 MOhm at fast_hot} 1860 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=M11 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=7.28p ad=6.08p ps=43.64u pd=35.04u"}
C {devices/lab_pin.sym} 120 510 0 0 {name=l64 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 80 540 0 0 {name=l65 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 120 570 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 540 0 0 {name=l67 sig_type=std_logic lab=vss}
T {2x M7, 100 uA} 40 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 540 0 0 {name=M12 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=7.28p ad=6.08p ps=43.64u pd=35.04u"}
C {devices/lab_pin.sym} 380 510 0 0 {name=l68 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 340 540 0 0 {name=l69 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 380 570 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 540 0 0 {name=l71 sig_type=std_logic lab=vss}
T {2x M8, 100 uA} 300 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 540 0 0 {name=M13 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=7.28p ad=6.08p ps=43.64u pd=35.04u"}
C {devices/lab_pin.sym} 640 570 0 0 {name=l72 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 600 540 0 0 {name=l73 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 640 510 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 540 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {100 uA, Vsd 0.29 V at 0.79 V out} 560 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 540 0 0 {name=M14 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=7.28p ad=6.08p ps=43.64u pd=35.04u"}
C {devices/lab_pin.sym} 900 570 0 0 {name=l76 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 860 540 0 0 {name=l77 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 900 510 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 540 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {100 uA, Vsd 0.29 V at 0.79 V out} 820 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 540 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 1160 510 0 0 {name=l80 sig_type=std_logic lab=cmfb_bias}
C {devices/lab_pin.sym} 1120 540 0 0 {name=l81 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1160 570 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 540 0 0 {name=l83 sig_type=std_logic lab=vss}
T {1/8 of M11} 1080 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 540 0 0 {name=M16 l=0.5u w=4.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.445p ad=1.445p ps=9.18u pd=9.18u"}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l84 sig_type=std_logic lab=cmfb_bias}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l85 sig_type=std_logic lab=cmfb_bias}
C {devices/lab_pin.sym} 1420 510 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 540 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {1/8 of M13, +6 % for its lower Vsd} 1340 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 540 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1680 510 0 0 {name=l88 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1640 540 0 0 {name=l89 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l90 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l91 sig_type=std_logic lab=vss}
T {small charge injection} 1600 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 540 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1940 570 0 0 {name=l92 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1900 540 0 0 {name=l93 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 1940 510 0 0 {name=l94 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 1940 540 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {small charge injection} 1860 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 760 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 120 730 0 0 {name=l96 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 80 760 0 0 {name=l97 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 120 790 0 0 {name=l98 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 120 760 0 0 {name=l99 sig_type=std_logic lab=vss}
T {small charge injection} 40 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 760 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 380 790 0 0 {name=l100 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 340 760 0 0 {name=l101 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 380 730 0 0 {name=l102 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 380 760 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {small charge injection} 300 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 760 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 640 730 0 0 {name=l104 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 600 760 0 0 {name=l105 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 640 790 0 0 {name=l106 sig_type=std_logic lab=sense_gate_p}
C {devices/lab_pin.sym} 640 760 0 0 {name=l107 sig_type=std_logic lab=vss}
T {small charge injection} 560 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 760 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 900 790 0 0 {name=l108 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 860 760 0 0 {name=l109 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 900 730 0 0 {name=l110 sig_type=std_logic lab=sense_gate_p}
C {devices/lab_pin.sym} 900 760 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {small charge injection} 820 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 760 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1160 730 0 0 {name=l112 sig_type=std_logic lab=cmfb_bias}
C {devices/lab_pin.sym} 1120 760 0 0 {name=l113 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1160 790 0 0 {name=l114 sig_type=std_logic lab=sense_gate_p}
C {devices/lab_pin.sym} 1160 760 0 0 {name=l115 sig_type=std_logic lab=vss}
T {small charge injection} 1080 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 760 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l116 sig_type=std_logic lab=cmfb_bias}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l117 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l118 sig_type=std_logic lab=sense_gate_p}
C {devices/lab_pin.sym} 1420 760 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {small charge injection} 1340 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 760 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1680 730 0 0 {name=l120 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1640 760 0 0 {name=l121 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1680 790 0 0 {name=l122 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l123 sig_type=std_logic lab=vss}
T {small charge injection} 1600 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 760 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1940 790 0 0 {name=l124 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1900 760 0 0 {name=l125 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 1940 730 0 0 {name=l126 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1940 760 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {small charge injection} 1860 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 120 950 0 0 {name=l128 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 80 980 0 0 {name=l129 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 120 1010 0 0 {name=l130 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 120 980 0 0 {name=l131 sig_type=std_logic lab=vss}
T {small charge injection} 40 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 980 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 380 1010 0 0 {name=l132 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 340 980 0 0 {name=l133 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 380 950 0 0 {name=l134 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 380 980 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {small charge injection} 300 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 980 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 640 950 0 0 {name=l136 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 600 980 0 0 {name=l137 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l138 sig_type=std_logic lab=sense_gate_n}
C {devices/lab_pin.sym} 640 980 0 0 {name=l139 sig_type=std_logic lab=vss}
T {small charge injection} 560 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 980 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 900 1010 0 0 {name=l140 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 860 980 0 0 {name=l141 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 900 950 0 0 {name=l142 sig_type=std_logic lab=sense_gate_n}
C {devices/lab_pin.sym} 900 980 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {small charge injection} 820 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 980 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1160 950 0 0 {name=l144 sig_type=std_logic lab=cmfb_bias}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l145 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1160 1010 0 0 {name=l146 sig_type=std_logic lab=sense_gate_n}
C {devices/lab_pin.sym} 1160 980 0 0 {name=l147 sig_type=std_logic lab=vss}
T {small charge injection} 1080 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 980 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1420 1010 0 0 {name=l148 sig_type=std_logic lab=cmfb_bias}
C {devices/lab_pin.sym} 1380 980 0 0 {name=l149 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1420 950 0 0 {name=l150 sig_type=std_logic lab=sense_gate_n}
C {devices/lab_pin.sym} 1420 980 0 0 {name=l151 sig_type=std_logic lab=vdd}
T {small charge injection} 1340 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 980 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 1680 950 0 0 {name=l152 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1640 980 0 0 {name=l153 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1680 1010 0 0 {name=l154 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l155 sig_type=std_logic lab=vss}
T {Ron < 2 kOhm at 1.08 V} 1600 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 980 0 0 {name=M47 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 1940 1010 0 0 {name=l156 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1900 980 0 0 {name=l157 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1940 950 0 0 {name=l158 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1940 980 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {Ron < 2 kOhm at 1.08 V} 1860 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1200 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 120 1170 0 0 {name=l160 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l161 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l163 sig_type=std_logic lab=vss}
T {local inverter} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1200 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l164 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l165 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l167 sig_type=std_logic lab=vdd}
T {local inverter} 300 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 640 1170 0 0 {name=l168 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 600 1200 0 0 {name=l169 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 640 1230 0 0 {name=l170 sig_type=std_logic lab=cmfb_bias}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l171 sig_type=std_logic lab=vss}
T {clamps cmfb in reset} 560 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1200 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l172 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l173 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l174 sig_type=std_logic lab=cmfb_bias}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l175 sig_type=std_logic lab=vdd}
T {clamps cmfb in reset} 820 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1200 0 0 {name=C1 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1170 0 0 {name=l176 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1140 1230 0 0 {name=l177 sig_type=std_logic lab=load_gate}
T {98 fF, cancels the load-gate pole} 1080 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=C2 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l178 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l179 sig_type=std_logic lab=load_gate}
T {98 fF, cancels the load-gate pole} 1340 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 1200 0 0 {name=C3 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1170 0 0 {name=l180 sig_type=std_logic lab=zero_p}
C {devices/lab_pin.sym} 1660 1230 0 0 {name=l181 sig_type=std_logic lab=outp}
T {Cc 4.0 pF, noise} 1600 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 1200 0 0 {name=C4 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1170 0 0 {name=l182 sig_type=std_logic lab=zero_n}
C {devices/lab_pin.sym} 1920 1230 0 0 {name=l183 sig_type=std_logic lab=outn}
T {Cc 4.0 pF, noise} 1860 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1420 0 0 {name=C5 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1390 0 0 {name=l184 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 100 1450 0 0 {name=l185 sig_type=std_logic lab=cmfb}
T {50 fF, CM sense} 40 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1420 0 0 {name=C6 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1390 0 0 {name=l186 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 1450 0 0 {name=l187 sig_type=std_logic lab=cmfb}
T {50 fF, CM sense} 300 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1420 0 0 {name=C7 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1390 0 0 {name=l188 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 620 1450 0 0 {name=l189 sig_type=std_logic lab=sense_gate_p}
T {100 fF, switched, 2x C5 for fast start} 560 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 1420 0 0 {name=C8 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 1390 0 0 {name=l190 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 880 1450 0 0 {name=l191 sig_type=std_logic lab=sense_gate_n}
T {100 fF, switched, 2x C6 for fast start} 820 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 1420 0 0 {name=R1 w=1.0e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 1390 0 0 {name=l192 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1140 1450 0 0 {name=l193 sig_type=std_logic lab=zero_p}
T {Rz 850 Ohm, zero into the LHP} 1080 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1420 0 0 {name=R2 w=1.0e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1390 0 0 {name=l194 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1400 1450 0 0 {name=l195 sig_type=std_logic lab=zero_n}
T {Rz 850 Ohm, zero into the LHP} 1340 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 120 1570 0 0 {name=l196 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l197 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 120 1630 0 0 {name=l198 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l199 sig_type=std_logic lab=vss}
T {shorts the first-stage outputs in phi1, so the output stage stays balanced against the output short} 40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 380 1630 0 0 {name=l200 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l201 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 380 1570 0 0 {name=l202 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 100 1860 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} 220 1860 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 340 1860 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} 460 1860 0 0 {name=p3 lab=inn}
C {devices/opin.sym} 580 1860 0 0 {name=p4 lab=outp}
C {devices/opin.sym} 700 1860 0 0 {name=p5 lab=outn}
C {devices/ipin.sym} 820 1860 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} 940 1860 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} 1060 1860 0 0 {name=p8 lab=hold}
C {devices/ipin.sym} 1180 1860 0 0 {name=p9 lab=phi1}
C {devices/ipin.sym} 1300 1860 0 0 {name=p10 lab=phi1_b}
C {devices/ipin.sym} 1420 1860 0 0 {name=p11 lab=phi2}
C {devices/ipin.sym} 1540 1860 0 0 {name=p12 lab=phi2_b}
