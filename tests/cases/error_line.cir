* Division by zero, reported on stderr while ngspice exits with 0
R1 a 0 1k
V1 a 0 1
.op
.control
run
let ratio = v(a)/0
print ratio
quit
.endc
.end
