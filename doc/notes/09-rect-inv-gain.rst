Inverting amplifier 0.7% high at 20 kHz
=======================================

About 2 pF at the summing node together with the finite loop gain made INV 0.7% larger than LC at 20 kHz, which biased the rectifier by about 0.35% on its negative half cycles. Equal 6 pF MIM capacitors across the input and feedback resistors keep the ratio flat, and the amplifier has more gain-bandwidth.
