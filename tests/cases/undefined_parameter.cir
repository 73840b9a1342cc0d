* Uses a parameter that no .param line defines, as a bench whose include lacks one
.param known=1
.csparam first = {known} second = {unknown}
R1 a 0 1k
V1 a 0 1
.control
op
echo second = $&second
quit
.endc
.end
