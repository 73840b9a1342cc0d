* A pwl source whose times fall, which ngspice reports only as a warning
V1 a 0 pwl(0 0 1u 1)
R1 a 0 1k
.control
alter @v1[pwl] = [ 0 0 2u 1 1u 2 ]
tran 10n 2u
meas tran level avg v(a) from=0 to=2u
quit
.endc
.end
