Direct-sweep check of the driver's G_m and V_i
* Bare MD and driver_core, drains at VDD, gates swept from 0 V to VDD
.include ../../../cells/driver_core.spice
.csparam supply = {vdd}

* Bare driver transistor
vdevice_drain device_drain 0 {vdd}
vdevice_gate device_gate 0 0
XMD device_drain device_gate 0 0 sg13_lv_nmos w=1279.8u l=0.13u ng=18 m=1

* Driver stage
vstage_drain stage_drain 0 {vdd}
vstage_gate stage_gate 0 0
xstage stage_drain stage_gate 0 driver_core

.control
* W/L of the XMD line
let squares = 1279.8 / 0.13

foreach kind device stage
  * Sweep the gate
  dc v{$kind}_gate 0 $&supply 2m
  let current = -i(v{$kind}_drain)
  let gate = v({$kind}_gate)
  let count = length(gate)

  * Fit the line with the benches' own control script
  source ../../../benches/line_fit.control

  * Report the settled line only
  if settled eq 1
    echo {$kind}_gm = $&slope
    echo {$kind}_vi = $&threshold
    echo {$kind}_passes = $&passes
  end
end
quit
.endc
.end
