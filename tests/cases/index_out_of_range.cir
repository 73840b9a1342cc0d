Index out of range
* ngspice warns of an index below zero and reads element 0, so the value
* printed here is a wrong figure.
r1 a 0 1
v1 a 0 1
.control
let codes = vector(8)
let index = -1
let value = codes[index]
echo value = $&value
quit
.endc
.end
