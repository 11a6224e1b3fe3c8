* Prescaler as gate-level logic in Icarus, bridged to the analog nets
* build/prescaler.vvp is build/prescaler.v on the kit's functional Verilog
* models, built by make. These bridges are the one place in the whole-filter
* runs where a model meets the transistors.
*
* The bridge edges are nominal: those of a lone sky130_fd_sc_hd__dfxtp_1 in
* the kit's Liberty at ss_n40C_1v60 (slower than slow_cold), with a 0.6 ns
* clock edge and 29 fF of load (clock generator input, wire and the logic's
* own pins). There the clk-to-Q is 1.30 ns rising and 0.98 ns falling, and the
* output transition (20 to 80 %) 0.57 ns and 0.20 ns. We use these values at
* every corner. The dac_bridge ramps run rail to rail, so they are the
* transitions over 0.6, and the two 0.4 ns delays plus half a ramp make up the
* clk-to-Q. ngspice's time points add about 0.2 ns in the runs.
*
* The routed netlist reaches that flop through its clock tree and drives
* clk_fs through an output buffer (clkdlybuf4s15_1). The flow bench prints
* that path at each timing corner (clk_fs_rise_ns_ss_n40C_1v60 and so on):
* 2.70 ns rising and 2.25 ns falling at ss_n40C_1v60, 2.36 and 2.21 ns at
* ss_100C_1v60, 0.78 and 0.71 ns at ff_n40C_1v95, with a 1 ns clk edge and the
* 5 % derate. Nothing in the filter is timed from clk but clk_fs itself, so
* the 1.4 ns left over only moves every phase that much later against clk.
.subckt prescaler clk rst_n range clk_fs vdd vss

* inputs
* Keep the input delay well above a picosecond. With 1 ps, Icarus was handed
* clock edges from steps that ngspice then cut, and clk_fs glitched. The pins
* carry no capacitance (16 fF at most, under 1 ps behind the 50 ohm sources),
* because ngspice then cut steps that the cosim had already run past and the
* Icarus shim stopped on a time reversal.
ain [clk rst_n range] [clk_d rst_n_d range_d] prescaler_in
.model prescaler_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.4n fall_delay=0.4n

* logic
alogic [clk_d rst_n_d range_d] [clk_fs_d] prescaler_logic
.model prescaler_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/prescaler.vvp"] delay=0.4n

* clk_fs into the clock generator
* The divider is unknown until the third clock in reset. An unknown is driven
* low, to keep the clock generator out of a mid-rail input during start-up.
aout [clk_fs_d] [clk_fs] prescaler_out
.model prescaler_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.95n t_fall=0.34n
.ends prescaler
