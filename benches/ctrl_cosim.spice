* ============================================================================
* ctrl_cosim.spice          bunip_ctrl through d_cosim for channel benches
* ============================================================================
* The synthesised gate netlist loses flop states in ngspice whenever another
* block takes a hard Newton step, so the whole-channel benches run the
* controller's RTL in Verilator through d_cosim. The input vector is given
* most significant bit first: det, rst_n, clk.

.subckt bunip_ctrl clk rst_n det out_on VDD VSS
aadc   [clk rst_n det] [clk_d rst_d det_d] ctrl_in
alogic [det_d rst_d clk_d] [on_d] ctrl_logic
adac   [on_d] [on_a] ctrl_out
rout   on_a out_on 1k
.model ctrl_in    adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl/bunip_ctrl_cosim.so"
.model ctrl_out   dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends bunip_ctrl
