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

  * Interpolate the start current's crossing
  let start = 100e-9 * squares
  let found = 0
  let index = 1
  while found eq 0 and index lt count
    let before = index - 1
    let low_current = current[before]
    let high_current = current[index]
    if low_current lt start and start le high_current
      let fraction = (start - low_current) / (high_current - low_current)
      let threshold = gate[before] + fraction * (gate[index] - gate[before])
      let found = 1
    end
    let index = index + 1
  end
  if found eq 0
    echo {$kind} current never reaches the start current
  end

  * Fit the window until V_i settles
  let passes = 0
  let settled = 0
  let failed = 1 - found
  while settled eq 0 and failed eq 0 and passes lt 50
    let passes = passes + 1
    let low = threshold + 0.1
    let high = (supply + threshold) / 2

    * Find the window's ends
    let first = -1
    let last = -1
    let index = 0
    while index lt count
      let voltage = gate[index]
      if voltage ge low and voltage le high
        if first lt 0
          let first = index
        end
        let last = index
      end
      let index = index + 1
    end
    let points = 0
    if first ge 0
      let points = last - first + 1
    end

    * Fit the line through the window
    if points lt 5
      echo {$kind} window holds $&points points and needs 5
      let failed = 1
    else
      let window_gate = gate[first, last]
      let window_current = current[first, last]
      let mean_gate = mean(window_gate)
      let mean_current = mean(window_current)
      let spread = mean((window_gate - mean_gate) * (window_gate - mean_gate))
      let covariance = mean((window_gate - mean_gate) * (window_current - mean_current))
      let slope = covariance / spread
      let intercept = mean_current - slope * mean_gate
      if slope le 0
        echo {$kind} line does not rise
        let failed = 1
      else
        let moved = abs(-intercept / slope - threshold)
        let threshold = -intercept / slope
        if moved lt 0.1e-3
          let settled = 1
        end
      end
    end
  end

  * Report the settled line only
  if settled eq 1
    echo {$kind}_gm = $&slope
    echo {$kind}_vi = $&threshold
    echo {$kind}_passes = $&passes
  else
    if failed eq 0
      echo {$kind} V_i still moves after 50 passes
    end
  end
end
quit
.endc
.end
