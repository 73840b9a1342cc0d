* Value line whose value is complex, printed as real,imaginary
V1 in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 1n
.ac dec 10 1k 1meg
.control
run
print v(out)[10]
quit
.endc
.end
