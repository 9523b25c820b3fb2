* Two-stage Miller OTA, PMOS input pair at a 0.3 V common mode
.subckt ota vdd vss vbp inp inn out

* tail, 6 uA
* Six fingers of the 2u/2u bias unit. At 1.08 V, -40 C on ss the pair's
* sources sit near 0.81 V, which leaves this device about 0.27 V.
XM5 tail vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=6 ad=2.04p as=2.72p pd=15.4u ps=20.1u

* input pair
* 432 um2 a side for about 0.15 mV of sigma(Vos) from the pair and for low
* flicker noise. Bulk on vdd: the body effect lifts the sources to about
* 0.8 V, which keeps the pair saturated over the mirror's 0.43 V at the fast
* corner and still leaves the tail 0.25 V at the slow one.
XM1 mir inn tail vdd sg13_lv_pmos w=72u l=6u ng=12 ad=12.2p as=14.3p pd=86.0u ps=100.3u
XM2 n1 inp tail vdd sg13_lv_pmos w=72u l=6u ng=12 ad=12.2p as=14.3p pd=86.0u ps=100.3u

* mirror load
* Long and in strong inversion (gm/Id near 7, Vgs 0.44 V), since this NMOS
* has an Early voltage of only 4 to 10 V and the load's gds sets the first
* stage gain. The low gm/Id also scales down its mismatch and flicker.
XM3 mir mir vss vss sg13_lv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4 n1 mir vss vss sg13_lv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* second stage, 12 uA
* Four copies of XM3 at four times its current, so n1 sits at XM3's Vgs and
* the systematic offset stays near 20 uV at every corner.
XM6 out n1 vss vss sg13_lv_nmos w=16u l=16u ng=4 ad=2.72p as=3.4p pd=19.4u ps=24.2u
XM7 out vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=12 ad=4.08p as=4.76p pd=30.7u ps=35.8u

* compensation
* 6 pF Miller cap with 25 kOhm, which puts the zero near the output pole.
XCC cz out cap_cmim w=63u l=63u
XRZ n1 cz vss rppd w=0.5u l=48u b=0
.ends ota
