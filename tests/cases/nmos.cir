* sg13_lv_nmos drain current, at the corner that the runner gives
Vd d 0 1.2
Vg g 0 0.6
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.op
.control
run
let id = -i(vd)
print id
quit
.endc
.end
