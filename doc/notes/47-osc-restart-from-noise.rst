Restart from the noise floor after a near-short target
======================================================

A target near Q 1 (rq = 1.29 kohm, tank resistance near Z0) stops the
oscillator: with the preamplifier at gain 9 the small-signal loop only holds
the tank down to about Q 3. In the recovery bench, 1.5 ms of such a target
left 0.3 to 0.5 nV on the tank, and after the target left the oscillation had
to grow from there at the small-signal rate before the switch pair limited
it. OUT turned off 41.5 cycles (tt), 37.5 cycles (ss_cold) and 48.7 cycles
(ff_hot) after the step back to Q 40, against 20.9 cycles from Q 13.

While DET is high the preamplifier loads now grow from 270 kohm to 3.24 Mohm
(a PMOS switch on DET bypasses 2.97 Mohm of each load). This raises the gain
at 20 kHz from 9.1 to 42 at tt (7.5 to 38 at ff_hot, 10.4 to 43 at
ss_cold), well under the resistor ratio because of the transistors' output
resistance. The loop then holds 3.7 to 6.6 mV on the tank at Q 1, and after
the step back the tank only has to rise through the switched part of the
envelope. The switched amplitude does not depend on the gain, so the
amplitude at Q 13 and at the release level is unchanged, and the loads return
to 270 kohm as soon as DET falls. The same gain shortens the start from rest,
where DET is also high (DET fell at 1.20 ms instead of 1.30 ms at tt in a
copy of the channel bench cut at 6.6 ms).

The recovery bench now reads 25.8 cycles (tt), 26.9 cycles (ss_cold) and
24.9 cycles (ff_hot).

Other aids were weighed. More I_OSC while DET is high would raise the
amplitude under a target by the same ratio and could carry it over the
release level, so the channel would chatter. DET's edges do not come when
the target leaves (DET falls only after the tank has recovered), so a kick
from them does not help. An unbalance of the switch pair only lowers its
small-signal gain.
