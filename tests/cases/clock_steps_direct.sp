bunip clock steps: bunip_clk straight into the gate netlist
* ============================================================================
* clock_steps_direct.sp     gate netlist clocked by bunip_clk
* ============================================================================

.include ../../build/cases/kit.spice
.include ../../build/ctrl/bunip_ctrl_gates.spice
.include clock_steps.spice

xctrl clk rst_n det 0 vdd out_on vdd 0 bunip_ctrl_gates

.control
set num_threads=1
set wr_singlescale
save v(clk) v(xctrl.blank_count_0) v(xctrl.blank_count_1) v(xctrl.blank_count_2)
+ v(xctrl.blank_count_3) v(xctrl.blank_count_4) v(xctrl.blank_count_5) v(xctrl.blank_count_6)
tran 0.1u 0.6m 0 0.5u uic
wrdata build/cases/clock_steps_direct.txt v(clk) v(xctrl.blank_count_0) v(xctrl.blank_count_1)
+ v(xctrl.blank_count_2) v(xctrl.blank_count_3) v(xctrl.blank_count_4) v(xctrl.blank_count_5)
+ v(xctrl.blank_count_6)
.endc

.end
