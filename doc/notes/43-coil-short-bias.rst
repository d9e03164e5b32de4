Shorted coil takes the biases down
==================================

With LC shorted to ground the coil pulls VB to ground as well. The VB buffer's
output device then sourced all it could (2.9 mA from VDD at tt), and the bias
cascodes, whose gates were on VB, turned off. The clock stopped, the
comparator lost its bias and the loop current fell to 0 mA, below the off
level.

The cascode gates now take vref, the buffer's own input, which comes from
IREF alone and sits at VB in normal operation. A series device (xlim) caps
the buffer's source current near 50 uA, about 4.5 times its normal 11 uA. In
the coil_short bench at tt the core then draws 100 uA, the clock runs at
41.7 kHz and the output sink holds its 2.0 mA level.
