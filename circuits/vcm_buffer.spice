* vcm buffer, a two-stage follower that sources and sinks the reference half of the bridge
.subckt vcm_buffer vdd vss en vbp vbpc vref vcm

* tail, 6 units, cascoded like the OTA's
XM5 t5 vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=6 ad=2.0p as=2.4p pd=15u ps=18u
XM5C tail vbpc t5 vdd sg13_lv_pmos w=48u l=1u ng=6 ad=8.2p as=9.6p pd=58u ps=68u

* input pair
* Small, since its offset only moves vcm. Bulk on the sources, as in the OTA.
XM1 mir vcm tail tail sg13_lv_pmos w=16u l=1u ng=4 ad=2.7p as=3.2p pd=20u ps=24u
XM2 n1 vref tail tail sg13_lv_pmos w=16u l=1u ng=4 ad=2.7p as=3.2p pd=20u ps=24u

* mirror load
XM3 mir mir vss vss sg13_lv_nmos w=2u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XM4 n1 mir vss vss sg13_lv_nmos w=2u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u

* output
* 12 cascoded units (about 10 uA at typical) source the bridge half's peak
* current, 4 to 7 uA, and XM6 sinks it. The output impedance at the bridge
* frequency is 348 Ohm at typical and 377 Ohm at the slow corner.
XM6 vcm n1 vss vss sg13_lv_nmos w=18u l=1u ng=6 ad=3.1p as=3.6p pd=21u ps=25u
XM7 t7 vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=12 ad=4.1p as=4.8p pd=29u ps=34u
XM7C vcm vbpc t7 vdd sg13_lv_pmos w=96u l=1u ng=12 ad=16p as=19p pd=112u ps=128u

* compensation, 70 to 75 deg with the vcm line's load
XCC cz vcm cap_cmim w=20u l=20u
XRZ n1 cz vss rppd w=0.5u l=80u b=0

* off state: output stage and vcm held low
XINV en_b en vdd vss sg13g2_inv_1
XMEO n1 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEV vcm en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends vcm_buffer
