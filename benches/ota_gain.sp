OTA open-loop gain and unity-gain frequency at a 0.5 V output with 2 pF load

vsup vdd 0 {vdd}

* bias from the project's bias block, enabled
.include circuits/bias.spice
xbias vdd 0 en vbp vbpc vbn vref bias
ren en vdd 1k

* inputs at the loop's 0.26 V common mode
vinp inp 0 dc 0.26 ac 1
xdut vdd 0 vbp vbpc inp inn out ota
cl out 0 2p

* DC feedback through a 0.16 uHz low-pass, 0.24 V under out, so out
* settles at 0.5 V and inn is an AC ground from 1 Hz up. The resistor is
* small because the pair's gates leak 0.24 nA at the fast corner, which
* through 1 GOhm had moved out to 0.26 V.
vshift out fb dc 0.24
rfb fb inn 1meg
cfb inn 0 1

.control
op
let vout = v(out)
print vout
ac dec 20 1 1g
let gain = db(v(out))
meas ac gain_db find gain at=1
meas ac ugf when gain=0
let ugf_mhz = ugf/1e6
print gain_db ugf_mhz
.endc
.end
