* Measure of a level that the 1 V step never reaches
V1 in 0 pulse(0 1 0 1n 1n 1 2)
R1 in out 10k
C1 out 0 1n
.tran 100n 50u
.control
run
meas tran t_high when v(out)=2 rise=1
quit
.endc
.end
