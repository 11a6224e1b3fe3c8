* Belowband top level
* The analog core is a listed cell of the sign-off configuration, drawn:
* signoff supplies its extracted netlist (or, with --schematic, cells/*.spice,
* which carry no wire loads).

.subckt belowband vdd vss vin vout vref ibias clk range rst_n

* logic
xprescaler clk rst_n range clk_fs vdd vss prescaler

* clock generator, bias and the three sections
xcore vdd vss vin vout vref ibias clk_fs belowband_core
.ends belowband
