* ============================================================================
* ctrl_cosim.spice          bunip_ctrl through d_cosim for channel benches
* ============================================================================
* ngspice steps across the self-timed clock's edges, where the kit's flops
* settle either way, so the long channel benches run the controller's RTL in
* Verilator through d_cosim. Each vector is given most significant bit first:
* trim_in, trim_en, trim_clk, ref_ok, fault, det, rst_n and clk in, then
* trim_out, trim[5:0] and out_on out.

* ngspice cuts the transient tolerance trtol from 7 to 1 wherever an XSPICE
* device is present, for every node of the circuit. The stand-in's bridges
* need no such accuracy, so the analog blocks keep the default, which makes
* a channel run about twice as fast.
.options xtrtol=7

.subckt bunip_ctrl clk rst_n det fault ref_ok trim_clk trim_en trim_in out_on
+ trim0 trim1 trim2 trim3 trim4 trim5 trim_out VDD VSS

* flop pin loads
* Typical Liberty: CLK 1.788 fF on each dfrtp_1, taken for 18 flops although
* the netlist now holds 33, and DET, FAULT and REF_OK each drive the D pin of
* one dfrtp_1, 1.977 fF. TRIM_CLK clocks the six trim flops, and TRIM_EN
* and TRIM_IN each reach a gate or two.
cclk   clk      VSS 32f
cdet   det      VSS 2f
cfault fault    VSS 2f
cref   ref_ok   VSS 2f
ctclk  trim_clk VSS 11f
cten   trim_en  VSS 14f
ctin   trim_in  VSS 2f

aadc   [clk rst_n det fault ref_ok trim_clk trim_en trim_in]
+      [clk_d rst_d det_d fault_d ref_d tclk_d ten_d tin_d] ctrl_in
alogic [tin_d ten_d tclk_d ref_d fault_d det_d rst_d clk_d]
+      [tout_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d on_d] ctrl_logic
adac   [on_d] [on_a] ctrl_out

* trim code and read-back, static once loaded
atrim  [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d tout_d]
+      [trim0 trim1 trim2 trim3 trim4 trim5 trim_out] ctrl_out

* output buffer, kit cell as drawn
xbuf   on_a VSS VSS VDD VDD out_on sky130_fd_sc_hd__buf_2

.model ctrl_in    adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl/bunip_ctrl_cosim.so"
.model ctrl_out   dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends bunip_ctrl
