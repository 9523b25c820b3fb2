* Constant-gm bias with start-up, enable and the vcm reference
.subckt bias vdd vss en vbp vbpc vbn vref

XINV en_b en vdd vss sg13g2_inv_1

* beta multiplier core, about 0.4 uA a branch
* The PMOS are at half the unit width, so vbp gives about 0.8 uA in a
* w=2u l=2u unit. Both PMOS and the K-side NMOS are cascoded, so the branch
* current moves under 0.5% over 1.08 to 1.32 V. Without cascodes it moved 9%,
* and the integrator's input impedance with it. The NMOS are l=6u, which
* cut what is left, DIBL of the weakly inverted pair, by half.
XMP1 pa vbp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 pb vbp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC1 vbn vbpc pa vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMPC2 vbp vbpc pb vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMNC2 vbp vbnc cb vss sg13_lv_nmos w=16u l=4u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMN1 vbn vbn vss vss sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* K = 4, four fingers of the XMN1 device
XMN2 cb vbn ns vss sg13_lv_nmos w=2u l=6u ng=4 ad=0.34p as=0.51p pd=3.36u ps=5.04u
* 220 kOhm, about 90 mV across it at typical
XRC ns vss vss rppd w=0.5u l=430u b=0

* cascode gate bias
* A weak always-on source (XMPS, tens of nA) brings vbnc up before the core
* runs: with the NMOS cascode off, the start-up current only charged vbn and
* the core stalled. Once running, the half-unit XMPN carries most of the
* diode current, so vbnc hardly moves with the supply.
XMPN pn vbp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPNC vbnc vbpc pn vdd sg13_lv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMPS vbnc en_b vdd vdd sg13_lv_pmos w=0.3u l=300u ad=0.10p as=0.10p pd=1.28u ps=1.28u
XMNB vbnc vbnc vss vss sg13_lv_nmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNP vbpc vbn vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPB vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=1.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* start-up
* XMSA only has to charge node s, so it is made very weak (40 nA) because it
* keeps drawing that current while the core runs. XMSB then holds s near vss.
* XMSC is wide because vbp carries about 10 pF of mirror gates.
XMSA s en_b vdd vdd sg13_lv_pmos w=0.3u l=300u ad=0.10p as=0.10p pd=1.28u ps=1.28u
XMSB s vbn vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSD s en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSC vbp s vbn vss sg13_lv_nmos w=4u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* off state
XMEP vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEG vbnc en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEH vbpc en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEC vref en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* vcm reference
* vref is a share of an NMOS Vgs, which falls with temperature and a fast
* process, plus a unit current times a resistor, which rises. The weights
* hold vref at 0.26 to 0.27 V at all three corners.
XMPA nd vbp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMND nd nd vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRA nd vref vss rppd w=0.5u l=720u b=0
XRB vref vss vss rppd w=0.5u l=990u b=0
* second half-unit into the tap, which sets the resistive share of vref
XMPR vref vbp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends bias
