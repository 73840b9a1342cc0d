VDD current by branch at no input, review finding R3
* Run from the project root with: inura run doc/branch_currents.sp --corner ff
* The operating point at no input and code 7 gives the voltages across the
* resistors that VDD feeds, the currents of the transistors that VDD feeds,
* and the whole VDD current, for the hand calculation in the benches page.
* XRCL and XRCOPY carry the currents of XMCL7 and XMCOPYMIRROR1 to ground,
* so the deck prints the voltages across them for the hand figures.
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

.save all @n.xdut.xmbuf5.nsg13_lv_nmos[ids] @n.xdut.xmcl3.nsg13_lv_pmos[ids]
+ @n.xdut.xmcl7.nsg13_lv_pmos[ids] @n.xdut.xmcopymirror1.nsg13_lv_pmos[ids]
+ @n.xdut.xmcopymirror2.nsg13_lv_pmos[ids]
+ @n.xdut.xmt0a.nsg13_lv_pmos[ids] @n.xdut.xmt1a.nsg13_lv_pmos[ids] @n.xdut.xmt1b.nsg13_lv_pmos[ids]
+ @n.xdut.xmt2a.nsg13_lv_pmos[ids] @n.xdut.xmt2b.nsg13_lv_pmos[ids]
+ @n.xdut.xmt2c.nsg13_lv_pmos[ids] @n.xdut.xmt2d.nsg13_lv_pmos[ids]

.control
op

* Nodes at the lower ends of the resistors from VDD
let value = v(xdut.a)
echo a = $&value
let value = v(xdut.reference)
echo reference = $&value
let value = v(xdut.control)
echo control = $&value
let value = v(xdut.feed)
echo feed = $&value
let value = v(xdut.floor)
echo floor = $&value
let value = v(xdut.buffer_bias)
echo buffer_bias = $&value

* Nodes at the upper ends of the resistors to ground
let value = v(xdut.clamp_bias)
echo clamp_bias = $&value
let value = v(xdut.copy_source)
echo copy_source = $&value

* Transistors from VDD
let value = @n.xdut.xmt0a.nsg13_lv_pmos[ids]
echo trim_units0 = $&value
let value = @n.xdut.xmt1a.nsg13_lv_pmos[ids] + @n.xdut.xmt1b.nsg13_lv_pmos[ids]
echo trim_units1 = $&value
let value = @n.xdut.xmt2a.nsg13_lv_pmos[ids] + @n.xdut.xmt2b.nsg13_lv_pmos[ids]
let value = value + @n.xdut.xmt2c.nsg13_lv_pmos[ids] + @n.xdut.xmt2d.nsg13_lv_pmos[ids]
echo trim_units2 = $&value
let value = @n.xdut.xmcl7.nsg13_lv_pmos[ids]
echo clamp_bias_current = $&value
let value = @n.xdut.xmcl3.nsg13_lv_pmos[ids]
echo clamp_tail_current = $&value
let value = @n.xdut.xmcopymirror1.nsg13_lv_pmos[ids]
echo copy_current = $&value
let value = @n.xdut.xmcopymirror2.nsg13_lv_pmos[ids]
echo floor_copy_current = $&value
let value = @n.xdut.xmbuf5.nsg13_lv_nmos[ids]
echo tail_current = $&value

* Whole VDD current
let value = -i(vdd)
echo vdd_current = $&value
quit
.endc
.end
