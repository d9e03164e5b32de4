A divider of 367 unit strips that slowed every bench
====================================================

The first cut of the trimmed tap divider was made of 367 equal unit strips
of 1.03 kohm, 240 fixed and 127 in a 7-bit trim section, so that both taps
and every step were ratios of unit counts. Each res_high_po instance brings
a head resistor, a body resistor, an inner node and two parasitic
capacitors, so the divider added about 740 nodes to every bench that holds
the taps. In the clean-clone CI run of 843365c the benches with the taps ran
about 1.6 times longer than in the run of 0cfc62e (trip, 30 samples and
three corners, 2,122 to 3,617 core seconds; drift 1,463 to 2,376; channel
720 to 1,134), and the gates bench did not finish within its 60 minutes, so
bunip_safe failed gates_step_on.

Fix: the fixed divider is three long strips of one width again, with the
trip and release taps set by their lengths, and only the trim section is of
unit strips, 63 of 2.07 kohm in six binary segments. The divider now adds
about 130 nodes. A unit strip's head resistance is a larger share than a
long strip's, so the trim steps follow the unit strip and the reset code's
taps follow the long strips, which the taps and trip benches read at every
corner.
