Damped bench stopped by the power-up spike
==========================================

The damped bench's rest case runs until the output turns on at the blanking
timeout and stops there on a loop current above 1.5 mA. At ff_hot the loop
current read 66.5 mA at the first time point of the uic start, where the
1 V loop source meets the uncharged OUT node, so the run stopped before the
clock had made a single edge, both measures failed and the corner gave no
figure. A 0.5 ms copy of that deck read 0.43 mA at most after 0.3 ms. The channel bench reads the output only after
0.3 ms for the same reason. The stop condition now also requires a time
past 0.3 ms, which ngspice takes as a conjunction of the two conditions.
