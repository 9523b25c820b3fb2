* pair, extracted by Magic
.subckt pair vdd vss in out bias
X0 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=4u w=2u l=0.5u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.8p pd=4u as=0 ps=0 w=2u l=0.5u pre_layout=0
X4 out bias vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=2u pre_layout=0
X5 vdd bias out vdd sg13_lv_pmos ad=0.38p pd=2.38u
+ as=0.68p ps=4.68u w=1u l=2u pre_layout=0
X6 out in vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X7 bias bias mid vss rppd l=10u w=0.5u b=0
Cw0 in out 1.5e-16
Cw1 out vss 2.25e-15
Rfloat0 net_3_1 0 1e15
.ends pair
