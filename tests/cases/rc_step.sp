* rc step through ${resistance} ohm, measured at ${threshold} V

v1 in 0 pwl(0 0 0.1n 1)
r1 in out ${resistance}
c1 out 0 1p

.control
tran 10p 10n
meas tran tcross when v(out)=${threshold} rise=1
meas tran vend find v(out) at=9n
.endc
.end
