A kit flop that changed state between clock edges in the gates bench
====================================================================

The gates bench (the whole channel with bunip_ctrl as kit transistors, the
target stepped to Q 3 after blanking) failed gates_step_on at tt in two
clean-clone CI runs:

- In the run of bf55f8b blanking ended at 3.89 ms, after the target step at
  3.6 ms. Attempt 1 (3aab5b8) moved the step to 4.5 ms.
- In the run of 6efdd7a blanking ended at 4.52 ms, 16 us after the step at
  4.5 ms, so step_on read 0.

Blanking needs 128 clock edges of valid references, which the RTL gives at
about 3.5 ms in this bench (REFOK high from 66 us, reset released at 203 us,
39.4 kHz clock). A gate-level run of the synthesised netlist in Icarus with
the kit's cell models ended blanking 128 cycles after the references were
valid, so the netlist is right.

Runs of the bench's own deck at tt, cut at 1.3, 2.5 or 6 ms, with the
controller's nets saved, showed blank_count counting one step on each clock
edge and restarting at about 1.19 and 1.94 ms, because ref_sync fell for one
to three cycles. In the 6 ms run blanking had not ended at 6 ms. REFOK stayed
between 1.799 and 1.8 V throughout. The ref_meta flop's output fell from
1.8 V to 0 in one time step of 81 ns at 1.1614 ms and in one of 2 ns at
1.2124 ms, while its clock was low and its input high, and came back at the
next clock edge. Each clock edge itself was resolved in five or more points
of about 0.3 ns. More than 2 us from any clock edge the output of that flop's
clock inverter, whose input was at 0 V, read 1.754 and 1.844 V in turn from
one 1 us step to the next, and RST_NF 1.797 and 1.803 V. With Gear's method
that alternation was gone (1.800 V), but the flop still flipped twice, once
at 0.388 ms with its clock low and once at 1.139 ms with its clock high,
where master and slave changed state together in one step of 38 ns with
RST_N and the input steady. The time points that ngspice accepted at
reltol 1e-3 were therefore not always settled solutions of the kit's cells.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - ref_meta flips
     - Clock inverter, clock low, 2 us from edges
     - Run time
   * - KLU, reltol 1e-3, 1 us step, trapezoidal, 1.3 ms
     - 2
     - 1.754 to 1.844 V
     - about 7 min
   * - the same with Gear's method
     - 2
     - 1.800 V
     - about 6 min
   * - KLU, reltol 1e-3, 0.2 us step, 1.3 ms
     - 1
     - not saved
     - about 5 min
   * - Sparse, reltol 1e-3, 1 us step, 1.3 ms
     - 0
     - not saved
     - about 6 min
   * - Sparse, reltol 1e-3, the whole 5.5 ms bench (attempt 2)
     - blanking never ended
     - not saved
     - 33 min
   * - KLU, reltol 1e-4, 1 us step, 1.3 ms
     - 0
     - 1.799 to 1.801 V
     - about 9 min
   * - KLU, reltol 1e-3, default trtol, 2.5 ms
     - blank_count restarted at 1.23 and 2.09 ms
     - not saved
     - about 15 min

Run times are wall-clock with two or three runs side by side. Attempt 2 gave
the bench the Sparse solver on the strength of the 1.3 ms cut, and the whole
bench still never ended blanking. Attempt 3 drops the bench's own reltol of
1e-3, so that it runs at the 1e-4 of the header that signoff writes, as the
trip, drift and rectifier benches do. The channel bench and the other fault
benches keep 1e-3: they run the controller's RTL and hold no kit flops, and
their latches (the comparator's hysteresis, the Schmitt triggers of the
reset filter and the clock monitor) have not been checked for such flips one
by one. In one run of the whole bench at tt at reltol 1e-4 (``signoff sim
signoff/bunip_safe.toml gates --corner tt``, alone on the machine, 43
minutes) blanking ended at 3.31 ms and step_on read 1, and the controller
drew 0.042 uA. The target step then moved from 4.5 to 3.8 ms and the run
from 5.5 to 4.6 ms, to take back part of the run time. The figures of the
closing run are in the README's results (section 3).
