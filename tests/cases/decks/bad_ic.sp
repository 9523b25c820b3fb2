known-answer deck with an initial condition on a node that does not exist
r1 a 0 1k
v1 a 0 1
c1 a 0 1p
.ic v(nowhere)=0.5
.tran 1n 10n
.control
run
let x = 2
print x
.endc
.end
