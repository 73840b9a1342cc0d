Trim bench of adaptive_bias_driver
* VGB and the VDD current at no input at every trim code, the least step
* between neighbouring codes and the span from code 0 to code 7.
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

.control
* Keep VGB of each code in the constants plot
setplot const
let codes = vector(8)
foreach code 0 1 2 3 4 5 6 7
  alter vtrim0 dc = $&supply * ($code % 2)
  alter vtrim1 dc = $&supply * (floor($code / 2) % 2)
  alter vtrim2 dc = $&supply * floor($code / 4)
  op
  let value = v(vgb)
  echo vgb_no_input_code$code = $&value
  let current = -i(vdd)
  echo vdd_current_no_input_code$code = $&current
  set value = $&value
  let const.codes[$code] = $value
end

* Least step and span
setplot const
let steps = codes[1, 7] - codes[0, 6]
let least = vecmin(steps) * 1e3
let span = (codes[7] - codes[0]) * 1e3
echo trim_step_mv = $&least
echo trim_span_mv = $&span
quit
.endc
.end
