Open loop at a fixed bridge frequency, for the supply diagnostics
.include circuits/integrator.spice

* The loop's blocks as wien_fll places them, with the VCO replaced by an
* ideal clock. Diagnostics only: no sign-off bench runs this deck.
.param vsup = 1.2
.param fb = 500k
.param tstop = 24u

vdd vdd 0 {vsup}
ven en 0 {vsup}
* integrator held in its preset for the first 3 us, which sets its inner
* nodes at every corner, then released
vtm test_mode 0 pwl(0 {vsup} 3u {vsup} 3.01u 0)
vclk clk 0 pulse(0 {vsup} {1/(4*fb)-2n} 150p 150p {1/(8*fb)-150p} {1/(4*fb)})

XBIAS vdd 0 en vbp vbpc vbn vref bias
XVCM vdd 0 en vbp vbpc vref vcm vcm_buffer
XINT vdd 0 vbp vbpc vcm en test_mode vcm sum vint integrator
XCHOP 0 bridge_p bridge_n sum vcm chop chop_b chopper
XBRIDGE 0 drive_p drive_n bridge_p bridge_n wien_bridge
XZOH vdd 0 vint drive_p drive_n vhold zoh
XDIV vdd 0 clk en drive_p drive_n chop chop_b fout divider

* top-level decoupling and wires, as in wien_fll
XDECAP 0 vdd 0 0 sg13_lv_nmos w=50u l=10u ng=5 m=4 ad=8.5p as=8.5p pd=70u ps=70u
XW1 sum 0 cparasitic c=15f
XW10 bridge_p 0 cparasitic c=15f
XW11 bridge_n 0 cparasitic c=15f
XW3 vint 0 cparasitic c=10f
XW4 vhold 0 cparasitic c=20f
XW6 clk 0 cparasitic c=15f
XW7 vbp 0 cparasitic c=20f
XW8 vcm 0 cparasitic c=35f
XWF fout 0 cparasitic c=15f

* release timer run out, flops in the state just after a rising drive edge
.ic v(xint.xn.timer)={vsup}
+ v(xdiv.xff1.net5)={vsup} v(xdiv.xff1.net2)=0 v(xdiv.xff1.net4)={vsup} v(xdiv.xff1.net6)=0
+ v(xdiv.xff2.net5)=0 v(xdiv.xff2.net2)={vsup} v(xdiv.xff2.net4)=0 v(xdiv.xff2.net6)={vsup}

.save v(drive_p) v(vint)
.options klu reltol=1e-4
.tran 5n {tstop}
.control
run
set wr_singlescale
wrdata waveform.txt v(drive_p) v(vint)
.endc
