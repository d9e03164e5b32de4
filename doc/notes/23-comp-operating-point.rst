Operating point failed at ss and -40 C
======================================

Every bench at ss_cold stopped with "Transient op failed" in the first full
sign-off run, and the stab bench found no AC operating point. Removing blocks
one at a time showed that the comparator's hysteresis loop alone caused it:
gmin and source stepping both failed with it and converged without it. The
hysteresis was removed (note 15). The transient benches also start with uic,
which is the state from rest that they describe, so they no longer depend on
an operating point with every supply at 0 V.
