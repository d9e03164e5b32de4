Whole-channel run time with the monitors
========================================

The reference monitor, the clock monitor, the reset filter and the larger
coil guard add about 100 transistors to the channel. A 3 ms cut of the
channel bench at tt took 91 s with them and 57 s with the three new blocks
replaced by wires, with 20,182 against 16,926 time points, and the whole
channel bench went from 3.2 to 5.9 minutes.

The fault benches, which read levels and edges to within a tank cycle, take
a 1 us maximum step in place of 0.5 us (the same 3 ms cut: 78 s), and the
long benches sit in a configuration of their own, signoff/bunip_safe.toml,
which CI runs beside signoff/bunip.toml so that they start at once.
