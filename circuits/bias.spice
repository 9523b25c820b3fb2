* Constant-gm bias with start-up, enable and the vcm buffer
.subckt bias vdd vss en vbp vbn vcm

XINV en_b en vdd vss sg13g2_inv_1

* beta multiplier core, 0.5 uA a branch
* PMOS at half the unit width and NMOS at half the unit width, so vbp and vbn
* give exactly 1 uA in the w=2u and w=1u unit devices. Every current-setting
* device is l=2u for matching and output resistance.
XMP1 vbn vbp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 vbp vbp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN1 vbn vbn vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* K = 4, four fingers of the XMN1 device
XMN2 vbp vbn ns vss sg13_lv_nmos w=2u l=2u ng=4 ad=0.34p as=0.51p pd=3.36u ps=5.04u
* 148 kOhm sets 0.5 uA (77 mV across it at typical)
XRC ns vss vss rppd w=0.5u l=285u b=0
XWP vbp vss cparasitic c=5f
XWN vbn vss cparasitic c=5f

* start-up
* XMSA only has to charge node s, so it is made very weak (40 nA) because it
* keeps drawing that current while the core runs. XMSB then holds s near vss.
XMSA s en_b vdd vdd sg13_lv_pmos w=0.3u l=300u ad=0.10p as=0.10p pd=1.28u ps=1.28u
XMSB s vbn vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSD s en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSC vbp s vbn vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* off state
XMEP vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEV vin en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEX nx en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEC vcm en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* node boost would float with the core off and turn XMPS on
XMEB boost en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* vcm reference
* nr = 0.64 * Vgs(XMND) + 0.5 uA * (XRA || XRB). The Vgs falls with temperature
* and with a fast process, the core current times a resistor rises, and the
* weights are chosen so nr stays near 0.3 V at both extreme corners.
XMPA na vbp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMND na na vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRA na nr vss rppd w=0.5u l=500u b=0
XRB nr vss vss rppd w=0.5u l=920u b=0
* replica of the follower XMNF, a sixth of its width at about its current density
XMPR vin vbp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNR vin vin nr vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* vcm buffer: flipped voltage follower
* 3.2 uA in XMPB, of which XMNL takes 0.5 uA for the level shift
XMPB nx vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=6 ad=1.02p as=1.36p pd=8.04u ps=10.72u
XMNF nx vin vcm vss sg13_lv_nmos w=6u l=2u ng=6 ad=1.02p as=1.36p pd=8.04u ps=10.72u
* The shunt gate sits 0.15 V below nx so the follower stays saturated when the
* shunt carries little current (low Vt at the fast corner). w/l = 1/2 still
* sinks 25 uA with nx near vdd at the slow corner.
XMNS vcm g2 vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRLS nx g2 vss rppd w=0.5u l=577u b=0
XMNL g2 vbn vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* loop compensation
* The follower loop has two poles near 1 MHz (nx, and vcm with the 10 pF
* outside). XCLS bypasses the level-shift resistor and the series RC on nx
* damps the pair, so the output impedance peaks at 7 to 10 kOhm near 3 MHz.
XCLS nx g2 cap_cmim w=18u l=18u
XCD nx nd cap_cmim w=36u l=36u
XRD nd vss vss rppd w=0.5u l=200u b=0

* sourcing boost
* The follower alone can source only its own 3 uA. XMNC copies the shunt
* current at 1/8 and compares it with 0.3 uA from XMNQ. When the shunt current
* falls below 2.4 uA, the difference flows in XMPW and XMPS sources 24 times it
* into vcm, up to about 7 uA.
XMNC ncopy g2 vss vss sg13_lv_nmos w=0.25u l=4u ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMPC ncopy ncopy vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPM boost ncopy vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNQ boost vbn vss vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPW boost boost vdd vdd sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPS vcm boost vdd vdd sg13_lv_pmos w=12u l=1u ng=12 ad=2.04p as=2.38p pd=16.08u ps=18.76u
.ends bias
