Chopper on resistance of each switch, as a share of the bridge resistor at the same corner

* sum and ref held at vcm, 1 uA from each bridge input through its switch
vss vss 0 0
vsum sum 0 0.3
vref ref 0 0.3
vhigh high 0 {vdd}

* chop asserted: XS1 (bridge_p to sum) and XS2 (bridge_n to ref)
xa vss bp_a bn_a sum ref high vss chopper
ipa 0 bp_a 1u
ina 0 bn_a 1u

* chop_b asserted: XS3 (bridge_p to ref) and XS4 (bridge_n to sum)
xb vss bp_b bn_b sum ref vss high chopper
ipb 0 bp_b 1u
inb 0 bn_b 1u

* one bridge resistor, the geometry of wien_bridge, 1 uA through it
xr res rvcm 0 rsil w=0.5u l=4664u b=0
vrvcm rvcm 0 0.3
ir 0 res 1u

.control
op
let r_bridge = (v(res) - 0.3)/1u
let ron_xs1_ohm = (v(bp_a) - 0.3)/1u
let ron_xs2_ohm = (v(bn_a) - 0.3)/1u
let ron_xs3_ohm = (v(bp_b) - 0.3)/1u
let ron_xs4_ohm = (v(bn_b) - 0.3)/1u
let ron_max = vecmax(ron_xs1_ohm)
if ron_xs2_ohm > ron_max
  let ron_max = ron_xs2_ohm
end
if ron_xs3_ohm > ron_max
  let ron_max = ron_xs3_ohm
end
if ron_xs4_ohm > ron_max
  let ron_max = ron_xs4_ohm
end
let share_pct = 100*ron_max/r_bridge
let r_bridge_kohm = 1e-3*r_bridge
print r_bridge_kohm ron_xs1_ohm ron_xs2_ohm ron_xs3_ohm ron_xs4_ohm share_pct
.endc
.end
