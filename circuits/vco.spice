* Current-starved three-stage ring VCO
.subckt vco vdd vss en vctrl out

* enable inverter, long and narrow since it only drives two gates
XEI en_b en vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
XEP en_b en vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u

* voltage to current
* XMC is kept at w/l = 1, so its Vgs (0.3 V typical, higher when cold and
* slow) lowers the current at the slow corner less than the resistor and
* supply raise it. A wider device gave a lower K_vco but missed the slow
* corner's range. XRC is about 300 kOhm in 12 segments and sets K_vco.
XMC pbias vctrl src vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRC src foot vss rppd w=0.5u l=48u b=11
* switch, a few mV at 3 uA
XMEN foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* current floor
* Two 200 um devices in series give about 0.1 uA at every corner, so the
* ring still runs with vctrl at 0 V.
XMF1 pbias en floor vss sg13_lv_nmos w=0.3u l=200u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
XMF2 floor en vss vss sg13_lv_nmos w=0.3u l=200u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u

* bias mirrors
* The ring starvers copy XMPD 1:1. The NMOS side runs at half current
* (XMPC and XMND half size) to save power.
XMPD pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPC nbias pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMND nbias nbias vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bias off while disabled
XMPU pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
XMNU nbias en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u

* Bias lines decoupled to their own rails, to hold the starving currents
* against the gate-drain kick of each ring edge.
XCP vdd pbias cap_cmim w=5u l=5u
XCN nbias vss cap_cmim w=5u l=5u

* ring
* Starvers 2u/1u and 1u/1u match the mirrors. Inverters are small so the
* 120 fF MIM load of each node dominates and tracks the cap corner. About
* 1 uA per stage then gives 2 MHz. Three stages rather than five, with 5/3
* of the load each, give the same tuning curve with 6 instead of 10 slow
* ramps a period, which the simulator has to follow step by step.
XP1 p1 pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XI1 n1 n3 p1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XJ1 n1 n3 s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
XN1 s1 nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC1 n1 vss cap_cmim w=8.95u l=8.95u

XP2 p2 pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XI2 n2 n1 p2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XJ2 n2 n1 s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
XN2 s2 nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC2 n2 vss cap_cmim w=8.95u l=8.95u

XP3 p3 pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XI3 n3 n2 p3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XJ3 n3 n2 s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
XN3 s3 nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC3 n3 vss cap_cmim w=8.95u l=8.95u

* hold n3 high while disabled, so out sits low
XMH n3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u

* level restoring
* Long first inverter to keep its shoot-through small on the slow ring edges.
XBN1 a n3 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
XBP1 a n3 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u
* Wider last two stages load a and b, which were nodes of a few fF at high
* gain on the slow ring ramps. With minimum devices there the simulator
* flipped the divider's flops between clock edges at reltol 5e-4.
XBN2 b a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u
XBP2 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBN3 out b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u
XBP3 out b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends vco
