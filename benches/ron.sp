Chopper and bridge-driver on-resistance as a share of the bridge resistor

* chopper switch on, its source at vcm, 1 uA through it
vdd vdd 0 {vdd}
vcm vcm 0 0.3
rch vdd chop 1k
rchb chop_b 0 1k
xchop 0 bridge_p bridge_n vcm vcm chop chop_b chopper
ip 0 bridge_p 1u
in 0 bridge_n 0

* one bridge resistor, the geometry of wien_bridge, 1 uA through it
xr res vcm 0 rsil w=0.5u l=4664u b=0
ir 0 res 1u

* divider held in reset: drive_p low and drive_n high, 10 uA into each
vclk clk 0 0
vrst rst_n 0 0
xdiv vdd 0 clk rst_n drive_p drive_n dchop dchop_b fout divider
idp vdd drive_p 10u
idn drive_n 0 10u

.control
op
let r_bridge = (v(res) - 0.3)/1u
let chopper_share_pct = 100*(v(bridge_p) - 0.3)/1u/r_bridge
let driver_n_share_pct = 100*v(drive_p)/10u/r_bridge
let driver_p_share_pct = 100*(v(vdd) - v(drive_n))/10u/r_bridge
let r_bridge_kohm = 1e-3*r_bridge
print r_bridge_kohm chopper_share_pct driver_n_share_pct driver_p_share_pct
.endc
.end
