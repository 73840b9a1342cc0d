Tracking bench of adaptive_bias_driver
* One die in one run. The deck forces VGB for the driver's DC sweep and its
* gain table, finds V_low and the powers where this die's V_target meets
* V_low and V_high, and reads VGB and node A at no input at every trim code.
* It then holds this die's a_low at two neighbouring codes, finds the knee
* code from node A under carrier, and runs the staircase at the knee code
* plus the code sweep's offset to the best code. From that staircase and
* the sweep's local steps it predicts the codes next to it, and runs a
* second staircase only where one is predicted better by more than a
* threshold or where the first code's lowest level lies below V_low. It
* only measures and prints, and inura.post computes the figures.
.include $ROOT/cells/adaptive_bias_driver.spice
.include $ROOT/benches/network.inc

* Supplies and trim code
vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
.csparam supply = {vdd}
.csparam top_dbm = {input_top_dbm} load_line = {z_opt} top_amplitude = {port_level9}
.csparam knee_line_offset = {knee_line_offset} knee_line_slope = {knee_line_slope}
.csparam carrier_line_offset = {carrier_line_offset} carrier_line_slope = {carrier_line_slope}

* Second staircase where a neighbour is predicted better by more than this
* The calibration study is to set it from the prediction's measured error.
.csparam neighbour_threshold = 1e-3

* First code from the prediction, or a code that a study forces
* A study of the prediction sets first_code_forced to a code, and sign-off
* runs it at -1.
.csparam first_code_forced = -1

* Probe holds at a_low, as long as a level, and the drift rule of a level
* A probe that still moves runs again 4 times longer, at most twice, so that
* a slow die gives a prediction rather than no figure.
.csparam probe_hold = 0.15e-6 probe_shift = 60e-9 drift_limit = 0.5e-3
.csparam probe_lengthen = 4 probe_tries = 3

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
* Name the benches folder for the control files that source others
* Sign-off puts the project's path in place of $ROOT in the deck's own text
* only, so a sourced file reads the folder from this variable.
set benches = $ROOT/benches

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
source $ROOT/benches/lower_limit.control
if lower eq 0
  quit
end

* Find the powers where V_target meets V_low and V_high
source $ROOT/benches/meeting_powers.control

* Read the code sweep and weigh its corners by this die's V_i
source $ROOT/benches/code_sweep.control
source $ROOT/benches/sweep_weights.control


* Release VGB and read it and node A at no input for every code
alter rforce = 1T
let codes = vector(8)
let detector = vector(8)
foreach code 0 1 2 3 4 5 6 7
  alter vtrim0 dc = $&supply * ($code % 2)
  alter vtrim1 dc = $&supply * (floor($code / 2) % 2)
  alter vtrim2 dc = $&supply * floor($code / 4)
  op
  let value = v(vgb)
  echo vgb_no_input_code$code = $&value
  set value = $&value
  let const.codes[$code] = $value
  let value = v(xdut.a)
  echo node_a_no_input_code$code = $&value
  set value = $&value
  let const.detector[$code] = $value
  let value = -i(vdd)
  echo vdd_current_no_input_code$code = $&value
end

* Port amplitude a_low where V_target meets V_low
* The 50 ohm port makes E^2/400 available, so E = sqrt(400 P).
setplot const
let low_power = 10 ^ ((top_dbm + meeting_low - 30) / 10)
let low_amplitude = sqrt(400 * low_power)
echo low_amplitude = $&low_amplitude

* Choose two neighbouring codes to probe from node A at no input
source $ROOT/benches/probe_codes.control
set first = $&probe_first
set second = $&probe_second

* Hold a_low at each probe code from the no-input point and read node A
setplot const
let carrier = vector(8) * 0
let carrier_drift = vector(8) * 0
let probe_moving = 1
let probe_try = 0
while probe_moving eq 1 and probe_try lt probe_tries
  setplot const
  let stop = probe_hold * probe_lengthen ^ probe_try
  echo probe_stop_try$&probe_try = $&stop

  * Name each try's readings apart, since a log must not print a name twice
  set probe_key = code
  if probe_try eq 1
    set probe_key = longer_code
  end
  if probe_try eq 2
    set probe_key = longest_code
  end
  set points = ( 0 $&low_amplitude $&stop $&low_amplitude )
  alter @venvelope[pwl] = [ $points ]
  foreach code $first $second
    alter vtrim0 dc = $&supply * ($code % 2)
    alter vtrim1 dc = $&supply * (floor($code / 2) % 2)
    alter vtrim2 dc = $&supply * floor($code / 4)
    tran $tran_step $&stop 0 $tran_step
    let tail = stop - 20 * period
    let early_stop = stop - probe_shift
    let early_tail = tail - probe_shift
    meas tran probe_a_$probe_key$code avg v(xdut.a) from=$&tail to=$&stop
    meas tran probe_early_$probe_key$code avg v(xdut.a) from=$&early_tail to=$&early_stop
    let value = probe_a_$probe_key$code
    set value = $&value
    let const.carrier[$code] = $value
    let value = probe_a_$probe_key$code - probe_early_$probe_key$code
    set value = $&value
    let const.carrier_drift[$code] = $value
  end

  * Lengthen the holds where a probe still moves
  setplot const
  let probe_moving = 0
  if abs(carrier_drift[$first]) gt drift_limit or abs(carrier_drift[$second]) gt drift_limit
    let probe_moving = 1
  end
  let probe_try = probe_try + 1
end
echo probe_tries_run = $&probe_try

* Predict the first code from the probes, and stop where a hold still moves
source $ROOT/benches/prediction.control
if prediction_settled eq 0
  echo tracking: a probe hold at a_low did not settle, so no staircase runs
  quit
end

* Order the holds and write the staircase's envelope
source $ROOT/benches/staircase.control

* Run the first staircase, then a second where the rule asks for one
setplot const
let staircase_vgb = staircase_offsets * 0
let candidate_second = -1
foreach run 1 2
  setplot const
  let run_code = candidate_first
  if $run eq 2
    let run_code = candidate_second
  end
  if run_code ge 0
    set code = $&run_code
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
      meas tran vgb_code{$code}_hold$hold avg v(vgb) from=$&tail to=$&stop
      meas tran vdd_current_code{$code}_hold$hold avg supply_current from=$&tail to=$&stop
      meas tran drain_current_code{$code}_hold$hold avg drain_current from=$&tail to=$&stop
      meas tran drain_source_code{$code}_hold$hold max drain_source from=$&tail to=$&stop
      meas tran drain_gate_code{$code}_hold$hold max drain_gate from=$&tail to=$&stop
      meas tran gate_source_code{$code}_hold$hold max gate_source from=$&tail to=$&stop
    end

    * Keep the first staircase's VGB of each hold for the rule
    if $run eq 1
      foreach hold $holds
        let value = vgb_code{$code}_hold$hold
        set value = $&value
        let index = $hold - 1
        set index = $&index
        let const.staircase_vgb[$index] = $value
      end
    end

    * Write VGB on an even time grid for the cycle averages
    linearize v(vgb)
    wrdata vgb_code{$code}.txt v(vgb)

    * Predict the codes next to the first, and choose a second staircase
    if $run eq 1
      source $ROOT/benches/neighbours.control
    end
  end
end
quit
.endc
.end
