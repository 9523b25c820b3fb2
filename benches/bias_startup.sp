bias start-up from a supply ramp, loaded by the OTA and the vcm buffer

* supply ramp over 100 us, enable tied to the supply
vramp vdd 0 PWL(0 0 100u {vdd})
ren vdd en 10k
xdut vdd 0 en vbp vbpc vbn vref bias

* loads on vbp and vbpc: the OTA with its inputs on vcm, and the vcm buffer
.include circuits/ota.spice
.include circuits/vcm_buffer.spice
xota vdd 0 vbp vbpc vcm vcm oload ota
xvcm vdd 0 en vbp vbpc vref vcm vcm_buffer

* one unit mirror for the unit current
xunit dunit vbp vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vunit dunit 0 0.6

.control
save v(xdut.ns) i(vunit)
tran 10n 200u

* sentinels: a measure that fails leaves them untouched
let vns_ramp = -1
let vns_late = -1
let iunit_avg = -1
meas tran vns_ramp find v(xdut.ns) at=120u
meas tran vns_late avg v(xdut.ns) from=190u to=200u
meas tran iunit_avg avg i(vunit) from=190u to=200u
if vns_ramp < -0.5 | vns_late < -0.5 | iunit_avg < -0.5
  echo "bias_startup: a measure failed"
  quit 1
end

* a core still in its zero-current state has almost no voltage on its resistor
if vns_late < 1m
  let iref_pct = 0
else
  let iref_pct = 100 * vns_ramp / vns_late
end
let iunit_ua = 1e6 * iunit_avg
print iref_pct iunit_ua
.endc
.end
