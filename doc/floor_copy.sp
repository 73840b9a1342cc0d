Floor copy and lower clamp currents at no input
* Run from the project root with: inura run doc/floor_copy.sp --corner tt
* The operating points at codes 0 and 7 give the reference current of one
* M1R unit, the copy that XMCOPYMIRROR2 feeds into FLOOR, the clamp's tail
* and its injection through XMCL6, for the shape page.
.include $ROOT/cells/adaptive_bias_driver.spice
.include $ROOT/benches/network.inc

* Supplies and trim code
vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
.csparam supply = {vdd}

* No input
vport port 0 0

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.save all @n.xdut.xdetector.xm1ra.nsg13_lv_nmos[ids] @n.xdut.xmcopymirror2.nsg13_lv_pmos[ids]
+ @n.xdut.xmcl3.nsg13_lv_pmos[ids] @n.xdut.xmcl6.nsg13_lv_pmos[ids]

.control
foreach code 0 7
  alter vtrim0 dc = $&supply * ($code % 2)
  alter vtrim1 dc = $&supply * (floor($code / 2) % 2)
  alter vtrim2 dc = $&supply * floor($code / 4)
  op
  let value = @n.xdut.xdetector.xm1ra.nsg13_lv_nmos[ids]
  echo reference_unit_code$code = $&value
  let value = @n.xdut.xmcopymirror2.nsg13_lv_pmos[ids]
  echo floor_copy_code$code = $&value
  let value = @n.xdut.xmcl3.nsg13_lv_pmos[ids]
  echo clamp_tail_code$code = $&value
  let value = @n.xdut.xmcl6.nsg13_lv_pmos[ids]
  echo clamp_injection_code$code = $&value
  let value = v(xdut.floor)
  echo floor_code$code = $&value
end
quit
.endc
.end
