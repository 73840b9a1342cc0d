Starting sizes, driver current and gain against gate bias at tt
* Run from the project root with: inura run doc/starting_vlow.sp
* VGB is forced through 1 mohm. The 50 ohm port drives RF_IN through a
* series inductor that resonates the input at 0.79 V, and the drain sees
* 11 ohm through an ideal choke and blocking capacitor.
* Block, supplies at code 4, choke and load
.include ../../../cells/adaptive_bias_driver.spice
.include ../../../doc/starting_bench.inc

* 50 ohm port and series match
vsource port 0 dc 0 ac 1
rsource port match 50
lmatch match rf_in 5.40n

* Forced gate bias
vforce force 0 0.79
rforce force vgb 1m

xdut rf_in rf_out vgb trim0 trim1 trim2 vdd 0 adaptive_bias_driver

.control
* Drain current at two gate voltages
alter vforce dc = 0.6
op
let current_600 = -i(vdrain)
echo drain_current_at_600mv = $&current_600
alter vforce dc = 0.8
op
let current_800 = -i(vdrain)
echo drain_current_at_800mv = $&current_800

* Transducer gain into 11 ohm, against the 50 ohm port's available power
foreach bias 400 410 420 430 440 450 460 470 480 490 500 510 520 530 540 550 560 570 580 590 600 610 620 630 640 650 660 670 680 690 700 710 720 730 740 750 760 770 780 790 800 810 820 830 840 850
  alter vforce dc = $bias / 1000
  ac lin 1 2.4g 2.4g
  let gain = db(mag(v(load))) + 10 * log10(50 / 11) + 20 * log10(2)
  echo gain_at_$bias = $&gain
end

* Capacitance that RF_IN presents at 0.79 V, which the series match resonates
alter vforce dc = 0.79
ac lin 1 2.4g 2.4g
let capacitance = imag(i(lmatch) / v(rf_in)) / (2 * pi * 2.4e9)
echo input_capacitance_at_790mv = $&capacitance
quit
.endc
.end
