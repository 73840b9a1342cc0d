Hold check, 0.15 us levels
* Run from the project root with: inura run doc/hold_check.sp --corner tt ss ff
* RF_IN is driven by an ideal source through the staircase of the plan's
* tracking bench, nine levels 2.5 dB apart up to 0.6 V and one 6 dB above.
*   hold 1     level 5, 10 dB below the top, 0.3 us from the operating point
*   hold 2     level 9, the top, 0.3 us after a 10 dB step up
*   hold 3     level 5 again, 0.3 us after a 10 dB step down
*   holds 4-7  levels 1 to 4, 0.15 us each
*   holds 8-10 levels 6 to 8, 0.15 us each
*   hold 11    6 dB above the top, 0.15 us
* The staircase runs at code 0 and at code 7, the two ends of the trim,
* after the no-input operating point at every code.
* Block, supplies, choke and load
.include ../../../cells/adaptive_bias_driver.spice
.include ../../../doc/starting_bench.inc

* Amplitude staircase
.param top=0.6 step=0.74989
bin rf_in 0 v = pwl(time,
+ 0, {top*step**4}, 0.3u, {top*step**4}, 0.301u, {top}, 0.6u, {top},
+ 0.601u, {top*step**4}, 0.9u, {top*step**4}, 0.901u, {top*step**8}, 1.05u, {top*step**8},
+ 1.051u, {top*step**7}, 1.2u, {top*step**7}, 1.201u, {top*step**6}, 1.35u, {top*step**6},
+ 1.351u, {top*step**5}, 1.5u, {top*step**5}, 1.501u, {top*step**3}, 1.65u, {top*step**3},
+ 1.651u, {top*step**2}, 1.8u, {top*step**2}, 1.801u, {top*step}, 1.95u, {top*step},
+ 1.951u, {2*top}, 2.1u, {2*top}) * sin(2*3.14159265*2.4e9*time)

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

* Keep the saturation voltage of one M1 unit and the current of M2
.save all @n.xdut.xdetector.xm1a.nsg13_lv_nmos[vdss] @n.xdut.xm2.nsg13_lv_nmos[ids]

.control
let period = 1 / 2.4e9

foreach code 0 1 2 3 4 5 6 7
  * No-input operating point at every code
  alter vtrim0 dc = 1.2 * ($code % 2)
  alter vtrim1 dc = 1.2 * (floor($code / 2) % 2)
  alter vtrim2 dc = 1.2 * floor($code / 4)
  op
  let vgb_code = v(vgb)
  let a_code = v(xdut.a)
  let current_code = -i(vdd)
  echo vgb_no_input_code$code = $&vgb_code
  echo a_no_input_code$code = $&a_code
  echo vdd_current_no_input_code$code = $&current_code

  * Staircase at both ends of the trim only
  let trim_end = ($code eq 0) + ($code eq 7)
  if trim_end eq 0
    continue
  end
  tran $tran_step 2.1u 0 $tran_step
  * Take M1's margin above its degenerated source, not above ground
  let saturation_margin = v(xdut.a) - v(xdut.detector_source) - @n.xdut.xdetector.xm1a.nsg13_lv_nmos[vdss]
  let control_current = @n.xdut.xm2.nsg13_lv_nmos[ids]
  let drain_source = v(rf_out) - v(xdut.xdriver.source)
  let drain_gate = v(rf_out) - v(xdut.driver_gate)
  let gate_source = v(xdut.driver_gate) - v(xdut.xdriver.source)
  let supply_current = -i(vdd)
  let drain_current = -i(vdrain)

  foreach hold 1 2 3 4 5 6 7 8 9 10 11
    * End of the hold
    let stop = 0.3u + 0.3u * (($hold gt 1) + ($hold gt 2))
    let stop = stop + 0.15u * ($hold - 3) * ($hold gt 3)
    let last = stop - period
    let early = stop - 60n
    let early_end = early + period
    let tail = stop - 20 * period
    let early_tail_end = early + 20 * period

    * Cycle-averaged VGB at the end and 60 ns before it
    meas tran vgb_hold{$hold}_code$code avg v(vgb) from=$&last to=$&stop
    meas tran vgb_early_hold{$hold}_code$code avg v(vgb) from=$&early to=$&early_end

    * Mean gate of MD over the last 20 cycles and the 20 from 60 ns before the end
    * The gate swings 0.4 V, so a one-cycle mean would carry about 1 mV of
    * error from where the window edges fall between time points.
    meas tran gate_hold{$hold}_code$code avg v(xdut.driver_gate) from=$&tail to=$&stop
    meas tran gate_early_hold{$hold}_code$code avg v(xdut.driver_gate) from=$&early to=$&early_tail_end
    let movement = vgb_hold{$hold}_code$code - vgb_early_hold{$hold}_code$code
    let gate_movement = gate_hold{$hold}_code$code - gate_early_hold{$hold}_code$code
    echo movement_hold{$hold}_code$code = $&movement
    echo gate_movement_hold{$hold}_code$code = $&gate_movement

    * Residue, the largest deviation from the mean over the last 20 cycles
    meas tran mean_hold{$hold}_code$code avg v(vgb) from=$&tail to=$&stop
    meas tran highest_hold{$hold}_code$code max v(vgb) from=$&tail to=$&stop
    meas tran lowest_hold{$hold}_code$code min v(vgb) from=$&tail to=$&stop
    let above = highest_hold{$hold}_code$code - mean_hold{$hold}_code$code
    let below = mean_hold{$hold}_code$code - lowest_hold{$hold}_code$code
    let residue = above
    if below gt above
      let residue = below
    end
    echo residue_hold{$hold}_code$code = $&residue

    * Currents and headroom over the last 20 cycles
    meas tran vdd_current_hold{$hold}_code$code avg supply_current from=$&tail to=$&stop
    meas tran drain_current_hold{$hold}_code$code avg drain_current from=$&tail to=$&stop
    meas tran control_hold{$hold}_code$code avg v(xdut.control) from=$&tail to=$&stop
    meas tran a_hold{$hold}_code$code avg v(xdut.a) from=$&tail to=$&stop
    meas tran t_hold{$hold}_code$code avg v(xdut.t) from=$&tail to=$&stop
    meas tran control_source_hold{$hold}_code$code avg v(xdut.control_source) from=$&tail to=$&stop
    meas tran control_current_hold{$hold}_code$code avg control_current from=$&tail to=$&stop
    meas tran saturation_margin_hold{$hold}_code$code min saturation_margin from=$&tail to=$&stop
    meas tran drain_source_peak_hold{$hold}_code$code max drain_source from=$&tail to=$&stop
    meas tran drain_gate_peak_hold{$hold}_code$code max drain_gate from=$&tail to=$&stop
    meas tran gate_source_peak_hold{$hold}_code$code max gate_source from=$&tail to=$&stop
  end

  * Drift of cycle-averaged VGB over the last 0.1 us of each settling hold
  * VGB on the transient's even grid holds 32 points a carrier cycle, so each
  * run of 32 points from a hold's end backwards is one cycle.
  linearize v(vgb)
  let grid = time[1] - time[0]
  let vgb_grid = v(vgb)
  let points = floor(period / grid + 0.5)
  foreach hold 2 3
    let stop = 0.3u + 0.3u * ($hold - 1)
    let last = floor(stop / grid + 0.5)
    let highest = -1e3
    let lowest = 1e3
    let cycle = 0
    while cycle lt 240
      let cycle_end = last - cycle * points
      let cycle_start = cycle_end - points + 1
      let cycle_mean = mean(vgb_grid[cycle_start, cycle_end])
      if cycle_mean gt highest
        let highest = cycle_mean
      end
      if cycle_mean lt lowest
        let lowest = cycle_mean
      end
      let cycle = cycle + 1
    end
    let drift = highest - lowest
    echo drift_hold{$hold}_code$code = $&drift
  end
end
quit
.endc
.end
