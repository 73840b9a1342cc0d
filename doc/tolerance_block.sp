Tolerance error, block at tt
* Run from the project root with: inura run doc/tolerance_block.sp
* RF_IN is driven by an ideal source at the starting-sizes top level of
* 0.6 V for 1.2 us, then 6 dB above it until 2 us. VGB is read over the last
* 20 carrier cycles of each level, at reltol 1e-3 and 1e-5, 16 steps a period.
* Block, supplies at code 4, choke and load
.include ../../../cells/adaptive_bias_driver.spice
.include ../../../doc/starting_bench.inc

* Top level, then 6 dB above
.param top=0.6
bin rf_in 0 v = pwl(time, 0, {top}, 1.2u, {top}, 1.201u, {2*top}, 2u, {2*top}) * sin(2*3.14159265*2.4e9*time)

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.control
foreach exponent 3 5
  option reltol=1e-$exponent
  tran 26.04p 2u 0 26.04p
  meas tran vgb_top_e$exponent avg v(vgb) from=1.191667u to=1.2u
  meas tran vgb_above_e$exponent avg v(vgb) from=1.991667u to=2u
  rusage traniter
end
quit
.endc
.end
