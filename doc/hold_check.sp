Hold check, 0.3 us levels at tt
* Run from the project root with: inura run doc/hold_check.sp
* Levels 6 to 9 of the starting-sizes staircase (0.49 V at the top, 2.5 dB
* apart). Level 6 settles for 1 us, levels 7, 8 and 9 are held 0.3 us each,
* and level 9 then runs on to 2.9 us for its settled value.
* Block, supplies at code 4, choke and load
.include ../../../cells/adaptive_bias_driver.spice
.include ../../../doc/starting_bench.inc

* Amplitude steps
.param top=0.49 step=0.7499
bin rf_in 0 v = pwl(time,
+ 0, {top*step**3}, 0.999u, {top*step**3}, 1u, {top*step**2}, 1.299u, {top*step**2},
+ 1.3u, {top*step}, 1.599u, {top*step}, 1.6u, {top}, 2.9u, {top}) * sin(2*3.14159265*2.4e9*time)

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.control
tran $tran_step 2.9u 0 $tran_step
* Mean over the last 20 carrier cycles (8.33 ns) of each hold, and over the
* 20 cycles that start 60 ns before the end
foreach level 7 8 9
  let stop = 1u + ($level - 7) * 0.3u + 0.299u
  let early = stop - 60n
  let t1 = stop - 8.333n
  let t2 = early + 8.333n
  meas tran vgb_end_$level avg v(vgb) from=$&t1 to=$&stop
  meas tran vgb_60ns_before_$level avg v(vgb) from=$&early to=$&t2
end
meas tran vgb_settled_9 avg v(vgb) from=2.8917u to=2.9u
quit
.endc
.end
