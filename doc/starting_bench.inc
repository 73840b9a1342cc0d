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
vdrain drain_supply 0 1.2
lchoke drain_supply rf_out 1u
cblock rf_out load 100p
rload load 0 11
