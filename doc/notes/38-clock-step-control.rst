Self-timed clock edges without time points
==========================================

With the gate netlist of bunip_ctrl clocked by bunip_clk, ngspice crossed
each clock edge in one time step of up to 0.5 us. Inside such a step the
hand-over from a flop's master to its slave latch, which takes tens of
picoseconds, becomes a DC problem with two answers, and the kit's flops
settled in either state. A PULSE clock, whose corners are time points, counted
right with the same netlist, also with the rectifier's sign comparator in the
same matrix. The explanation in note 22 (hard Newton steps of other blocks)
therefore does not hold, and the clock edge is the cause.

Integration control did not give the edges their own time points. On the
smallest case (the gate netlist clocked by bunip_clk for 0.6 ms), trtol 1,
chgtol down to 1e-20, reltol 1e-4, gear and the default solver each still
left 8 to 14 counter steps wrong. The kit cells taken from their extracted
layout, with junction areas and wiring, left 21 steps wrong in 0.8 ms.

The clock now passes an adc and a dac bridge with a 1 ns edge before the
flops' clock pins (benches/ctrl_gates.spice), with 25 fF on CLK for the 14
clock pins that the bridge hides. This is the one ideal element in the
gate-level run, and it stands for ngspice's limit, not for the design.
The smallest case is kept as tests/cases/clock_steps_direct.sp and
tests/cases/clock_steps_bridge.sp, with the kit's cell SPICE, and
``make clock-steps`` fails unless the direct clock counts wrong and the
bridged clock counts right.
