* test netlist in the form that Magic's extraction writes: three fingers of one PMOS, two of one NMOS
* written with drain and source swapped, a lone switch, two fingers that differ in width, two that
* differ in their junctions, a MIM and a wiring capacitor
.subckt cell vdd vss a b g
X0 a g b vdd sg13_lv_pmos ad=0.5p pd=4u as=0.6p ps=5u w=1.5u l=0.3u pre_layout=0
X1 xmid g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=0.4u pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=0.5p pd=4u as=0.6p ps=5u w=1.5u l=0.3u pre_layout=0
X3 b g xmid vss sg13_lv_nmos ad=0.3p pd=3u as=0.2p ps=2u w=1u l=0.4u pre_layout=0
X4 a g b vdd sg13_lv_pmos ad=0.5p pd=4u as=0.6p ps=5u
+ w=1.5u l=0.3u pre_layout=0
X5 a b xmid vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.3u pre_layout=0
X6 a vdd xmid vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.3u pre_layout=0
X7 a vdd xmid vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.3u pre_layout=0
X8 b vdd g vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.3u pre_layout=0
X9 b vdd g vss sg13_lv_nmos ad=0.2p pd=1u as=0.1p ps=1u w=0.5u l=0.3u pre_layout=0
X10 a xmid cap_cmim l=15u w=15u
Cw0 a b 1.5e-17
.ends cell
