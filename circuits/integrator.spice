* Chopped-current integrator around the OTA, with its reset and preset
.subckt integrator vdd vss vbp vbpc vcm en test_mode inp inn out
XA vdd vss vbp vbpc inp inn out ota
XN vdd vss vbp vcm en test_mode inn out integrator_network
.ends integrator

* Everything but the OTA, kept apart so the loop-gain bench can break the
* loop at the OTA output.
.subckt integrator_network vdd vss vbp vcm en test_mode inn out


* integrating and reference capacitors
* The reference input inp is the vcm buffer's output, joined at the top
* level where the chopper's reference output meets it. The buffer holds it,
* so C_ref is only 1 pF of local decoupling.
* C_int is 50 pF. With the OTA's 11 to 14 MHz it sets the summing-node
* impedance, about 1/(2 pi GBW C_int), to 340 to 520 Ohm over the corners. Bottom plate (MINUS) on the
* output, where its substrate capacitance does no harm.
XCI inn out cap_cmim w=182.6u l=182.6u
XCR vcm vss cap_cmim w=25.8u l=25.8u
XWO out vss cparasitic c=20f
XWI inn vss cparasitic c=10f

* release timer
* A quarter-unit vbp mirror (about 0.2 uA) charges 1.5 pF to the inverter
* threshold. It only runs once vbp is up, and the cascoded bias with its
* start-up now takes longer, so the lock bench sees the release 24 to 31 us
* after en at typical.
XI1 en_b en vdd vss sg13g2_inv_1
XMT timer vbp vdd vdd sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMTD timer en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT timer vss cap_cmim w=31.6u l=31.6u

* reset logic, rst high while en is low, test_mode is high or the timer runs
XI2 timer_low timer vdd vss sg13g2_inv_1
XG1 run timer_low test_mode vdd vss sg13g2_nor2_1
XG2 rst run en vdd vss sg13g2_nand2_1
XI3 rst_b rst vdd vss sg13g2_inv_1

* preset
* During reset the OTA drives out through a diode-connected NMOS into inn, so
* it holds inn at inp and out one Vgs above, with no fight at the output.
* The sink, eight vbp units (about 6.4 uA at typical), exceeds the
* demodulated bridge current, so the diode stays on. It must stay below the
* OTA's output source, XM7, about 10 uA at typical; that margin was not
* checked at slow and fast.
XMS shift rst inn vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XML out out shift vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=1.7p pd=9.4u ps=12.1u
XMK shift sink vss vss sg13_lv_nmos w=8u l=2u ng=8 ad=1.36p as=1.7p pd=10.7u ps=14.2u

* sink bias, 1 uA from a vbp unit, only during reset
XMP1 sink_feed vbp vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP2 sink rst_b sink_feed vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMND sink sink vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNO sink rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends integrator_network
