* RC step response, crossing 1 - 1/e at tau = res * cap
.param res=10e3 cap=1e-9
V1 in 0 pulse(0 1 0 1n 1n 1 2)
R1 in out {res}
C1 out 0 {cap}
.tran 10n 50u
.meas tran t_tau when v(out)=0.6321206 rise=1
.end
