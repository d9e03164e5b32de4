* ============================================================================
* ctrl_cosim.spice          bunip_ctrl through d_cosim for channel benches
* ============================================================================
* ngspice steps across the self-timed clock's edges, where the kit's flops
* settle either way, so the long channel benches run the controller's RTL in
* Verilator through d_cosim. The input vector is given most significant bit
* first: ref_ok, fault, det, rst_n, clk.

* ngspice cuts the transient tolerance trtol from 7 to 1 wherever an XSPICE
* device is present, for every node of the circuit. The stand-in's bridges
* need no such accuracy, so the analog blocks keep the default, which makes
* a channel run about twice as fast.
.options xtrtol=7

.subckt bunip_ctrl clk rst_n det fault ref_ok out_on VDD VSS

* flop pin loads
* Typical Liberty: CLK 1.788 fF on each dfrtp_1, and DET, FAULT and REF_OK
* each drive the D pin of one dfrtp_1, 1.977 fF.
cclk   clk    VSS 32f
cdet   det    VSS 2f
cfault fault  VSS 2f
cref   ref_ok VSS 2f

aadc   [clk rst_n det fault ref_ok] [clk_d rst_d det_d fault_d ref_d] ctrl_in
alogic [ref_d fault_d det_d rst_d clk_d] [on_d] ctrl_logic
adac   [on_d] [on_a] ctrl_out

* output buffer, kit cell as drawn
xbuf   on_a VSS VSS VDD VDD out_on sky130_fd_sc_hd__buf_2

.model ctrl_in    adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl/bunip_ctrl_cosim.so"
.model ctrl_out   dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends bunip_ctrl
