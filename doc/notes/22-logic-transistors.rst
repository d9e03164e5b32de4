Gate-level logic loses state in the channel runs
================================================

With bunip_ctrl as its sky130_fd_sc_hd transistors, the blanking counter
counted out of order and out_on toggled between clock edges in every
whole-channel run. The gate netlist counts correctly with an independent
clock source, but fails as soon as any other block that takes hard Newton
steps (the clock oscillator, the rectifier's sign comparator) shares the
matrix, even when that block does not drive the logic. It failed with time
steps down to 5 ns, with gear integration and with chgtol down to 1e-18. The
flops' storage nodes hold only gate capacitance, so at the time steps that the
analog blocks need their capacitors no longer tie the solution to the previous
state, and a hard Newton step elsewhere can settle a latch in its other state.

The whole-channel benches now run the controller's RTL in Verilator through
d_cosim (benches/ctrl_cosim.spice), as the plan allows when a transistor
channel run takes over 10 minutes (the transistor run took 9 to 37 minutes and
gave wrong logic). The gate netlist is still built (make ctrl). A channel run
with the logic as transistors stays open in signoff/pending.
