# ============================================================================
# constraint.sdc            clock and derate for bunip_ctrl
# ============================================================================

current_design bunip_ctrl

# clock
# The fastest clock over the corners and crossings is 54.7 kHz (18.3 us).
# A 10 us period leaves room above it.
set period 10000.0
create_clock -name clk -period $period [get_ports clk]

# ports
# det, fault and rst_n come from the comparator, the coil guard and the
# power-on reset, none of which is timed to the clock. det and fault each
# pass a two-flop synchroniser.
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports {det fault rst_n}]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports out_on]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
