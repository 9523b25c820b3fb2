known-answer deck: a 1 V source into 1 kOhm, x = 2
r1 a 0 1k
v1 a 0 1
.control
op
let x = v(a)*2
let i_ma = -1e3*i(v1)
print x i_ma
.endc
.end
