VDD current by branch at no input, review finding R3
* Run from the project root with: inura run doc/branch_currents.sp --corner ff
* The operating point at no input and code 7 gives the voltages across the
* resistors that VDD feeds and the tail current of the VGB buffer, for the
* hand calculation in the benches page, and the whole VDD current.
.include $ROOT/cells/adaptive_bias_driver.spice
.include $ROOT/benches/network.inc

* Supplies and trim code 7
vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}

* No input
vport port 0 0

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.save all @n.xdut.xmbuf5.nsg13_lv_nmos[ids]

.control
op
let value = v(xdut.a)
echo a = $&value
let value = v(xdut.ladder3)
echo ladder3 = $&value
let value = v(xdut.control)
echo control = $&value
let value = v(xdut.buffer_bias)
echo buffer_bias = $&value
let value = @n.xdut.xmbuf5.nsg13_lv_nmos[ids]
echo tail_current = $&value
let value = -i(vdd)
echo vdd_current = $&value
quit
.endc
.end
