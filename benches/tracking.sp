Tracking bench of adaptive_bias_driver
* One die in one run. The deck forces VGB for the driver's DC sweep and its
* gain table, finds V_low, reads VGB at no input at every trim code, picks
* at most two candidate codes and runs one staircase for each. It only
* measures and prints, and inura.post computes the figures.
.include $ROOT/cells/adaptive_bias_driver.spice
.include $ROOT/benches/network.inc

* Supplies and trim code
vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
.csparam supply = {vdd}
.csparam top_dbm = {input_top_dbm} load_line = {z_opt}

* Staircase of holds, 10 dB below the top, the top, 10 dB below again,
* the other levels from the lowest, and 6 dB above the top
.param hold_first=0.3u hold_step=0.5u hold_level=0.15u edge=1n
.param t1={hold_first} t2={t1+hold_step} t3={t2+hold_step}
.param t4={t3+hold_level} t5={t4+hold_level} t6={t5+hold_level} t7={t6+hold_level}
.param t8={t7+hold_level} t9={t8+hold_level} t10={t9+hold_level} t11={t10+hold_level}
.csparam hold_stop1={t1} hold_stop2={t2} hold_stop3={t3} hold_stop4={t4} hold_stop5={t5} hold_stop6={t6}
.csparam hold_stop7={t7} hold_stop8={t8} hold_stop9={t9} hold_stop10={t10} hold_stop11={t11}

* 50 ohm port, a unit AC source in series with the staircase
vport_ac port port_staircase dc 0 ac 1
bport port_staircase 0 v = pwl(time,
+ 0, {port_level5}, {t1}, {port_level5}, {t1+edge}, {port_level9}, {t2}, {port_level9},
+ {t2+edge}, {port_level5}, {t3}, {port_level5}, {t3+edge}, {port_level1}, {t4}, {port_level1},
+ {t4+edge}, {port_level2}, {t5}, {port_level2}, {t5+edge}, {port_level3}, {t6}, {port_level3},
+ {t6+edge}, {port_level4}, {t7}, {port_level4}, {t7+edge}, {port_level6}, {t8}, {port_level6},
+ {t8+edge}, {port_level7}, {t9}, {port_level7}, {t9+edge}, {port_level8}, {t10}, {port_level8},
+ {t10+edge}, {port_above}, {t11}, {port_above}) * sin(2*pi*2.4e9*time)

* Forced gate bias, open until the deck closes it
vforce force 0 0
rforce force vgb 1T

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.control
* W/L of MD in driver_core, for the start of the line fit
let squares = 1279.8 / 0.13
let period = 1 / 2.4e9

* Print the staircase, each hold's stop and its level against the top in dB
foreach hold 1 2 3 4 5 6 7 8 9 10 11
  let value = hold_stop$hold
  echo hold_stop$hold = $&value
end
echo hold_offset_db1 = -10
echo hold_offset_db2 = 0
echo hold_offset_db3 = -10
echo hold_offset_db4 = -20
echo hold_offset_db5 = -17.5
echo hold_offset_db6 = -15
echo hold_offset_db7 = -12.5
echo hold_offset_db8 = -7.5
echo hold_offset_db9 = -5
echo hold_offset_db10 = -2.5
echo hold_offset_db11 = 6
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

* Fit the line for V_high, which the candidates need
source $ROOT/benches/line_fit.control
if settled eq 0
  echo tracking: the line fit did not settle, so V_high is unknown
  quit
end
let upper = (supply + threshold) / 2
echo deck_v_high = $&upper
set upper = $&upper

* Gain table at forced biases, kept in the constants plot
* Each analysis starts a plot of its own, so name the constants plot
* wherever a loop writes a vector that must outlive it.
setplot const
let upper = $upper
let biases = vector(61) * 0.01 + 0.3
let gains = vector(61)
let index = 0
while const.index lt 61
  let bias = const.biases[const.index]
  alter vforce dc = $&bias
  ac lin 1 2.4g 2.4g
  let magnitude = mag(v(load))
  let index = const.index
  echo load_$&index = $&magnitude
  let gain = 10 * log10(4 * magnitude * magnitude)
  set gain = $&gain
  set index = $&index
  let const.gains[$index] = $gain
  let const.index = const.index + 1
end
setplot const
let index = 0
while index lt 61
  let value = biases[index]
  echo bias_$&index = $&value
  let index = index + 1
end

* Find V_low, walking down from V_high to 1 dB below its gain
let above = 1
while biases[above] lt upper and above lt 60
  let above = above + 1
end
let fraction = (upper - biases[above - 1]) / (biases[above] - biases[above - 1])
let edge = gains[above - 1] + fraction * (gains[above] - gains[above - 1]) - 1
let lower = 0
let index = above - 1
while lower eq 0 and index gt 0
  if gains[index - 1] le edge and edge le gains[index]
    let fraction = (edge - gains[index - 1]) / (gains[index] - gains[index - 1])
    let lower = biases[index - 1] + fraction * (biases[index] - biases[index - 1])
  end
  let index = index - 1
end
if lower eq 0
  echo tracking: the gain never falls 1 dB below its value at V_high
  quit
end
echo deck_v_low = $&lower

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
    tran $tran_step $&hold_stop11 0 $tran_step

    * Voltages across MD and the currents
    let drain_source = abs(v(rf_out) - v(xdut.xdriver.source))
    let drain_gate = abs(v(rf_out) - v(xdut.driver_gate))
    let gate_source = abs(v(xdut.driver_gate) - v(xdut.xdriver.source))
    let supply_current = -i(vdd)
    let drain_current = -i(vdrain)

    * Means and peaks over the last 20 cycles of each hold
    foreach hold 1 2 3 4 5 6 7 8 9 10 11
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
