Meeting powers and staircase of the tracking bench
* The front of benches/tracking.sp without its transients. The deck forces
* VGB, sweeps it, fits the line, finds the bias limits and the meeting
* powers, and orders the staircase with the bench's own control scripts.
* It prints the envelope that the staircase wrote into venvelope.
.include $ROOT/cells/adaptive_bias_driver.spice
.include $ROOT/benches/network.inc

* Supplies and trim code 4
vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
.csparam supply = {vdd}
.csparam top_dbm = {input_top_dbm} load_line = {z_opt} top_amplitude = {port_level9}
.csparam hold_first = 0.3e-6 hold_step = 0.3e-6 hold_level = 0.15e-6 hold_edge = 1e-9 hold_scale = 1

* 50 ohm port and the envelope that the staircase writes
vport_ac port port_staircase dc 0 ac 1
venvelope envelope 0 pwl(0 0 1e-6 0)
bport port_staircase 0 v = v(envelope) * sin(2*pi*2.4e9*time)

* Forced gate bias
vforce force 0 0
rforce force vgb 1T

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.control
* W/L of MD in driver_core, for the start of the line fit
let squares = 1279.8 / 0.13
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

* Run the bench's control scripts
source $ROOT/benches/line_fit.control
source $ROOT/benches/bias_limits.control
source $ROOT/benches/meeting_powers.control
source $ROOT/benches/staircase.control

* Print the envelope that the staircase wrote, time and amplitude in turn
let points = @venvelope[pwl]
let index = 0
while index lt length(points)
  let value = points[index]
  echo envelope_$&index = $&value
  let index = index + 1
end
quit
.endc
.end
