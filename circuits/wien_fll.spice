* Wien-bridge FLL temperature sensor, top level
.subckt wien_fll vdd vss en test_mode vtest fout

XBIAS vdd vss en vbp vbpc vbn vref bias
XVCM vdd vss en vbp vbpc vref vcm vcm_buffer
XINT vdd vss vbp vbpc vcm en test_mode vcm sum vint integrator
XCHOP vss bridge_p bridge_n sum vcm chop chop_b chopper
XBRIDGE vss drive_p drive_n bridge_p bridge_n wien_bridge
XZOH vdd vss vint drive_p drive_n vhold zoh
XMUX vdd vss test_mode vhold vtest vctrl vctrl_mux
XVCO vdd vss en vctrl clk vco
XDIV vdd vss clk en drive_p drive_n chop chop_b fout divider

* supply decoupling, about 20 pF of NMOS gate, next to the bridge drivers
* whose edges draw tens of mA for a few hundred ps
XDECAP vss vdd vss vss sg13_lv_nmos w=50u l=10u ng=5 m=4 ad=8.5p as=8.5p pd=70u ps=70u

* estimated wiring between blocks
* Only wires that run between blocks are estimated here, since no cell's
* layout holds them. The drawn blocks (bias, vcm buffer, OTA, chopper) are
* simulated from their extraction, which brings their inner wiring, so vbn
* and the bias's own stretch of vbp get no estimate.
XW1 sum vss cparasitic c=15f
* bridge outputs to the chopper, about 100 um each
XW10 bridge_p vss cparasitic c=15f
XW11 bridge_n vss cparasitic c=15f
XW3 vint vss cparasitic c=10f
XW4 vhold vss cparasitic c=10f
XW5 vctrl vss cparasitic c=10f
XW6 clk vss cparasitic c=15f
XW7 vbp vss cparasitic c=20f
* vcm: the bias-to-integrator line and the chopper's reference wire, 35 fF in all
XW8 vcm vss cparasitic c=35f
XW9 en vss cparasitic c=30f
.ends wien_fll
.include bias.spice
.include vcm_buffer.spice
.include integrator.spice
.include chopper.spice
.include wien_bridge.spice
.include zoh.spice
.include vctrl_mux.spice
.include vco.spice
.include divider.spice
