bias start-up from a supply ramp, with its real loads
.include circuits/integrator.spice

* supply ramp over 100 us, enable tied to the supply
VRAMP vramp 0 PWL(0 0 100u {vdd})
RRAMP vramp vdd 10
VBIAS vdd vddb 0
REN vdd en 10k
x1 vddb 0 en vbp vbpc vbn vref bias
xvcm vdd 0 en vbp vbpc vref vcm vcm_buffer

* real loads: the integrator (the OTA and the release timer on vbp, C_ref
* on vcm) with its summing node on a bridge output resistor, and on vcm a
* bridge resistor driven from a 500 kHz square, which loads vcm harder than
* the AC-coupled bridge does. The bias alone is fed through VBIAS.
xint vdd 0 vbp vbpc vcm en 0 vcm sum vint integrator
xrsum sum vcm 0 rsil w=0.5u l=4664u b=0
XUP dup vbp vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
VUNIT dup dupm 0
XUPD dupm dupm 0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* vbp's line to its loads; vbn stays inside the bias, whose extraction holds its wiring
XWP vbp 0 cparasitic c=50f
VCLK clk_src 0 PULSE(0 {vdd} 0 20n 20n 980n 2u)
RCLK clk_src clk 1k
XCHOP chop clk vdd 0 sg13g2_inv_1
XRCHOP chop vcm 0 rsil w=0.5u l=4664u b=0

.csparam supply={vdd}
.options klu

.control
save v(x1.ns) v(vcm) i(vbias) i(vunit)
tran 10n 200u

* sentinels: a measure that fails leaves them untouched
let vref_ramp = -1
let vref_late = -1
let vcm_avg = -1
let vcm_lo = -1
let vcm_hi = -1
let iunit_avg = -1
let ibias_avg = -1
meas tran vref_ramp find v(x1.ns) at=120u
meas tran vref_late avg v(x1.ns) from=190u to=200u
meas tran vcm_avg avg v(vcm) from=190u to=200u
meas tran vcm_lo min v(vcm) from=190u to=200u
meas tran vcm_hi max v(vcm) from=190u to=200u
meas tran iunit_avg avg i(vunit) from=190u to=200u
meas tran ibias_avg avg i(vbias) from=190u to=200u
if vref_ramp < -0.5 | vref_late < -0.5 | vcm_avg < -0.5 | vcm_lo < -0.5 | vcm_hi < -0.5 | iunit_avg < -0.5 | ibias_avg < -0.5
  echo "startup bench: a measure failed"
  quit 1
end

* a bias still in its zero-current state has almost no voltage on the core resistor
if vref_late < 1m
  let iref_pct = 0
else
  let iref_pct = 100 * vref_ramp / vref_late
end
let vcm_v = vcm_avg
let vcm_min_v = vcm_lo
let vcm_max_v = vcm_hi
let iunit_ua = 1e6 * iunit_avg
let power_uw = 1e6 * ibias_avg * supply
print iref_pct vcm_v vcm_min_v vcm_max_v iunit_ua power_uw
.endc
.end
