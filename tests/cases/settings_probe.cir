* Shared settings as a deck sees them
vsupply supply 0 1.2
rload supply 0 1k
.control
op
echo step = $tran_step
option
quit
.endc
.end
