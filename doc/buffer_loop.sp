VGB buffer, small-signal response
* Run from the project root with: inura run doc/buffer_loop.sp --corner tt ss ff
* Node B is forced by an ideal source with no input at RF_IN, at 0.32 V as at
* the top level and at 0.65 V as with no input. At each bias the deck prints
* the transconductance of the buffer's input pair, its tail current, and the
* frequencies where VGB and the gate of MD fall 3 dB below CONTROL.
* Block, supplies at code 4, choke and load
.include ../../../cells/adaptive_bias_driver.spice
.include ../../../doc/starting_bench.inc

* No input, node B forced
vin rf_in 0 0
vforce xdut.b 0 0.32 ac 1

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.save all @n.xdut.xmbuf1.nsg13_lv_nmos[gm] @n.xdut.xmbuf5.nsg13_lv_nmos[ids]

.control
foreach bias 320 650
  alter vforce dc = $bias / 1000

  * Input pair and tail
  op
  let transconductance = @n.xdut.xmbuf1.nsg13_lv_nmos[gm]
  let tail_current = @n.xdut.xmbuf5.nsg13_lv_nmos[ids]
  let control = v(xdut.control)
  let offset = v(vgb) - v(xdut.control)
  echo transconductance_b$bias = $&transconductance
  echo tail_current_b$bias = $&tail_current
  echo control_b$bias = $&control
  echo offset_b$bias = $&offset

  * Bandwidth from CONTROL to VGB and to the gate
  ac dec 50 100k 1g
  let vgb_response = db(v(vgb) / v(xdut.control))
  let gate_response = db(v(xdut.driver_gate) / v(xdut.control))
  let vgb_edge = vgb_response[0] - 3
  let gate_edge = gate_response[0] - 3
  meas ac vgb_bandwidth_b$bias when vgb_response = vgb_edge fall=1
  meas ac gate_bandwidth_b$bias when gate_response = gate_edge fall=1
  meas ac vgb_peak_b$bias max vgb_response
  let peaking = vgb_peak_b$bias - vgb_response[0]
  echo vgb_peaking_b$bias = $&peaking
end
quit
.endc
.end
