* Starting-sizes bench, shared part
* Supplies at trim code 4, and the driver's ideal choke from its own supply
* with the 11 ohm Z_opt load. Each deck includes the block's netlist itself,
* and the runner adds the corner's models.

* Supplies and trim code 4
vdd vdd 0 1.2
vtrim2 trim2 0 1.2
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Ideal choke and load
* The choke and the blocking capacitor resonate near 16 MHz, inside the band
* of the VGB buffer. Keep sqrt(L/C) at 10 ohm, near the load, so that a step
* of drain current does not ring through the gate back into VGB.
vdrain drain_supply 0 1.2
lchoke drain_supply rf_out 100n
cblock rf_out load 1n
rload load 0 11
