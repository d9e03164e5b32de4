Coil guard threshold that followed IREF
=======================================

The guard's threshold was IREF times the difference of two resistor drops,
64 mV under VB at 10 uA and 13 mV at 1 uA. In 30 mismatch samples at 1 uA
three left FAULT set with LC back at VB. The guard also had no upper
threshold, so LC shorted to VDD, which pulls VB up with it through the
coil, was never flagged, and it had no hysteresis.

The lower comparator is now a ratioed pair in weak inversion, twelve LC
units against two units of a copy of the VB reference, which puts its trip
n kT/q ln 6 under that copy for any tail current. An upper comparator flags
LC's mean 130 mV above the copy, and each comparator switches a share of
its input units out while it flags, for about 10 mV of hysteresis. The
controller ignores FAULT while the reference monitor reads IREF invalid,
below 6.2 to 6.6 uA falling. Over 30 samples at tt the least distance from
LC = VB to a threshold is 61.9 mV at 10 uA and 42.6 mV at 5 uA (guard bench,
schematic, first-cut run).
