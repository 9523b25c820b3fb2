Wien-bridge FLL released from reset, by en or by test_mode
.include benches/harness.spice

* case: en0 = 0 starts with en low (released by en), en0 = vdd with
* test_mode high (released by test_mode); the release comes at trelease
.param en0 = 0
.param tm0 = 0
.param trelease = 1u
.param tstop = 157u

vsup vdd 0 {vdd}
vio vio 0 {vdd}
ven en_src 0 pwl(0 {en0} {trelease} {en0} {trelease+100p} {vdd})
vtm tm_src 0 pwl(0 {tm0} {trelease} {tm0} {trelease+100p} 0)
vvt vt_src 0 0.6
xh vdd vio en_src tm_src vt_src fout harness

.save v(xh.xdut.drive_p) v(xh.xdut.vctrl) v(xh.xdut.vint) v(xh.xdut.vcm) v(xh.xdut.xint.xn.rst)
.csparam supply={vdd}
.csparam trelease={trelease}
.csparam tstop={tstop}
* reltol as in the near-lock decks, so the final windows resolve settling
.options klu reltol=1e-4

* Start discharged, as after a long time powered down. With en low nearly
* every node is held only by leakage, and at the slow corner KLU finds the
* operating point singular (the OTA's compensation node first, then the
* VCO's foot); the first microsecond settles what en low drives.
.tran 5n {tstop} uic

.control
set numdgt=10
run
set wr_singlescale
set wr_vecnames
wrdata release_run.txt v(xh.xdut.drive_p) v(xh.xdut.vctrl) v(xh.xdut.vint) v(xh.xdut.vcm) v(xh.xdut.xint.xn.rst)
echo "supply $&supply" > release_run.info
echo "trelease $&trelease" >> release_run.info
echo "tstop $&tstop" >> release_run.info
.endc
.end
