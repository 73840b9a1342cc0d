Threshold replica for node T
* Run from the project root with:
*   inura run doc/threshold_replica.sp --corner tt ss ff sf fs --workers 3
* The replica is a diode at the driver's own length, L 0.13 um, fed from VDD
* through rhigh and rppd in series. It prints node T at its bias (replica_t),
* the VDD current, node T with 3 uA pulled out and with 8 uA pushed in, and the
* small-signal resistance at T (V/A).
* Compare replica_t with the stage's V_i of benches/characterisation.toml.
* The block shares this feed among XRFEED, R3 and the floor divider, so its
* node T differs by a few mV, and inura characterise reports the block's.

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Replica, ready to paste into the block
* Trim the corner tracking with the rhigh share of the feed, about a third of
* its resistance. An all-rppd feed (l=216e-6) leaves node T 1.4 mV high at ss
* and 1.9 mV low at ff, because rhigh's wider spread is what lowers the
* current at ss and raises it at ff.
XRFEEDHIGH VDD FEED VSS rhigh w=0.5e-6 l=12e-6 m=1 b=0
XRFEED FEED T VSS rppd w=0.5e-6 l=140e-6 m=1 b=0
XMREPLICA T T VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1

* Injected current, 0 at the bias point
iinject 0 t 0

.control
* Bias point
op
let value = v(t)
echo replica_t = $&value
let value = -i(vdd)
echo supply_current = $&value

* Sweep the injected current
* Index 6 of the sweep is 0 A, index 0 is -3 uA and index 22 is +8 uA.
dc iinject -3u 8u 0.5u
let value = v(t)[0]
echo t_pulled_3u = $&value
let value = v(t)[22]
echo t_injected_8u = $&value
let value = (v(t)[7] - v(t)[5]) / 1u
echo t_resistance = $&value
quit
.endc
.end
