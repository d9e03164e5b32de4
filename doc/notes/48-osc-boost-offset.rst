Preamplifier offset at the restart gain
=======================================

The first restart aid raised the preamplifier loads alone. Its offset then
scaled with the gain: over seeds 2 to 31 at tt (mismatch on, operating point
with LC and FB at VB), the DC difference of the drive nodes had a sigma of
25.4 mV at gain 9 and 115 mV at gain 40. The PMOS sources (w=2 l=2 units at
0.5 uA) give most of it, about 2.8 mV at the input. An offset of 115 mV holds
the switch pair far from balance, where its small-signal gain is a small
fraction of the balanced value. In an oscillator-only deck (bias, oscillator,
bench tank and 1.6 Mohm for the chip load on LC) with the Q 1 step, DET forced
and seeds 2 to 9 at tt, four seeds never reached 240 mV within 1.5 ms of the
step back to Q 40, which is no better than without the aid.

A transconductor (100 nA tail) now compares the two drive nodes and feeds the
difference into FB. FB carries the tank capacitors (25 nF to VB), so the loop
integrates there and needs no capacitor of its own. With DET high the drive
offset sigma is 2.5 mV over the same seeds. The loop gain read by voltage
injection at the transconductor gates (stab_vb circuit, DET high) is 37 to
41 dB at DC with unity gain at 270 to 340 Hz and about 92 degrees of margin
over the three corners. At the tank frequency it is about -40 dB, so the
servo takes about 1% off the Colpitts loop.

The servo runs only while DET is high. Left on all the time with a 50 nA tail,
its clipped 20 kHz current loaded the tank and took the undamped amplitude
from 299.7 to 298.2 mV at tt (osc bench). FB keeps the last correction
for tens of ms through its 2 Mohm bias.

The servo slews FB at about 4 mV/ms, so after a target arrives it needs up to
about 2 ms to null a 3-sigma offset. In the oscillator-only deck, seeds 2 to
9 at tt reached 240 mV 20.3 to 22.7 cycles after the step back to Q 40. Five
seeds held 4.5 to 6.1 mV on the tank at the end of the Q 1 phase, and three
(4, 6 and 9) had decayed to 2 to 6 uV because the servo had not yet settled.
