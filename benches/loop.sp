Wien-bridge FLL, whole circuit settled near its own lock

* one run at the corner's supply
.param runs = 1
.param supply1 = {vdd}
.param supply2 = {vdd}
.param vrun = {vdd}

* estimate: a coarse run from a generic start, then up to three short stages
* of three windows and two periods spare
.param stages = 4
.param tcoarse = 20u
.param spare_periods = 2
.param vstart = 0.55

* settling limit and window length for the figures
.param accuracy = 6e-5
.param periods = 4

* generic preset: the bridge capacitors at their mean charge, and a ring
* state with one stage in transition
.param vint0 = {vstart}
.param ha0 = {vstart}
.param hb0 = {vstart}
.param sum0 = 0.26
.param vcm0 = 0.26
.param miller0 = 0.45
.param cz0 = 0.45
.param rp0 = {vdd/2}
.param xp0 = 0.3
.param rn0 = {vdd/2}
.param xn0 = 0.3
.param n10 = 0
.param n20 = {vrun}
.param n30 = {vrun/2}

.include benches/near_lock.spice
.end
