* Two-stage OTA of the integrator, PMOS input pair at a 0.26 V common mode
.subckt ota vdd vss vbp vbpc inp inn out

* tail, 16 units (about 12 uA at typical)
* Cascoded from vbpc, so the tail current and with it gm1, which sets the
* impedance at the summing node, moves only with the bias core (0.5 to 0.8%
* over 1.08 to 1.32 V in the design runs).
XM5 t5 vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=16 ad=5.4p as=6.4p pd=38u ps=45u
XM5C tail vbpc t5 vdd sg13_lv_pmos w=128u l=1u ng=16 ad=22p as=25p pd=150u ps=170u

* input pair
* 432 um2 a side for offset and flicker noise, W/L = 48 for weak inversion
* (gm/Id near 24). Bulk on the sources: with the bulk on vdd the slope
* factor moved with the supply and so did the summing-node impedance.
XM1 mir1 inn tail tail sg13_lv_pmos w=144u l=3u ng=24 ad=24p as=26p pd=170u ps=185u
XM2 n1 inp tail tail sg13_lv_pmos w=144u l=3u ng=24 ad=24p as=26p pd=170u ps=185u

* cascoded mirror load
* The cascodes lift the first-stage gain to the pair's own ro and give the
* low-impedance node mc4 that takes the compensation capacitor.
XMC3 mir1 vbnc mc3 vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=1.0p as=1.2p pd=7.4u ps=8.6u
XMC4 n1 vbnc mc4 vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=1.0p as=1.2p pd=7.4u ps=8.6u
XM3 mc3 mir1 vss vss sg13_lv_nmos w=3u l=1u ng=1 ad=0.51p as=0.51p pd=3.7u ps=3.7u
XM4 mc4 mir1 vss vss sg13_lv_nmos w=3u l=1u ng=1 ad=0.51p as=0.51p pd=3.7u ps=3.7u

* cascode gate
* A stack of an XMC3 copy at its current density on an XM3 copy at a
* quarter of its density, so mc3 sits a few thermal voltages under the
* mirror's Vgs and tracks it over process and temperature. A single long
* diode left XMC3 in triode at the fast corner.
XMB vbnc vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBT vbnc vbnc vb1 vss sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.27p as=0.27p pd=2.3u ps=2.3u
XMBB vb1 vb1 vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=0.51p as=0.51p pd=3.7u ps=3.7u

* second stage, about 10 uA
* XM6 is sized to XM7's current at XM3's Vgs: the offset at the lock voltage
* is 0.04 and 0.03 mV at typical and slow, but 0.63 mV at fast and 125 C,
* where XM7's current no longer matches. XM7 is long for output resistance:
* at l=2u its supply dependence moved the summing-node impedance by about
* 0.5% at the slow corner.
XM6 out n1 vss vss sg13_lv_nmos w=5u l=1u ng=2 ad=2.0p as=2.4p pd=14u ps=17u
XM7 out vbp vdd vdd sg13_lv_pmos w=112u l=8u ng=14 ad=19p as=22p pd=130u ps=150u

* compensation
* 2.9 pF from the output into the cascode source mc4 (indirect, or cascode,
* compensation) with 2 kOhm in series. Plain Miller compensation into n1
* gave 26 deg at 7 MHz. At 40 by 40 um the drawn OTA kept only 58 deg at
* 125 C (typ and slow). At 44 by 44 um it keeps 69 deg there and 56 deg at
* ff with bcs passives, for 1.6 dB less loop gain at the bridge frequency.
XCC cz out cap_cmim w=44u l=44u
XRZ mc4 cz vss rppd w=0.5u l=4u b=0
.ends ota
