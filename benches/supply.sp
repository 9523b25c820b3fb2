Supply sensitivity, the loop near lock at both ends of the supply range
.include benches/harness.spice

.param vstart = 0.55
.param tsettle = 30u
.param tstop = 56u

vsup vdd 0 {vdd}
vio vio 0 {vdd}
ven en_src 0 {vdd}
vtm tm_src 0 0
vvt vt_src 0 0.6
xh vdd vio en_src tm_src vt_src fout harness

* die temperature as a voltage, for the rsil sensitivity below
btemp temperature 0 v=temper

.ic v(xh.xdut.vint)={vstart} v(xh.xdut.xzoh.ha)={vstart} v(xh.xdut.xzoh.hb)={vstart}
+ v(xh.xdut.sum)=0.26 v(xh.xdut.xint.xn.timer)={vdd} v(xh.xdut.xvco.n1)=0 v(xh.xdut.xvco.n2)={vdd}

.save v(xh.xdut.drive_p) v(temperature)
.csparam tsettle={tsettle}
.csparam tstop={tstop}

.control
* low end of the supply range
alter vsup dc=1.08
alter vio dc=1.08
alter ven dc=1.08
tran 5n $&tstop
meas tran tlow1 when v(xh.xdut.drive_p)=0.54 rise=1 td=$&tsettle
meas tran tlow2 when v(xh.xdut.drive_p)=0.54 rise=7 td=$&tsettle
let f_low_khz = 6e-3/(tlow2 - tlow1)
let celsius = v(temperature)[0]

* high end
alter vsup dc=1.32
alter vio dc=1.32
alter ven dc=1.32
tran 5n $&tstop
meas tran thigh1 when v(xh.xdut.drive_p)=0.66 rise=1 td=$&tsettle
meas tran thigh2 when v(xh.xdut.drive_p)=0.66 rise=7 td=$&tsettle
let f_high_khz = 6e-3/(thigh2 - thigh1)

* the low-supply figures stay in the first run's plot
let f_low_khz = tran1.f_low_khz
let celsius = tran1.celsius
print f_low_khz f_high_khz

* The locked period follows R, so a relative frequency change reads as
* temperature through rsil's own slope, d ln R / dT, at this temperature
* (TC1 3100 ppm/K and TC2 0.3 ppm/K^2 about 27 C, from the kit's card).
let dt = celsius - 27
let slope = (3100e-6 + 2*0.3e-6*dt)/(1 + 3100e-6*dt + 0.3e-6*dt*dt)
let sens_c_per_v = abs(ln(f_high_khz/f_low_khz))/slope/0.24
print celsius slope sens_c_per_v
.endc
.end
