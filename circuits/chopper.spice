* Chopper demodulator, bridge currents into the summing and reference nodes
.subckt chopper vss bridge_p bridge_n sum ref chop chop_b

* 128 um switches (32 fingers of 4 um): 19 Ohm with the source at vcm,
* 1.08 V and -40 C on the ss corner, which is 0.03% of the 64 kOhm bridge
* resistor. Minimum length, since the resistance, not leakage, sets the size.
XS1 bridge_p chop sum vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=21.8p as=24.5p pd=145u ps=162u
XS2 bridge_n chop ref vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=21.8p as=24.5p pd=145u ps=162u
XS3 bridge_p chop_b ref vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=21.8p as=24.5p pd=145u ps=162u
XS4 bridge_n chop_b sum vss sg13_lv_nmos w=128u l=0.13u ng=32 ad=21.8p as=24.5p pd=145u ps=162u

* No dummy switches. Sum and ref each always have one switch turning on as
* its partner turns off, so the channel charges cancel to first order.

* The 15 fF wire loads from the bridge, about 100 um each, belong to the top
* level: this cell is compared with its layout, which holds no such wire.
.ends chopper
