Gate pole of MD, kit model and RF mode at tt
* Run from the project root with: inura run doc/gate_pole.sp
* MD is W 1279.8 um, L 0.13 um, biased at V_GS 0.79 V and V_DS 1.2 V with its
* source grounded, where C_gg is largest. The kit's RF mode (rfmode=1) adds
* the gate resistance, so the input resistance at 2.4 GHz in RF mode less that
* in the normal mode is the gate resistance of the model.
.param fingers=18 rf=0
vdrain drain 0 1.2
vgate gate 0 0.79 ac 1
xmd drain gate 0 0 sg13_lv_nmos w=1279.8u l=0.13u ng={fingers} rfmode={rf}

.control
* C_gg at the top bias, with the overlap capacitances
op
let cgg = @n.xmd.nsg13_lv_nmos[cgg] + @n.xmd.nsg13_lv_nmos[cgsol] + @n.xmd.nsg13_lv_nmos[cgdol]
echo cgg_top = $&cgg

* Keep values in variables, since each analysis opens a plot of its own
set capacitance = $&cgg

* Gate resistance and pole at each finger count
foreach count 16 17 18 32 128
  alterparam fingers=$count
  alterparam rf=0
  reset
  ac lin 1 2.4g 2.4g
  let plain = real(-1 / i(vgate))
  set plain = $&plain
  alterparam rf=1
  reset
  ac lin 1 2.4g 2.4g
  let resistance = real(-1 / i(vgate)) - $plain
  let pole = 1 / (2 * pi * resistance * $capacitance)
  echo gate_resistance_rf_$count = $&resistance
  echo gate_pole_rf_$count = $&pole
end
quit
.endc
.end
