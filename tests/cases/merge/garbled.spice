* pair, extracted by Magic
.subckt pair vdd vss in out bias
X0 out in vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=4u w=2u l=0.5u pre_layout=0
Cw0 in out 1.5e-16
.ends pair
