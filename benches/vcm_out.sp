vcm buffer output voltage with the bias block's reference

vsup vdd 0 {vdd}

* bias from the project's bias block, enabled
.include circuits/bias.spice
xbias vdd 0 en vbp vbpc vbn vref bias
ren en vdd 1k

xdut vdd 0 en vbp vbpc vref vcm vcm_buffer

.control
op
let vcm_v = v(vcm)
let vref_v = v(vref)
let offset_mv = 1e3*(v(vcm) - v(vref))
print vcm_v vref_v offset_mv
.endc
.end
