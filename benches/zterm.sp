Termination of the bridge outputs: impedance at the summing and reference nodes
* The integrator, the vcm buffer and the chopper are in place, the bridge is
* the source. Each bridge half is driven in turn through an AC probe in series
* with its parked driver, and the current it sends through the chopper is
* read by a zero-volt probe, so v(node)/i is the impedance that half sees
* beyond its switch.

.include circuits/integrator.spice

.param vout = 0.55

* supplies and bias
vsup vdd 0 {vdd}
ren en vdd 1k
rtest test_mode 0 1k
xbias vdd 0 en vbp vbpc vbn vref bias
xvcm vdd 0 en vbp vbpc vref vcm vcm_buffer
xint vdd 0 vbp vbpc vcm en test_mode vcm sum out integrator

* Bench fixture: 1 GH with a DC source holds out near vout at DC, as the loop
* does; it is open above 100 Hz. vout is typical's lock voltage at every
* corner (slow locks near 0.76 V, fast near 0.42 V), which moves the OTA's
* second stage a little; the impedances were not run at those voltages.
lfix out fix 1e9
vfix fix sum dc {vout - 0.26}

* bridge, parked drivers, probes
xdp dpo 0 vdd 0 sg13g2_inv_16
xdn dno vdd vdd 0 sg13g2_inv_16
vacp dpo drive_p dc 0 ac 1
vacn dno drive_n dc 0 ac 0
xbr 0 drive_p drive_n bp bn wien_bridge
vip bp bridge_p dc 0
vin bn bridge_n dc 0
xwp bridge_p 0 cparasitic c=15f
xwn bridge_n 0 cparasitic c=15f

* chop held high: half p into sum, half n into vcm
xcp chop 0 vdd 0 sg13g2_inv_4
xcn chop_b vdd vdd 0 sg13g2_inv_4
xch 0 bridge_p bridge_n sum vcm chop chop_b chopper
xws sum 0 cparasitic c=15f
xwc vcm 0 cparasitic c=35f

* load on the integrator: zoh tracking, mux, VCO
xzd zdrive 0 vdd 0 sg13g2_inv_1
xzb zdrive_b vdd vdd 0 sg13g2_inv_1
xz vdd 0 out zdrive zdrive_b vhold zoh
rvt vtest 0 10k
xm vdd 0 test_mode vhold vtest vctrl vctrl_mux
xvco vdd 0 en vctrl clk vco

* one bridge resistor on 1 uA, for R at this corner
ir 0 rtop dc 1u
xr rtop 0 0 rsil w=0.5u l=4664u b=0

.control
let failed = 0

* R, and the bridge's zero from the phase of half p's current (180 deg from
* the drive, since the probe drives drive_p negative). The square drive and
* chop move the lock to 1.067 f0, which is where the impedance is read.
op
let r_kohm = v(rtop)/1e-6/1e3
print r_kohm
set rbridge = $&r_kohm
ac lin 201 100k 2meg
let ph = 180/pi*cph(i(vip))
meas ac f0 when ph=-180 cross=1
if f0 < 100e3
  echo "zterm: no phase zero of the bridge current"
  quit 1
end
let fb = 1.067*f0
let fb_khz = fb/1e3
print fb_khz
set fb = $&fb

* both supplies, half p then half n
* Results are kept in variables, since each analysis makes a new plot.
foreach supply 1.08 1.32
  alter vsup dc=$supply
  alter @vacp[acmag]=1
  alter @vacn[acmag]=0
  ac lin 1 $fb $fb
  let z = mag(v(sum)/i(vip))
  set zsum_$supply = $&z
  alter @vacp[acmag]=0
  alter @vacn[acmag]=1
  ac lin 1 $fb $fb
  let z = mag(v(vcm)/i(vin))
  set zref_$supply = $&z
end
let zsum_low_ohm = $zsum_1.08
let zsum_high_ohm = $zsum_1.32
let zref_low_ohm = $zref_1.08
let zref_high_ohm = $zref_1.32
print zsum_low_ohm zsum_high_ohm zref_low_ohm zref_high_ohm

* against the bridge output impedance 6R/5
let zout = 1.2*$rbridge*1e3
let zmax = zsum_low_ohm
if zsum_high_ohm > zmax
  let zmax = zsum_high_ohm
end
if zref_low_ohm > zmax
  let zmax = zref_low_ohm
end
if zref_high_ohm > zmax
  let zmax = zref_high_ohm
end
let ratio_min = zout/zmax
let zsum_change_pct = 100*(zsum_high_ohm - zsum_low_ohm)/zsum_low_ohm
let zref_change_pct = 100*(zref_high_ohm - zref_low_ohm)/zref_low_ohm
print ratio_min zsum_change_pct zref_change_pct

* The lock moves by -R_t/(2R), so a change of R_t over the supply range
* reads as temperature through rsil's TC1 (3100 ppm/K) over 0.24 V.
let dz = abs(zsum_high_ohm - zsum_low_ohm)
if abs(zref_high_ohm - zref_low_ohm) > dz
  let dz = abs(zref_high_ohm - zref_low_ohm)
end
let sens_c_per_v = dz/(2*$rbridge*1e3)/3100e-6/0.24
print sens_c_per_v
.endc
.end
