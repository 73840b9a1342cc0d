* Value line whose value is nan
.control
let big = 1e308*1e308
let undefined = big - big
print undefined
quit
.endc
.end
