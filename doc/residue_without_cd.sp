Residue at VGB with CD opened, review finding R5
* Run from the project root with: inura run doc/residue_without_cd.sp --corner tt ss ff
* The port holds the top level for 0.3 us and then the level 6 dB above it
* for 0.15 us, at code 4, once as drawn and once with CD opened by setting
* the series resistor of its cap_cmim model to 1 Tohm. The residue is the
* largest deviation of VGB from its mean over the last 20 carrier cycles.
.include $ROOT/cells/adaptive_bias_driver.spice
.include $ROOT/benches/network.inc

* Supplies and trim code 4
vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

* Top level, then 6 dB above it
bport port 0 v = pwl(time, 0, {port_level9}, 0.3u, {port_level9}, 0.301u, {port_above}, 0.45u, {port_above})
+ * sin(2*pi*2.4e9*time)

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.control
let period = 1 / 2.4e9

foreach opened 0 1
  * Open CD in the second run
  set case = drawn
  if $opened eq 1
    alter r.xdut.xcd.r1 = 1e12
    set case = opened
  end
  tran $tran_step 0.45u 0 $tran_step

  * Residue over the last 20 cycles of each level
  foreach above 0 1
    set level = top
    let stop = 0.3e-6
    if $above eq 1
      set level = above
      let stop = 0.45e-6
    end
    let tail = stop - 20 * period
    meas tran mean_$opened$above avg v(vgb) from=$&tail to=$&stop
    meas tran highest_$opened$above max v(vgb) from=$&tail to=$&stop
    meas tran lowest_$opened$above min v(vgb) from=$&tail to=$&stop
    let residue = highest_$opened$above - mean_$opened$above
    if mean_$opened$above - lowest_$opened$above gt residue
      let residue = mean_$opened$above - lowest_$opened$above
    end
    let residue = residue * 1e3
    echo residue_mv_{$case}_{$level} = $&residue
  end
end
quit
.endc
.end
