* written by tools/merge_fingers.py from tests/cases/merge/pair.spice
* pair, extracted by Magic
.subckt pair vdd vss in out bias
X0 out in vss vss sg13_lv_nmos w=6u l=0.5u ng=3 ad=1.5p as=1.8p pd=9u ps=10u pre_layout=0
X4 out bias vdd vdd sg13_lv_pmos w=2u l=2u ng=2 ad=1.06p as=0.76p pd=7.06u ps=4.76u pre_layout=0
X6 out in vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2u ps=2u pre_layout=0
X7 bias bias mid vss rppd l=10u w=0.5u b=0
Cw0 in out 1.5e-16
Cw1 out vss 2.25e-15
Rfloat0 net_3_1 0 1e15
.ends pair
