PAE bench of adaptive_bias_driver
* The driver's power-added efficiency 10 dB below the top level at code 4,
* once with the adaptive bias and once with VGB forced at this die's V_high,
* and their ratio. The input power is the port's available power.
.include $ROOT/cells/adaptive_bias_driver.spice
.include $ROOT/benches/network.inc

* Supplies and trim code 4
vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
.csparam supply = {vdd}
.csparam amplitude = {port_level5}

* Port at the level 10 dB below the top
bport port 0 v = {port_level5} * sin(2*pi*2.4e9*time)

* Forced gate bias, open until the deck closes it
vforce force 0 0
rforce force vgb 1T

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.control
* W/L of MD in driver_core, for the start of the line fit
let squares = 1279.8 / 0.13
let period = 1 / 2.4e9
let input = amplitude * amplitude / 400

* Fit the line for V_high
alter rforce = 1m
dc vforce 0 $&supply 5m
let gate = v(vgb)
let current = -i(vdrain)
source $ROOT/benches/line_fit.control
if settled eq 0
  echo pae: the line fit did not settle, so V_high is unknown
  quit
end
let upper = (supply + threshold) / 2
echo v_high = $&upper
set upper = $&upper
set input = $&input

* Run with the adaptive bias, then with VGB at V_high
* Each run settles for 0.3 us and is read over its last 20 cycles.
let tail = 0.3e-6 - 20 * period
set tail = $&tail
alter rforce = 1T
tran $tran_step 0.3u 0 $tran_step
let output = v(load) * v(load) / 50
let drain = -i(vdrain) * $&supply
meas tran output_adaptive avg output from=$tail to=0.3u
meas tran drain_power_adaptive avg drain from=$tail to=0.3u
meas tran vgb_adaptive avg v(vgb) from=$tail to=0.3u
let efficiency = (output_adaptive - $input) / drain_power_adaptive
echo pae_adaptive = $&efficiency
set pae_adaptive = $&efficiency

alter rforce = 1m
alter vforce dc = $upper
tran $tran_step 0.3u 0 $tran_step
let output = v(load) * v(load) / 50
let drain = -i(vdrain) * $&supply
meas tran output_fixed avg output from=$tail to=0.3u
meas tran drain_power_fixed avg drain from=$tail to=0.3u
meas tran vgb_fixed avg v(vgb) from=$tail to=0.3u
let efficiency = (output_fixed - $input) / drain_power_fixed
echo pae_fixed = $&efficiency
set pae_fixed = $&efficiency

let ratio = $pae_adaptive / $pae_fixed
echo pae_ratio_backoff = $&ratio
quit
.endc
.end
