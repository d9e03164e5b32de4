Trim bypass switches too small for a tenth of a step
====================================================

The first cut of the trim section in bunip_taps (7 bits of 1.03 kohm unit
strips, note 64) bypassed each binary segment with a pfet_01v8_lvt of 40 um
by 0.35 um, gate at 0 V and body at VDD. The taps bench (one op point a
code, tt, run by ngspice on benches/taps.sp) read each single switch at 0.30
units of the divider, three times the tenth of a step that the trim rows
allow, and 0.31 units at ss_cold.

Tying the body to the segment's upper end (0.29 units), or taking a standard
pfet_01v8 at 0.15 um (0.30 at tt, 0.42 to 0.59 at ss_cold), did not help,
because the source sits at VB + 0.25 to 0.3 V and the gate overdrive is set
by that level, not by the supply.

The same bench showed every code, code 0 with all switches off included,
0.13 units below the divider's ideal law. That offset is the 1 Tohm that the
rshunt option puts on each of the divider's nodes, which together took
about 0.4 nA off its 1 uA. The bench now reads each switch without a law:
codes 1 and 2 each have one bypass on and differ by one unit, which gives
the unit, and code 2^k against code 0 gives bypass k's share.

Fix: 120 um bypasses on the 1.03 kohm unit (0.057 units at tt), and in the
6-bit divider that replaced it, with a 2.07 kohm unit, 60 um bypasses. The
taps bench at tt (``signoff sim signoff/bunip_trim.toml taps --corner tt``)
reads the largest single switch at 0.056 units and all six together at 0.21
units, and the trim_switch_share row reads it at every corner.
