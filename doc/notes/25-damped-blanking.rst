Damped step inside blanking
===========================

The damped bench stepped the target in at a fixed 4.0 ms and read the rest
run over 4.2 to 4.5 ms. Blanking ends 128 clock cycles after reset, which is
3.4 ms at tt but 4.0 to 4.3 ms at ss_cold and ff_hot, where the clock runs at
31 to 33 kHz. At those corners the step fell inside blanking, so the check
that the output is off before the step passed whatever the circuit did, and
the rest window saw the output on for only part of its length. The bench now
counts 129 edges of the channel's own clock after reset, places the rest
window 0.1 to 0.4 ms after that edge, and runs the step case a second time
with the step 0.3 ms after it. Each corner then tests the output after its own
blanking has ended.
