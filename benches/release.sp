Wien-bridge FLL released from reset, by en or by test_mode
.include benches/harness.spice

* case: en0 = 0 starts with en low (released by en), en0 = vdd with
* test_mode high (released by test_mode); the release comes at trelease
.param en0 = 0
.param tm0 = 0
.param trelease = 1u
.param tmeasure = 145u
.param tstop = 157u

vsup vdd 0 {vdd}
vio vio 0 {vdd}
ven en_src 0 pwl(0 {en0} {trelease} {en0} {trelease+100p} {vdd})
vtm tm_src 0 pwl(0 {tm0} {trelease} {tm0} {trelease+100p} 0)
vvt vt_src 0 0.6
xh vdd vio en_src tm_src vt_src fout harness

.save v(xh.xdut.drive_p) v(xh.xdut.vcm)
.csparam supply={vdd}
.csparam tmeasure={tmeasure}
.csparam trelease={trelease}
.tran 5n {tstop}

.control
run
let half = supply/2

* three whole bridge periods from tmeasure, about 150 us after the release
meas tran tfirst when v(xh.xdut.drive_p)=half rise=1 td=$&tmeasure
meas tran tlast when v(xh.xdut.drive_p)=half rise=4 td=$&tmeasure
let f_release_khz = 3e-3/(tlast - tfirst)
print f_release_khz

* reference node (vcm) against its value at the end, from the release on
meas tran vcm_end avg v(xh.xdut.vcm) from=$&tfirst to=$&tlast
meas tran vcm_high max v(xh.xdut.vcm) from=$&trelease to=$&tlast
meas tran vcm_low min v(xh.xdut.vcm) from=$&trelease to=$&tlast
let vcm_excursion_mv = 1e3*max(vcm_high - vcm_end, vcm_end - vcm_low)
print vcm_excursion_mv
.endc
.end
