Starting sizes, headroom check at tt
* Run from the project root with: inura run doc/starting_sizes.sp
* RF_IN is driven by an ideal source whose amplitude steps through the
* nine levels, 2.5 dB apart from 0.6 V at the top, and then 6 dB above the top.
* Block, supplies at code 4, choke and load
.include ../../../cells/adaptive_bias_driver.spice
.include ../../../doc/starting_bench.inc

* Amplitude staircase, 1 us a level
.param top=0.6 step=0.74989
bin rf_in 0 v = pwl(time,
+ 0, 0, 0.999u, 0, 1u, {top*step**8}, 1.999u, {top*step**8}, 2u, {top*step**7}, 2.999u, {top*step**7},
+ 3u, {top*step**6}, 3.999u, {top*step**6}, 4u, {top*step**5}, 4.999u, {top*step**5},
+ 5u, {top*step**4}, 5.999u, {top*step**4}, 6u, {top*step**3}, 6.999u, {top*step**3},
+ 7u, {top*step**2}, 7.999u, {top*step**2}, 8u, {top*step}, 8.999u, {top*step},
+ 9u, {top}, 9.999u, {top}, 10u, {2*top}, 11u, {2*top}) * sin(2*3.14159265*2.4e9*time)

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

* Keep the saturation voltage of one M1 unit for the headroom margin
.save all @n.xdut.xdetector.xm1a.nsg13_lv_nmos[vdss]

.control
* No-input operating point at every code
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  alter vtrim0 dc = 1.2 * bit0
  alter vtrim1 dc = 1.2 * bit1
  alter vtrim2 dc = 1.2 * bit2
  op
  let vgb_code = v(vgb)
  let gate_code = v(xdut.detector_gate)
  let a_code = v(xdut.a)
  let current_code = -i(vdd)
  echo vgb_no_input_code$code = $&vgb_code
  echo detector_gate_no_input_code$code = $&gate_code
  echo a_no_input_code$code = $&a_code
  echo vdd_current_no_input_code$code = $&current_code
end

* Return to code 4
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 1.2

* Staircase
tran $tran_step 11u 0 $tran_step
* Take M1's margin above its degenerated source, not above ground
let saturation_margin = v(xdut.a) - v(xdut.detector_source) - @n.xdut.xdetector.xm1a.nsg13_lv_nmos[vdss]
foreach level 1 2 3 4 5 6 7 8 9 10
  let t1 = $level * 1u + 0.7u
  let t2 = $level * 1u + 0.99u
  meas tran vgb_$level avg v(vgb) from=$&t1 to=$&t2
  meas tran a_$level avg v(xdut.a) from=$&t1 to=$&t2
  meas tran t_$level avg v(xdut.t) from=$&t1 to=$&t2
  meas tran control_source_$level avg v(xdut.control_source) from=$&t1 to=$&t2
  meas tran crest_$level max v(xdut.detector_gate) from=$&t1 to=$&t2
  meas tran vdd_current_$level avg i(vdd) from=$&t1 to=$&t2
  meas tran drain_current_$level avg i(vdrain) from=$&t1 to=$&t2
  meas tran saturation_margin_$level min saturation_margin from=$&t1 to=$&t2
end
meas tran drain_peak max v(rf_out) from=9.7u to=9.99u
meas tran gate_peak max v(xdut.driver_gate) from=9.7u to=9.99u
meas tran source_min min v(xdut.xdriver.source) from=9.7u to=9.99u
quit
.endc
.end
