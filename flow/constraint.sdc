# ============================================================================
# constraint.sdc            clocks, ports and derate for bunip_ctrl
# ============================================================================

current_design bunip_ctrl

# ----------------------------------------------------------------------------
# Logic clock
# ----------------------------------------------------------------------------

# The fastest clock over the corners and crossings is 54.7 kHz (18.3 us).
# A 10 us period leaves room above it.
set period 10000.0
create_clock -name clk -period $period [get_ports clk]

# The 20 ns edge of the self-timed clock block is an estimate, not a
# figure from a run of that block.
set_input_transition 20.0 [get_ports clk]

# det, fault, ref_ok and rst_n come from the comparator, the coil guard,
# the reference monitor and the power-on reset, none of which is timed to
# the clock. det, fault and ref_ok each pass a two-flop synchroniser.
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports {det fault ref_ok rst_n}]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports out_on]

# The 20 fF on out_on (the clock monitor's input and its wire) is an
# estimate.
set_load 0.020 [get_ports out_on]

# ----------------------------------------------------------------------------
# Trim interface
# ----------------------------------------------------------------------------

# The tester shifts the code in and out with a 1 MHz clock of its own.
set trim_period 1000.0
create_clock -name trim_clk -period $trim_period [get_ports trim_clk]

set_input_delay  [expr {0.2 * $trim_period}] -clock trim_clk [get_ports {trim_en trim_in}]
set_output_delay [expr {0.2 * $trim_period}] -clock trim_clk [get_ports trim_out]

# The tester clocks the register only while RST_N is high and the code is
# static in operation, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group {clk} -group {trim_clk}

# The code drives the tap divider's analog switches and holds still once
# loaded, so its paths to the trim port are not timed.
set_false_path -to [get_ports {trim[*]}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
