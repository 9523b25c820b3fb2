Wien-bridge FLL, whole circuit started near lock
.include benches/harness.spice

* start point and measuring window
.param vstart = 0.55
.param tsettle = 30u
.param tstop = 56u

vsup vdd 0 {vdd}
vio vio 0 {vdd}
ven en_src 0 {vdd}
vtm tm_src 0 0
vvt vt_src 0 0.6
xh vdd vio en_src tm_src vt_src fout harness

* near lock: integrator, hold capacitors and release timer start settled,
* and two ring nodes start apart so the VCO does not sit at its midpoint
.ic v(xh.xdut.vint)={vstart} v(xh.xdut.xzoh.ha)={vstart} v(xh.xdut.xzoh.hb)={vstart}
+ v(xh.xdut.sum)=0.26 v(xh.xdut.xint.xn.timer)={vdd} v(xh.xdut.xvco.n1)=0 v(xh.xdut.xvco.n2)={vdd}

.save v(xh.xdut.drive_p) v(xh.xdut.chop) v(xh.xdut.vctrl) v(xh.xdut.vint) i(vsup)
.csparam supply={vdd}
.csparam tsettle={tsettle}
* KLU solves this deck about 10% faster. It breaks .noise, which this deck does not run.
.options klu
.tran 5n {tstop}

.control
run
let half = supply/2

* six whole bridge periods after settling (20 us at the fast corner's 300 kHz)
meas tran tfirst when v(xh.xdut.drive_p)=half rise=1 td=$&tsettle
meas tran tlast when v(xh.xdut.drive_p)=half rise=7 td=$&tsettle
meas tran tchop when v(xh.xdut.chop)=half rise=1 td=$&tfirst
let period = (tlast - tfirst)/6
let f_drive_khz = 1e-3/period
print f_drive_khz

meas tran isup avg i(vsup) from=$&tfirst to=$&tlast
let power_uw = -1e6*supply*isup
print power_uw

meas tran vctrl_pp pp v(xh.xdut.vctrl) from=$&tfirst to=$&tlast
meas tran vint_pp pp v(xh.xdut.vint) from=$&tfirst to=$&tlast
meas tran vctrl_mean avg v(xh.xdut.vctrl) from=$&tfirst to=$&tlast
let ripple_vctrl_mv = 1e3*vctrl_pp
let ripple_vint_mv = 1e3*vint_pp
print ripple_vctrl_mv ripple_vint_mv vctrl_mean

* settling: the control voltage over the first and the last three periods
meas tran tmid when v(xh.xdut.drive_p)=half rise=4 td=$&tsettle
meas tran vctrl_early avg v(xh.xdut.vctrl) from=$&tfirst to=$&tmid
meas tran vctrl_late avg v(xh.xdut.vctrl) from=$&tmid to=$&tlast
let vctrl_drift_mv = 1e3*(vctrl_late - vctrl_early)
print vctrl_drift_mv

* the chop edge should come one VCO period, a quarter bridge period, after the drive edge
let skew_ps = 1e12*(tchop - tfirst - period/4)
print skew_ps

.endc
.end
