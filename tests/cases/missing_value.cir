* Prints vout only
R1 a out 1k
R2 out 0 1k
V1 a 0 1
.op
.control
run
print v(out)
quit
.endc
.end
