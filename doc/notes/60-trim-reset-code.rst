Reset code of the trim at 38, not at the middle code
====================================================

The trim adds 63 - code unit strips above the fixed 120 units of the tap
divider, so both taps, and with them the switching Rp, scale as
1 / (183 - code). A reset code of 32, the middle of the 6-bit range, cannot
give -20% to +20% of the switching Rp: a range of +20% above it leaves only
-14% below, and a range of -20% below it puts the top code 34% above, where
the release level (1.34 x 239 mV) lies above the undamped amplitude of
about 300 mV, so the output would never turn off with the bench tank.

Fix: a unit of 1/120 of the fixed divider and the reset code 38, which
leaves 25 units in series. The trip tap then spans -20.7% to +20.7% of its
reset value and the largest step is 0.87% (taps bench, tt), so the reset
code lies in the middle of the switching Rp's range. A step of at most 1%
needs a fixed divider of at least 100 units, and 120 leaves room for the
switches' share.
