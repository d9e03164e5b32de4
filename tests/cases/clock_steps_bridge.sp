bunip clock steps: bunip_clk through the clock bridge into the gate netlist
* ============================================================================
* clock_steps_bridge.sp     gate netlist clocked through the bridge
* ============================================================================

.include ../../build/cases/kit.spice
.include ../../benches/ctrl_gates.spice
.include clock_steps.spice

xctrl clk rst_n det 0 vdd out_on vdd 0 bunip_ctrl

.control
set num_threads=1
set wr_singlescale
save v(clk) v(xctrl.xgates.blank_count_0) v(xctrl.xgates.blank_count_1)
+ v(xctrl.xgates.blank_count_2) v(xctrl.xgates.blank_count_3) v(xctrl.xgates.blank_count_4)
+ v(xctrl.xgates.blank_count_5) v(xctrl.xgates.blank_count_6)
tran 0.1u 0.6m 0 0.5u uic
wrdata build/cases/clock_steps_bridge.txt v(clk) v(xctrl.xgates.blank_count_0)
+ v(xctrl.xgates.blank_count_1) v(xctrl.xgates.blank_count_2) v(xctrl.xgates.blank_count_3)
+ v(xctrl.xgates.blank_count_4) v(xctrl.xgates.blank_count_5) v(xctrl.xgates.blank_count_6)
.endc

.end
