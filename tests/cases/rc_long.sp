* rc step through ${resistance} ohm on a 1 ps step for ${stop}, so that one run takes seconds

v1 in 0 pwl(0 0 0.1n 1)
r1 in out ${resistance}
c1 out 0 1p

.control
tran 1p ${stop}
meas tran vend find v(out) at=9n
.endc
.end
