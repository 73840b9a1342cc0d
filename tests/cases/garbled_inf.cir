* Value line whose value is -inf
.control
let level = ln(0)
print level
quit
.endc
.end
