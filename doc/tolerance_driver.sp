Tolerance error, driver with its ideal networks
* Run from the project root with: inura run doc/tolerance_driver.sp
* The 50 ohm port drives the gate of driver_core through a series match and
* CC, and VGB is forced at 0.79 V behind RG. The port gives a gate swing of
* about 0.40 V. Each pair of tolerance and step runs 0.5 us, and the gate's
* DC level and the drain current are read over the last 20 carrier cycles.
.include ../../../cells/driver_core.spice

* Port, series match and coupling
vsource port 0 dc 0 sin(0 0.36 2.4g)
rsource port match 50
lmatch match input 5.24n
xcc input gate cap_cmim w=51.6e-6 l=51.6e-6 m=1

* Forced gate bias behind RG
vforce vgb 0 0.79
xrg vgb gate 0 rppd w=0.5e-6 l=19.2e-6 m=1 b=0

* Driver, ideal choke and load
xdriver drain gate 0 driver_core
vdrain supply 0 1.2
lchoke supply drain 1u
cblock drain load 100p
rload load 0 11

.control
* Sweep the tolerance, 1e-3 and 1e-5, and the steps a carrier period
foreach exponent 3 5
  option reltol=1e-$exponent
  foreach steps 16 32 64
    let step = 1 / (2.4e9 * $steps)
    tran $&step 0.5u 0 $&step
    meas tran gate_dc_e{$exponent}_$steps avg v(gate) from=0.491667u to=0.5u
    meas tran drain_current_e{$exponent}_$steps avg i(vdrain) from=0.491667u to=0.5u
    let shift = gate_dc_e{$exponent}_$steps - 0.79
    echo gate_shift_e{$exponent}_$steps = $&shift
    rusage traniter
  end
end
quit
.endc
.end
