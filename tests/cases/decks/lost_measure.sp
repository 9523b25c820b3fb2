a measure whose crossing lies outside the run
v1 a 0 pwl(0 0 1u 1)
r1 a 0 1k
.control
tran 10n 1u
meas tran t_cross when v(a)=2 rise=1
let x = 1
print x
.endc
.end
