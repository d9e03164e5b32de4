Reset code of the trim at 77, not at the middle code
====================================================

The trim adds 127 - code unit strips above the fixed 240 of the tap
divider, so both taps, and with them the switching Rp, scale as
1 / (367 - code). A reset code of 64, the middle of the 7-bit range, cannot
give -20% to +20% of the switching Rp: a range of +20% above code 64 leaves
only -14% below it, and a range of -20% below it puts the top code 34%
above, where the release level (1.34 x 239 mV) lies above the undamped
amplitude of about 300 mV, so the output would never turn off with the
bench tank. Six bits fail for the same reason with a step of at most 1%.

Fix: 7 bits, a unit of 1/240 of the fixed divider and the reset code 77,
which leaves 50 units in series. The switching Rp then spans -20.9% to
+20.8% of its reset value (taps bench, tt), the reset code lies in the middle
of that range, and the largest step is 0.45%. At code 127 the release level
lies 4.4% below the undamped amplitude (rp bench at tt, code 127, 3 ms
start).
