* channel, extracted by Magic
.subckt pair A B G S VSS
X0 A G S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.13u pre_layout=0
X1 S G A VSS sg13_lv_nmos ad=0.25p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 B G S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.13u pre_layout=0
X3 A S G VSS sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.13u pre_layout=0
X4 A G S VSS sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=4u l=0.13u pre_layout=0
X5 A G S VSS rppd l=2u w=1u
Cw0 A B 1e-15
Rfloat0 net_1_2_n0_4 0 1e15
.ends pair
