* Chopper demodulator, bridge currents into the summing and reference nodes
.subckt chopper vss bridge_p bridge_n sum ref chop chop_b

* 192 um switches (48 fingers of 4 um), for 0.03% of the bridge resistor at
* the slow corner, where rsil is only 42.9 kOhm. 128 um gave 0.045% there.
* Minimum length, since the resistance, not leakage, sets the size.
XS1 bridge_p chop sum vss sg13_lv_nmos w=192u l=0.13u ng=48 ad=32.6p as=33.3p pd=217u ps=222u
XS2 bridge_n chop ref vss sg13_lv_nmos w=192u l=0.13u ng=48 ad=32.6p as=33.3p pd=217u ps=222u
XS3 bridge_p chop_b ref vss sg13_lv_nmos w=192u l=0.13u ng=48 ad=32.6p as=33.3p pd=217u ps=222u
XS4 bridge_n chop_b sum vss sg13_lv_nmos w=192u l=0.13u ng=48 ad=32.6p as=33.3p pd=217u ps=222u

* No dummy switches. Sum and ref each always have one switch turning on as
* its partner turns off, so the channel charges cancel to first order.

* The 15 fF wire loads from the bridge, about 100 um each, belong to the top
* level: this cell is compared with its layout, which holds no such wire.
.ends chopper
