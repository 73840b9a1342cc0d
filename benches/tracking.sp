Tracking bench of adaptive_bias_driver
* One die in one run. The deck forces VGB for the driver's DC sweep and its
* gain table, finds V_low and the powers where this die's V_target meets
* V_low and V_high, reads VGB at no input at every trim code, picks at most
* two candidate codes and runs one staircase for each. It only measures and
* prints, and inura.post computes the figures.
.include $ROOT/cells/adaptive_bias_driver.spice
.include $ROOT/benches/network.inc

* Supplies and trim code
vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
.csparam supply = {vdd}
.csparam top_dbm = {input_top_dbm} load_line = {z_opt} top_amplitude = {port_level9}

* Hold lengths and the edge between holds
* The long-hold study of the benches page sets hold_scale to 4, and sign-off
* runs it at 1.
.csparam hold_first = 0.3e-6 hold_step = 0.3e-6 hold_level = 0.15e-6 hold_edge = 1e-9 hold_scale = 1

* 50 ohm port, a unit AC source in series with the staircase
* The control section writes the staircase's envelope into venvelope once it
* knows the meeting powers, and until then the port carries no carrier.
vport_ac port port_staircase dc 0 ac 1
venvelope envelope 0 pwl(0 0 1e-6 0)
bport port_staircase 0 v = v(envelope) * sin(2*pi*2.4e9*time)

* Forced gate bias, open until the deck closes it
vforce force 0 0
rforce force vgb 1T

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.control
* W/L of MD in driver_core, for the start of the line fit
let squares = 1279.8 / 0.13
let period = 1 / 2.4e9
echo input_top_dbm = $&top_dbm
echo z_opt = $&load_line
echo supply = $&supply

* Sweep the forced gate and print the drain current
alter rforce = 1m
dc vforce 0 $&supply 5m
let gate = v(vgb)
let current = -i(vdrain)
let index = 0
while index lt length(gate)
  let value = gate[index]
  echo gate_$&index = $&value
  let value = current[index]
  echo current_$&index = $&value
  let index = index + 1
end

* Fit the line, then find V_high, V_low and the gain at V_high
source $ROOT/benches/line_fit.control
if settled eq 0
  echo tracking: the line fit did not settle, so V_high is unknown
  quit
end
source $ROOT/benches/bias_limits.control
if lower eq 0
  quit
end

* Find the powers where V_target meets V_low and V_high
source $ROOT/benches/meeting_powers.control

* Order the holds and write the staircase's envelope
source $ROOT/benches/staircase.control

* Release VGB and read it at no input for every code
alter rforce = 1T
let codes = vector(8)
foreach code 0 1 2 3 4 5 6 7
  alter vtrim0 dc = $&supply * ($code % 2)
  alter vtrim1 dc = $&supply * (floor($code / 2) % 2)
  alter vtrim2 dc = $&supply * floor($code / 4)
  op
  let value = v(vgb)
  echo vgb_no_input_code$code = $&value
  set value = $&value
  let const.codes[$code] = $value
  let value = -i(vdd)
  echo vdd_current_no_input_code$code = $&value
end

* Pick the candidates from V_low up to V_low + 2 LSB, at most two
setplot const
let step = (codes[7] - codes[0]) / 7
let top = lower + 2 * step
let first = -1
let second = -1
let code = 0
while code lt 8
  if codes[code] ge lower and codes[code] le top
    if first lt 0
      let first = code
    else
      if second lt 0
        let second = code
      end
    end
  end
  let code = code + 1
end

* Take the code nearest the window where none lies in it
let qualified = 1
if first lt 0
  let qualified = 0
  let first = 0
  let distance = 1e3
  let code = 0
  while code lt 8
    let away = lower - codes[code]
    if codes[code] - top gt away
      let away = codes[code] - top
    end
    if away lt distance
      let distance = away
      let first = code
    end
    let code = code + 1
  end
end
echo candidates_qualified = $&qualified
echo candidate_first = $&first
echo candidate_second = $&second
set first = $&first
set second = $&second

* Run the staircase for each candidate
foreach code $first $second
  if $code ge 0
    alter vtrim0 dc = $&supply * ($code % 2)
    alter vtrim1 dc = $&supply * (floor($code / 2) % 2)
    alter vtrim2 dc = $&supply * floor($code / 4)
    tran $tran_step $&staircase_stop 0 $tran_step

    * Voltages across MD and the currents
    let drain_source = abs(v(rf_out) - v(xdut.xdriver.source))
    let drain_gate = abs(v(rf_out) - v(xdut.driver_gate))
    let gate_source = abs(v(xdut.driver_gate) - v(xdut.xdriver.source))
    let supply_current = -i(vdd)
    let drain_current = -i(vdrain)

    * Means and peaks over the last 20 cycles of each hold
    foreach hold $holds
      let stop = hold_stop$hold
      let tail = stop - 20 * period
      meas tran vdd_current_code{$code}_hold$hold avg supply_current from=$&tail to=$&stop
      meas tran drain_current_code{$code}_hold$hold avg drain_current from=$&tail to=$&stop
      meas tran drain_source_code{$code}_hold$hold max drain_source from=$&tail to=$&stop
      meas tran drain_gate_code{$code}_hold$hold max drain_gate from=$&tail to=$&stop
      meas tran gate_source_code{$code}_hold$hold max gate_source from=$&tail to=$&stop
    end

    * Write VGB on an even time grid for the cycle averages
    linearize v(vgb)
    wrdata vgb_code{$code}.txt v(vgb)
  end
end
quit
.endc
.end
