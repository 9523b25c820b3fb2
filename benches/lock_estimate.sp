Lock estimate: the bridge's phase zero and the VCO's tuning, each block alone
* An estimate only, for presetting benches near their lock: the chopper's
* outputs sit on a 0.26 V source here instead of the integrator, which moves
* the zero by about R_t/(2R), under 0.5%.

* bridge, parked drivers, AC probe on half p
vsup vdd 0 {vdd}
xdp dpo 0 vdd 0 sg13g2_inv_16
vacp dpo drive_p dc 0 ac 1
xdn drive_n vdd vdd 0 sg13g2_inv_16
xbr 0 drive_p drive_n bp bn wien_bridge
vip bp bridge_p dc 0
xcp chop 0 vdd 0 sg13g2_inv_4
xcn chop_b vdd vdd 0 sg13g2_inv_4
xch 0 bridge_p bn sum sum chop chop_b chopper
vterm sum 0 0.26

* VCO on a DC control, loaded like the divider's clock line
ven en 0 {vdd}
vtune vtune 0 0.6
xvco vdd 0 en vtune clk vco
xload clk_b clk vdd 0 sg13g2_inv_1
xwire clk 0 cparasitic c=15f

* two ring nodes start apart, so the ring does not sit at its balance point
.ic v(xvco.n1)=0 v(xvco.n2)={vdd}
.csparam supply={vdd}

.control
let half = supply/2
set half = $&half

* half p's current crosses 180 deg from the probe's drive at f0
op
ac lin 201 100k 2meg
let ph = 180/pi*cph(i(vip))
meas ac f0 when ph=-180 cross=1
let f0_khz = f0/1e3
print f0_khz

* KLU only for the transient runs, since it broke the AC run of an earlier
* circuit with wider chopper switches (doc/failures.rst)
option klu

* VCO frequency over two periods after it has started
* At 0.3 V the slow corner's ring runs near its current floor when cold
* (a single edge from 3 to 9 us at ss, 1.08 V, -40 C with the wcs capacitors),
* so that point runs long enough for three edges down to about 150 kHz.
* The points live in the constant plot, so they outlive each run.
setplot const
compose tunes values 0.3 0.5 0.7 0.9
compose stops values 30u 9u 9u 9u
let k = 0
let vt = 0
let tstop = 0
while const.k < length(tunes)
  let const.vt = tunes[const.k]
  let const.tstop = stops[const.k]
  alter vtune dc=$&const.vt
  tran 5n $&const.tstop
  meas tran ta when v(clk)=$half rise=1 td=3u
  meas tran tb when v(clk)=$half rise=3 td=3u
  let fvco_khz = 2e-3/(tb - ta)
  echo "tune $&const.vt" $&fvco_khz
  let const.k = const.k + 1
end
.endc
.end
