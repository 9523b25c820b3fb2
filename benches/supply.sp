Supply sensitivity, the loop settled near lock at both ends of the supply range

* 1.08 V, then 1.32 V started from the first run's end
.param runs = 2
.param supply1 = 1.08
.param supply2 = 1.32
.param vrun = 1.08

* estimate: a coarse run, then up to three short stages of three windows
* and two periods spare; benches/supply.py sets vstart and tcoarse from the
* lock estimate
.param stages = 4
.param tcoarse = 20u
.param spare_periods = 2
.param vstart = 0.55

* settling limit and window length for the figures
.param accuracy = 3e-5
.param periods = 6

* generic preset: the bridge capacitors at their mean charge, and a ring
* state with one stage in transition
.param vint0 = {vstart}
.param ha0 = {vstart}
.param hb0 = {vstart}
.param sum0 = 0.26
.param vcm0 = 0.26
.param miller0 = 0.45
.param cz0 = 0.45
.param rp0 = 0.54
.param xp0 = 0.3
.param rn0 = 0.54
.param xn0 = 0.3
.param n10 = 0
.param n20 = {vrun}
.param n30 = {vrun/2}

.include benches/near_lock.spice
.end
