Trim bypass switches too small for a tenth of a step
====================================================

The first cut of the trim section in bunip_taps bypassed each binary segment
with a pfet_01v8_lvt of 40 um by 0.35 um, gate at 0 V and body at VDD. The
taps bench (one op point a code, tt, run by ngspice on benches/taps.sp)
read each single switch at 0.30 units of the divider, three times the tenth
of a step that the trim rows allow, and 0.31 units at ss_cold.

Tying the body to the segment's upper end (0.29 units), or taking a standard
pfet_01v8 at 0.15 um (0.30 at tt, 0.42 to 0.59 at ss_cold), did not help,
because the source sits at VB + 0.25 to 0.3 V and the gate overdrive is
set by that level, not by the supply.

The bench also showed that every code, code 0 with all switches off
included, lies 0.13 units below the divider's law of 124 / (367 - code).
That offset is the 1 Tohm that the rshunt option puts on each of the
divider's 370 nodes, which together take about 0.4 nA off its 1 uA. The
bench therefore reads the switch share against code 0.

Fix: each bypass is 120 um by 0.35 um. Against code 0 the largest single
switch then reads 0.057 units at tt, and all seven together 0.28 units at
code 127. Read against the law alone, as the first cut was, the switch
reads 0.186, 0.189 and 0.191 units at tt, ss_cold and ff_hot, so the
corners move it little. The trim_switch_share row reads it at every corner. The steps stay
between 0.26% and 0.45%, and every step is positive.
