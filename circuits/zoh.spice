* Ping-pong zero-order hold of the integrator output
.subckt zoh vdd vss vint drive drive_b vhold

* hold capacitors, 2 pF each: the VCO gate and the mux add under 0.1 pF, so
* charge sharing at each swap moves vhold by under 5% of the step between samples
XCA ha vss cap_cmim w=36.5u l=36.5u
XCB hb vss cap_cmim w=36.5u l=36.5u

* A tracks vint while drive is high and drives vhold while it is low
* Transmission gates of 1 um / 2 um at minimum length: a few kOhm against
* 2 pF settles in tens of ns, against a 1 us half period.
XNAI vint drive ha vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPAI vint drive_b ha vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNAO ha drive_b vhold vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPAO ha drive vhold vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* B the other way round
XNBI vint drive_b hb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBI vint drive hb vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNBO hb drive vhold vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPBO hb drive_b vhold vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wiring to the capacitor pair, about 60 um each
XWA ha vss cparasitic c=8f
XWB hb vss cparasitic c=8f
.ends zoh
