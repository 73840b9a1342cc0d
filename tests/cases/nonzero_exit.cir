* Clean run that quits with exit code 3
R1 a 0 1k
V1 a 0 1
.op
.control
run
print v(a)
quit 3
.endc
.end
