* ============================================================================
* ctrl_gates.spice          bunip_ctrl as kit gates with a bridged clock
* ============================================================================
* ngspice steps across each edge of the self-timed clock in one step of up to
* 0.5 us, and the kit's flops then settle either way. CLK alone therefore
* passes an adc and a dac bridge, whose 1 ns edge gets its own time points.

.include ../build/ctrl/bunip_ctrl_gates.spice

* The bridges make ngspice cut trtol from 7 to 1 for every node. The clock
* case of make clock-steps counts right through the bridge at either value
* (0 wrong steps in 14 at 7), so the analog blocks keep the default.
.options xtrtol=7

.subckt bunip_ctrl clk rst_n det fault ref_ok out_on VDD VSS

* clock bridge
aclk_in  [clk]   [clk_d]    clock_in
aclk_out [clk_d] [clk_edge] clock_out
cpin     clk     VSS        32f  $ CLK pins of the 18 flops, 18 x 1.79 fF

* supply sense
vsense VDD vdd_logic 0

xgates clk_edge rst_n det fault ref_ok out_on vdd_logic VSS bunip_ctrl_gates

.model clock_in  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model clock_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends bunip_ctrl
